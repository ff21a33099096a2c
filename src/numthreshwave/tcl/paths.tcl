# Whole paths in OpenSTA

# Choose the calculator before the parasitics
# A calculator set after another in one process has given a wire delay of 0 with no warning,
# so every calculator runs in a fresh process and is set before read_spef.
set_delay_calculator $calculator

# Read the design
foreach file $liberty_files {
  read_liberty $file
}
read_verilog $netlist
link_design $top

# Read the parasitics of a path on RC nets
# A path on lumped nets has none, and each net's load is then its pins.
if {$spef_file ne ""} {
  read_spef $spef_file
}

# Hold the side inputs and leave the output unloaded
set_load 0 [get_ports $output_port]
foreach {port value} $holds {
  set_case_analysis $value [get_ports $port]
}

# Report the annotation
if {$spef_file ne ""} {
  puts "peer section annotation"
  report_parasitic_annotation -report_unannotated
}

# Report both input edges at each input slew
# Six digits in ns, because the default of three moves a five-stage arrival by 0.4 ps.
set index 0
foreach slew $slews {
  set_input_transition $slew [get_ports $input_port]
  foreach edge {rise fall} {
    puts "peer section path $index $edge"
    report_checks -unconstrained -${edge}_from [get_ports $input_port] -to [get_ports $output_port] \
      -fields {slew cap input_pins} -digits 6
  }
  incr index
}

# Write the delays of each slew
foreach slew $slews file $sdf_files {
  if {$file ne ""} {
    set_input_transition $slew [get_ports $input_port]
    write_sdf -digits 6 -no_timestamp -no_version $file
  }
}
puts "peer section end"
