* $cell $pair transitions over slew and load
.lib "$models" $section
.temp $temp

$subckt
.param vdd=$vdd ramp=10p cl=1f v0=0 v1=$vdd $input_params
Vdd_src vdd 0 dc {vdd}
Vin_src $switching 0 pwl(0 {v0} ${start} {v0} {${start}+ramp} {v1})
$input_sources
X1 $instance_ports $cell
Cload $output 0 {cl}

.control
set num_threads=1
$control
.endc
.end
