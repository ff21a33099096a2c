* $cell session circuit
.lib "$models" $section
.temp $temp
* leakage is read at a gmin far below the default, which would otherwise carry most of the current
.option gmin=1e-15

$subckt
Vdd_src vdd 0 dc $vdd
$input_sources
X1 $instance_ports $cell
$loads
.end
