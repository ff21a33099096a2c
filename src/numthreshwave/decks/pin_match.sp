* $cell delay matching of input $pin: $driver drives $count copies of the pin in each side state, and lumped loads
* The ramp and the lumped loads are sourced at placeholder values, because each point sets them by alter.
.lib "$models" $section
.temp $temp

$subckts
Vdd_src vdd 0 dc $vdd
Vramp_src ramp 0 pwl(0 0 1 0)
$side_sources
$copies
$branches
.end
