* $cell reference circuit, $output on an RC load of shape $shape
.lib "$models" $section
.temp $temp

$subckt
Vdd_src vdd 0 dc $vdd
$input_sources
X1 $instance_ports $cell
$loads
$network
.end
