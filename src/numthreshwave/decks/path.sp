* $name path circuit: $count stages on $nets
.lib "$models" $section
.temp $temp

$subckts
Vdd_src vdd 0 dc $vdd
Vin_src p_in 0 pwl(0 0 1 0)
$sides
$instances
$network
.end
