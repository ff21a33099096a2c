# SDF read-back of a path

# Read the design and its delays, with no parasitics
foreach file $liberty_files {
  read_liberty $file
}
read_verilog $netlist
link_design $top
read_sdf $sdf_file

# Set the same side inputs, load and input slew as the run that wrote the SDF
set_load 0 [get_ports $output_port]
foreach {port value} $holds {
  set_case_analysis $value [get_ports $port]
}
set_input_transition $slew [get_ports $input_port]

# Report the arcs the SDF left unannotated
puts "peer section sdf"
report_annotated_delay -report_unannotated

# Report both input edges
foreach edge {rise fall} {
  puts "peer section path $edge"
  report_checks -unconstrained -${edge}_from [get_ports $input_port] -to [get_ports $output_port] \
    -fields {slew cap input_pins} -digits 6
}
puts "peer section end"
