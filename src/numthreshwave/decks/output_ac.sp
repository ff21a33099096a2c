* $cell output capacitance circuit, $output forced by a small-signal source
.lib "$models" $section
.temp $temp

$subckt
Vdd_src vdd 0 dc $vdd
$input_sources
X1 $instance_ports $cell
Vout_src $output_node 0 dc 0 ac 1
$loads
.end
