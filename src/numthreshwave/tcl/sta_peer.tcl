# OpenSTA peer of the drive methods
#
# Sourced after a settings file that sets calculator, liberty_files, netlist, top, spef_file,
# input_slews (port, slew in ns), holds (port, value), arcs (instance, from pin, to pin) and
# paths (from port, to port, rise or fall). Every section starts with a "peer section" line.

# Choose the calculator before the parasitics
# A calculator set after another in one process has given a wire delay of 0 with no warning,
# so each calculator runs in a fresh process and is set before read_spef.
set_delay_calculator $calculator

# Read the design
foreach file $liberty_files {
  read_liberty $file
}
read_verilog $netlist
link_design $top
read_spef $spef_file

# Set ramps, side states and port loads
set_load 0 [all_outputs]
foreach {port slew} $input_slews {
  set_input_transition $slew [get_ports $port]
}
foreach {port value} $holds {
  set_case_analysis $value [get_ports $port]
}

# Report the annotation
puts "peer section annotation"
report_parasitic_annotation -report_unannotated

# Report each arc's timing groups, then their delay calculation
# report_dcalc prints no when condition, so each edge is listed first in the same order.
foreach {instance from to} $arcs {
  puts "peer section dcalc $instance $from $to"
  set to_pin [get_pins $instance/$to]
  foreach from_vertex [[get_pins $instance/$from] vertices] {
    set iter [$from_vertex out_edge_iterator]
    while {[$iter has_next]} {
      set edge [$iter next]
      if {[[$edge to] pin] == $to_pin && [$edge role] != "wire"} {
        puts "peer edge [$edge sense] constant [$edge is_disabled_constant] default [$edge is_disabled_cond_default] when [$edge cond]"
      }
    }
    $iter finish
  }
  report_dcalc -from $instance/$from -to $instance/$to -digits 6
}

# Report each path to its output port
foreach {from to edge} $paths {
  puts "peer section path $from $to $edge"
  report_checks -unconstrained -from [get_ports $from] -${edge}_to [get_ports $to] -fields {slew cap} -digits 6
}
puts "peer section end"
