# Sourced after liberty_file, design_file, top, small_load (pF), fast_transition (ns),
# loads (port -> pF) and transitions (port -> {rise fall} in ns) are set.

proc limit_port {name} {
  set port [get_ports -quiet $name]
  if {$port eq ""} {
    error "no port $name in $::top"
  }
  return $port
}

# READ AND LINK
read_liberty $liberty_file
read_verilog $design_file
link_design -no_black_boxes $top

# DEFAULT LOADS AND TRANSITIONS
set_load $small_load [all_outputs]
set_input_transition $fast_transition [all_inputs]

# LOADS AND TRANSITIONS UNDER CHECK
dict for {name load} $loads {
  set_load $load [limit_port $name]
}
dict for {name pair} $transitions {
  lassign $pair rise fall
  set_input_transition -rise $rise [limit_port $name]
  set_input_transition -fall $fall [limit_port $name]
}

# REPORTS
set count [expr {[llength [get_pins */*]] + 1}]
puts "== violators"
report_check_types -max_capacitance -max_slew -violators -verbose -digits 6 -max_count $count
puts "== checks"
report_check_types -max_capacitance -max_slew -verbose -digits 6 -max_count $count
puts "== end"
