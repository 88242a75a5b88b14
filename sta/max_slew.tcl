# sta -no_init -no_splash -exit sta/max_slew.tcl, with LIBERTY, NETLIST and TOP naming the design,
# INPUT_TRANSITION and OUTPUT_LOAD in the library's units, and NET_LOADS an optional list of net and load pairs
read_liberty $::env(LIBERTY)
read_verilog $::env(NETLIST)
link_design $::env(TOP)

set_input_transition $::env(INPUT_TRANSITION) [all_inputs]
set_load $::env(OUTPUT_LOAD) [all_outputs]
if {[info exists ::env(NET_LOADS)]} {
  foreach {name load} $::env(NET_LOADS) {
    set net [get_nets -quiet $name]
    if {$net eq ""} {
      error "net $name is not in $::env(TOP)"
    }
    set_load $load $net
  }
}

# the worst pin is reported even when it meets its limit, so an empty report is never read as clean
puts "section worst"
report_check_types -max_slew -no_line_splits
puts "section violators"
report_check_types -max_slew -violators -no_line_splits
puts "section end"
