# ------------------------------------------------------------------------------
# post_cts.tcl  constraints on the built tree, then timing repair
# ------------------------------------------------------------------------------

# forwarded clk78 and propagated clocks
set ::clock_tree_built 1
source $::env(RX_LOGIC_SDC)
set_propagated_clock [all_clocks]
estimate_parasitics -placement

# repair and legalisation
repair_timing_helper
detailed_placement
check_placement -verbose
