# Max and min paths through one cell with conditional timing groups
read_liberty $::env(SIDE_LIB)
read_verilog $::env(SIDE_NETLIST)
link_design top
set_input_transition $::env(SIDE_SLEW) [all_inputs]
set_load $::env(SIDE_LOAD) [get_ports y]
report_checks -unconstrained -from [get_ports a] -to [get_ports y] -path_delay max -digits 5
report_checks -unconstrained -from [get_ports a] -to [get_ports y] -path_delay min -digits 5
