# SPEF read-back
#
# Sourced after a settings file that sets liberty_files, netlist, top and spef_file.

# Read the design and its parasitics
foreach file $liberty_files {
  read_liberty $file
}
read_verilog $netlist
link_design $top
read_spef $spef_file

# Report the annotation
puts "peer section annotation"
report_parasitic_annotation -report_unannotated
puts "peer section end"
