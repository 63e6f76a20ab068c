# ------------------------------------------------------------------------------
# timing.tcl  routed rx_logic timed at one corner
# ------------------------------------------------------------------------------

read_liberty $::env(TIMING_LIBERTY)
read_db      $::env(TIMING_ODB)
set ::clock_tree_built 1
read_sdc     $::env(TIMING_SDC)
set_propagated_clock [all_clocks]
read_spef    $::env(TIMING_SPEF)

# ------------------------------------------------------------------------------
# Slack
# ------------------------------------------------------------------------------

report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_tns -digits 4
report_checks -path_delay max -group_path_count 3 -format end
report_checks -path_delay min -group_path_count 3 -format end
report_checks -path_delay max -fields {slew cap fanout} -format full_clock_expanded
report_checks -path_delay min -fields {slew cap fanout} -format full_clock_expanded
report_check_types -max_slew -max_capacitance -max_fanout -violators

# ------------------------------------------------------------------------------
# Parasitics
# ------------------------------------------------------------------------------

# Unused inputs and the tree's dummy loads drive no wire, so each driver that
# has no parasitics is listed with its count of loads.
with_output_to_variable annotation {
  report_parasitic_annotation -report_unannotated
}
puts $annotation
foreach line [split $annotation "\n"] {
  if {![regexp {^\s+(\S+)\s*$} $line - name]} {
    continue
  }
  # an input port's net carries the port's name
  set pins [get_pins -quiet $name]
  if {[llength $pins]} {
    set nets [get_nets -quiet -of_objects $pins]
  } else {
    set nets [get_nets -quiet $name]
  }
  set loads 0
  foreach net $nets {
    incr loads [llength [get_pins -quiet -of_objects $net -filter "direction == input"]]
    incr loads [llength [get_ports -quiet -of_objects $net -filter "direction == output"]]
  }
  puts "unannotated_driver $name $loads"
}

# ------------------------------------------------------------------------------
# Derate read back
# ------------------------------------------------------------------------------

# The derate is taken from the worst register-to-register path's arrival with
# it and without it. Every delay of such a path scales alike, where an input
# delay or a later launch edge would not.
set data_pins {}
foreach pin [all_registers -data_pins] {
  if {[get_property $pin lib_pin_name] eq "D"} {
    lappend data_pins $pin
  }
}

proc register_arrival {min_max to} {
  set ends [find_timing_paths -path_delay $min_max -from [all_registers -clock_pins] -to $to]
  if {[llength $ends] == 0} {
    error "no register path to time the derate on"
  }
  set path [[lindex $ends 0] path]
  return [list [$path pin] [sta::format_time [$path arrival] 6]]
}

lassign [register_arrival max $data_pins] late_pin late_derated
lassign [register_arrival min $data_pins] early_pin early_derated
unset_timing_derate
lassign [register_arrival max $late_pin] - late_plain
lassign [register_arrival min $early_pin] - early_plain

puts "derate_path late [get_full_name $late_pin]"
puts "derate_path early [get_full_name $early_pin]"
puts "derate_arrival late $late_derated $late_plain"
puts "derate_arrival early $early_derated $early_plain"

# ------------------------------------------------------------------------------
# Size
# ------------------------------------------------------------------------------

set block [ord::get_db_block]
set dbu   [$block getDbUnitsPerMicron]
set cells 0
set area  0.0
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  if {[$master isFiller] || [string match "*TAP*" [$master getType]]} {
    continue
  }
  incr cells
  set area [expr {$area + double([$master getWidth]) * [$master getHeight] / $dbu / $dbu}]
}
puts "design cells $cells"
puts [format "design area_um2 %.1f" $area]
