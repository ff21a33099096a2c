* $title
* The table current source of one arc at one input slew, played back from its first threshold.
* Deck time 0 is the first threshold's crossing, $start from the input crossing. The source
* reads its current from $table as a function of the clock (ns from deck time 0, ramping to
* the stop, so a run past the table reads off it and fails) and the near end (V); C_o stands
* beside it and the whole load hangs on the near end.
.options reltol=$reltol abstol=1e-15 vntol=1e-9 chgtol=1e-19

Vclock clock 0 pwl(0 0 $span $span_ns)
Asource %v(clock) %v(near) %id(0 near) table_source
.model table_source table2D (offset=0 gain=1 order=2 verbose=1 file="$table")
Co near 0 $output
$network

.ic $initial

.control
tran $tstep $stop 0 $tmax uic
$measures
.endc
.end
