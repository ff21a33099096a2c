* $cell function and leakage at every input vector
.lib "$models" $section
.temp $temp
* leakage is read at a gmin far below the default, which would otherwise carry most of the current
.option gmin=1e-15

$subckt
.param vdd=$vdd $input_params
Vdd_src vdd 0 dc {vdd}
$input_sources
X1 $instance_ports $cell

.control
set num_threads=1
$control
.endc
.end
