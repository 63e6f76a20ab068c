# ------------------------------------------------------------------------------
# rx_logic.sdc  timing constraints of the training logic
# ------------------------------------------------------------------------------

# ------------------------------------------------------------------------------
# Clocks
# ------------------------------------------------------------------------------

create_clock -name clk312 -period 3.2 [get_ports clk312_i]

# clk78 is bit 1 of the slot counter in deser, forwarded on its own port. The
# timing-driven placer stops on a generated clock at an output port, so clk78 is
# a virtual clock of the same period until the tree is built, as an ideal
# generated clock would be.
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  create_generated_clock -name clk78 -source [get_ports clk312_i] -divide_by 4 [get_ports clk78_o]
} else {
  create_clock -name clk78 -period 12.8
}

set_clock_uncertainty -setup 0.10 [all_clocks]
set_clock_uncertainty -hold  0.05 [all_clocks]

# ------------------------------------------------------------------------------
# On-chip variation
# ------------------------------------------------------------------------------

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ------------------------------------------------------------------------------
# Drivers and loads
# ------------------------------------------------------------------------------

set word_inputs     [get_ports clk312_q_i*]
set register_inputs [get_ports {clk78_reg_addr_i* clk78_reg_wdata_i* clk78_reg_write_i}]
set code_outputs    [get_ports {clk312_interp_code_o* clk312_taps_shared_o* clk312_taps_error_o*
                                clk312_offsets_o* en_data_o}]
set word_outputs    [get_ports {clk78_data_o* clk78_data_valid_o clk78_reg_rdata_o*}]

set_driving_cell -lib_cell sg13g2_inv_2 -pin Y $word_inputs
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [concat $register_inputs [get_ports rst_ni]]
set_load 0.02 [all_outputs]

# ------------------------------------------------------------------------------
# Word bus from the demultiplexer
# ------------------------------------------------------------------------------

# the word settles at least 1.0 ns before clk312 rises at the demultiplexer
set_input_delay -clock clk312 -max 2.2 $word_inputs
# and holds at least 1.0 ns after it
set_input_delay -clock clk312 -min 1.0 $word_inputs

# ------------------------------------------------------------------------------
# Codes to the lane
# ------------------------------------------------------------------------------

# the interpolator's retiming flops on clk312 need their code 1.35 ns ahead
set_output_delay -clock clk312 -max 1.35 $code_outputs
# 0.1 ns of hold at those flops, whose pass gates switch about 45 ps after ck
set_output_delay -clock clk312 -min -0.1 $code_outputs

# ------------------------------------------------------------------------------
# Register port
# ------------------------------------------------------------------------------

# the host launches on clk78 and has half of the two clk312 cycles
set_input_delay  -clock clk78 -max 3.2 $register_inputs
# the host's flops hold their outputs past clk78's rising edge
set_input_delay  -clock clk78 -min 0.0 $register_inputs
# the host takes the words on clk78 and has half of the two clk312 cycles
set_output_delay -clock clk78 -max 3.2 $word_outputs
# no hold at the host beyond clk78's edge
set_output_delay -clock clk78 -min 0.0 $word_outputs

# The inputs are taken on the strobe edge two clk312 cycles after clk78 rises
# and two before it rises again. The words change on the edge where clk78
# falls, two cycles from either rising edge. Hold is therefore checked against
# the edge two cycles back, as the strobe decode guarantees, because a check on
# the launching edge itself compares the word with clk78's own latency.
set_multicycle_path -setup 2 -end   -from [get_clocks clk78]  -to [get_clocks clk312]
set_multicycle_path -hold  3 -end   -from [get_clocks clk78]  -to [get_clocks clk312]
set_multicycle_path -setup 2 -start -from [get_clocks clk312] -to [get_clocks clk78]
set_multicycle_path -hold  3 -start -from [get_clocks clk312] -to [get_clocks clk78]

# ------------------------------------------------------------------------------
# Reset
# ------------------------------------------------------------------------------

# rst_ni asserts asynchronously and its release is retimed by the two-flop
# synchroniser, and en_clk_o follows it straight to the clock group's bias.
set_false_path -from [get_ports rst_ni]
