* $cell delay matching of input $pin: $driver drives $count copies of the pin, and lumped loads
* Every source and load is sourced at a placeholder value, because each point sets them all by alter.
.lib "$models" $section
.temp $temp

$subckts
Vdd_src vdd 0 dc $vdd
Vramp_src ramp 0 pwl(0 0 1 0)
$side_sources
$copies
$branches
.end
