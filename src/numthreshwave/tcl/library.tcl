# Library read
#
# Sourced after a settings file that sets liberty_file.

# Read the library
read_liberty $liberty_file

# List its cells
puts "peer section cells"
foreach cell [get_lib_cells */*] {
  puts [get_name $cell]
}
puts "peer section end"
