* $cell delay matching of input $pin: $drivers each drive $count copies of the pin in each side state, and lumped loads
* The ramps and the lumped loads are sourced at placeholder values, because each point sets them by alter.
* Each run stops once every driven node has crossed the middle of the swing.
.lib "$models" $section
.temp $temp
.option autostop

$subckts
Vdd_src vdd 0 dc $vdd
Vramp_with ramp_with 0 pwl(0 0 1 0)
Vramp_against ramp_against 0 pwl(0 0 1 0)
$side_sources
$copies
$branches
$stops
.end
