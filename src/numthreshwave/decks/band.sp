* $cell starting band circuit, $output forced while an input ramps
.lib "$models" $section
.temp $temp

$subckt
Vdd_src vdd 0 dc $vdd
$input_sources
X1 $instance_ports $cell
Vout_src $output_node 0 dc 0
$loads
.end
