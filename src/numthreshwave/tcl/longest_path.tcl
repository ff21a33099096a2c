# Longest path of a mapped netlist
#
# Sourced after a settings file that sets liberty_file, netlist, top and input_slew.

# Read and link the design
read_liberty $liberty_file
read_verilog $netlist
link_design $top
set_input_transition $input_slew [all_inputs]

# Report the longest path
puts "peer section path"
report_checks -unconstrained -path_delay max -fields {input_pins slew cap} -digits 6
puts "peer section end"
