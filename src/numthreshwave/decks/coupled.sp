* $victim driving the victim line and $aggressor the aggressor line, $sections coupled sections
* Every source and line element is sourced at a placeholder value, because each point sets them all by alter.
.lib "$models" $section
.temp $temp

$subckts
Vdd_src vdd 0 dc $vdd
$sources
$instances
$lines
.end
