* $cell function and leakage at every input vector
.lib "$models" $section
.temp $temp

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
