# numthreshwave user guide

numthreshwave characterises standard cells in ngspice on the kit's transistor netlist and device models. For each timing arc it measures the times at which the output crosses a set of voltage thresholds, over a grid of input slew and output load, and keeps them as a multiple-voltage-threshold table T(V, C). The NLDM Liberty that OpenSTA and Yosys read is written from that table file, through the same reader that the driver solve uses, so both models share one set of numbers. The driver solve (MVTM) steps along the voltage axis to compute the output waveform on an RC load, as in "Driver Waveform Computation for Timing Analysis with Multiple Voltage Threshold Driver Models" (DAC 2008, slides 7 to 10). The `drive` command runs it on one arc and load beside the table current source, the single effective-capacitance method and ngspice, and the `sweep` command does so over a grid of loads and slews with an accuracy gate. The `sta-peer` command times the same arcs on RC nets in OpenSTA, under four of its delay calculators, beside these methods.

Every number in the tables comes from the project's own ngspice runs. No cell group of a shipped Liberty file is read, and a run that fails stops the command with an error, never with a default value.

## Kits and corners

| kit | cell library | netlist | device models | corner | signoff configuration |
|---|---|---|---|---|---|
| `sky130A` | sky130_fd_sc_hd | `libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice` | `libs.tech/combined/sky130.lib.spice`, section `tt` | 1.80 V, 25 °C | `signoff/sky130hd.toml` |
| `ihp-sg13g2` | sg13g2_stdcell | `libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice` | `libs.tech/ngspice/models/cornerMOSlv.lib`, section `mos_tt`, with the kit's `.spiceinit` | 1.20 V, 25 °C | `signoff/sg13g2.toml` |

Paths are relative to `$PDK_ROOT/<kit>`, and `PDK_ROOT` defaults to `/opt/pdk`. The kit files are used where they lie. Only the typical corner is characterised. The kit's SPICE netlist is its schematic netlist and carries no layout parasitics, so the tables, pin capacitances and power leave out the wiring and diffusion capacitance of the laid-out cells.

From the kit's shipped Liberty file (`sky130_fd_sc_hd__tt_025C_1v80.lib` and `sg13g2_stdcell_typ_1p20V_25C.lib`) the library header alone is read with liberty-parser. It gives the units, the input, output and slew thresholds, `slew_derate_from_library` and the nominal conditions. These values set the measurements and are copied into the written header, so the project's figures and the kit's are measured alike. A nominal voltage that differs from the corner's is an error. An unknown kit name stops the command with the list of known kits.

Six cells of each kit are characterised: inv_2, nand2_1, xor2_1, the and2 (and2_4 on sky130, and2_1 on IHP), mux2_1 and buf_8. They hold 32 arcs a kit, counting every side state.

## Running a characterisation

You characterise cells of one kit with

```
numthreshwave characterise --kit sky130A --cells inv_2,nand2_1 --out build/lib/sky130A
```

Cells can be named in full or by their short name. Each cell is characterised by one worker in one ngspice session, and `--jobs` sets the number of workers (the number of cores by default). After that session closes, the worker runs the delay matching of each of its inputs in a session of its own (see Pin capacitance, leakage and internal energy). The largest cells start first. With two or more workers, every cell with two or more pin pairs is split over two workers, each taking about half of its pin pairs, so such a cell loads the models twice. A slow cell such as xor2_1 would otherwise run on one worker while the others stand idle. Progress is printed per cell, pin pair, extension of the load axis and refinement round, with the estimate of `max_capacitance` and the solved range of each pin pair. `make characterise` does the same for both kits and every cell that the project characterises.

| file in the output folder | contains |
|---|---|
| `<cell>.mvtm.json` | the table file of the cell, with every arc and side state |
| `<cell>.lib` | the cell's NLDM Liberty, written from the table file |
| `characterise.csv` | one row per cell, with the columns below |
| `run.json` | the command line, the number of workers, the wall time, and the sessions and blocks of the run |

| column of `characterise.csv` | meaning |
|---|---|
| `arcs`, `grids` | arcs of the cell, and slews by loads after refinement per pin pair |
| `transient_points` | points in the cell's tables and checks, from the cache or simulated |
| `sessions` | ngspice sessions started, which is the number of model loads (1, or 2 for a split cell, and 0 when every block came from the cache) |
| `blocks`, `cached_blocks`, `simulated_points` | command blocks sent to a session, blocks taken from the cache, and the points of the blocks sent |
| `worst_centre_ratio` | worst centre error of the final check, as a share of the refinement bound |
| `seconds` | wall time of the cell (of its slower part when split) |
| `ngspice_cpu_seconds`, `load_cpu_seconds` | CPU time of the cell's sessions, and the part of it spent loading the circuit and models |
| `python_cpu_seconds`, `worker_peak_mb`, `peak_mb` | CPU time of the worker's own Python, its peak memory, and the peak memory of the ngspice session |

## Characterising a cell

### Ports, function and arcs

The port order comes from the subcircuit line. Supply ports are recognised by name and tied to VDD or ground in every deck.

| kit | port | role | tied to |
|---|---|---|---|
| sky130A | `VPWR` | primary_power | VDD |
| sky130A | `VGND` | primary_ground | ground |
| sky130A | `VPB` | nwell | VDD |
| sky130A | `VNB` | pwell | ground |
| ihp-sg13g2 | `VDD` | primary_power | VDD |
| ihp-sg13g2 | `VSS` | primary_ground | ground |

Every other port is a signal. A signal port that reaches only transistor gates is an input, and one that reaches a drain or source is an output. A port that reaches no transistor is an error.

The function is found by a DC operating point at every input vector, all in one block of the cell's session. An output within 10 % of a rail gives a logic value, and anything in between is an error. The truth table is written as a minimal sum of products in Liberty syntax. The same operating points give the leakage. They are solved with gmin at 1e-15 S, because the default gmin would carry most of the leakage current.

An arc is an input pin, an output pin, an output edge and a side state. The side states of an input are the assignments of the other inputs under which the output follows that input. The input edge that causes each output edge follows from the truth table. The arcs of one pin pair share one slew axis and one load axis.

### Axes

| axis | first grid | at most | range | spacing |
|---|---|---|---|---|
| V, share of the swing from the starting rail | 20 | 20 | 0.05 to 0.95 in steps of 0.05, and 0.98 | fixed |
| slew, between the library's slew thresholds | 8 | 16 | 5 ps to 1.5 ns | geometric, refined |
| load | 10 | 16 | 0.5 fF to the pin pair's top | geometric, extended and refined |

The library's output and slew thresholds are always among the V thresholds. The first top of the load axis is placed where the slower output edge of the pin pair reaches a 1.5 ns transition at the fastest slew. It is estimated from one run of every arc at 5 ps and 100 fF, as transition per farad, and kept between 20 fF and 2 pF. A strong cell therefore gets a long load axis and a weak one a short axis.

After the first grid the top is extended in two stages, first until `max_capacitance` lies on the table and then until every load of the output's solved range solves inside it. Each stage runs at most three rounds. A round continues the axis geometrically at its last ratio up to 1.25 times the load that it needs, and simulates the added loads at every slew. It adds at least one load but otherwise stops short of the last three of the 16 points, which stay free for refinement.

#### Largest transition and max_capacitance

The top of the slew axis, 1.5 ns, is also the `default_max_transition` of the written header. The load axis is first extended until the slowest arc of the pin pair passes that transition at the largest slew. Where no arc passes it yet, the transition of each arc at the largest slew is continued in a straight line from the last two loads, and the axis is extended towards the smallest load at which one of them would reach 1.5 ns (blocks `transition extension 1` to `3`). If no arc passes 1.5 ns after the third round, the pin pair fails with an error, because `max_capacitance` must be found on the table and is never extrapolated.

The `max_capacitance` of an output pin is the smallest load at which any arc of the output, over all its pin pairs, reaches 1.5 ns at the largest slew. It is interpolated linearly on the final table, between the two loads around the first load at which the transition reaches the limit (`tables.limit_load`). An output whose arcs all stay below the limit inside their load axes is an error of the characterisation, never a default, and so is a transition that is past the limit already at the bottom load. `max_capacitance` is a design limit for STA and lies below the load axis top, which has to hold the dynamic capacitance of RC loads as well.

#### Solved range

Behind a line resistance the dynamic capacitance Cd,p of a step passes Cn + Cf late in the edge, and it keeps growing with R as the near end settles on the divider of driver and wire. An axis that holds the total capacitance of a load can therefore be far too short for its solve, and no fixed resistance sets the top that a cell needs. Each output pin has a solved range instead, the loads on which the MVTM solve on its tables finishes inside the load axis. It is given by three limits:

| limit | value |
|---|---|
| largest total capacitance | the larger of `max_capacitance` and 600 fF, the largest total of the specification's RC grid (Cn 400 fF and Cf 200 fF) |
| largest series resistance | 2000, 1400 or 1022 Ω, the largest that the load axis can afford (see the pre-pass below) |
| smallest near-end capacitance | 0.5 fF, the bottom of the load axis |

A load that lies exactly on a limit is inside the range, and a relative margin of 1e-9 absorbs the rounding of a written load. The near-end capacitance of a load is the capacitance of its near-end node. This is Cn for a pi load and Cn plus half a section of the line (C/2N) for a ladder. A lumped load (R = 0, or a pi load with Cf = 0) counts with its whole capacitance.

Each pin pair chooses its own limits. An output takes its largest total as the table above gives it, the smallest resistance of its pin pairs and the largest of their near-end capacitances. A pin pair whose pre-pass solved a smaller total than its output needs is an error. The range is stored in the table file and printed by `drive`, which refuses any load outside it before it solves anything.

#### Load axis pre-pass

Once an arc passes 1.5 ns, the pre-pass estimates `max_capacitance` from the arcs of the pin pair on the table as it stands, and sets the range's total from it. The cases of the range are then solved by MVTM for every arc of the pin pair:

- the two worst shapes at every slew of the axis, both with Cn and R at their limits and the total at its limit: a pi load with the rest of the total at the far end, and a ladder of 8 sections with the rest split evenly between the line and the far end,
- the axis loads below at a 20 ps slew (`AXIS_LOADS` in `axes.py`).

The resistance is chosen first. The worst shapes alone are solved with R at 2000 Ω, then at 1400 Ω, and the first resistance whose worst shapes need a load axis top of at most 16 times the range's total is taken. Otherwise the range takes 1022 Ω, the largest R of the grid, whatever it needs, so that every load of the grid lies inside the range. Where a Cd,p of the worst shapes passes the real top, the axis is extended for the largest such Cd,p (blocks `axis extension 1` to `3`), and the worst shapes are solved again. The axis loads, whose Cd,p lies below that of the worst shapes on every cell characterised here, join them only in the final check on the final table. These solves run on the arc's table extrapolated linearly in load to 64 times its top. The extrapolated table is used only to estimate how far the axis must grow.

| source | axis loads |
|---|---|
| the specification's RC grid | `pi:Cn=..,R=..,Cf=200f` with Cn of 2, 100, 200 and 400 fF and R of 20, 342 and 1022 Ω |
| the `drive` example | `pi:Cn=20f,R=500,Cf=480f` |
| the design review's load for the pF read as fF fault | `pi:Cn=0.6f,R=20,Cf=0.3f` |
| the example's wire as a line | `ladder:Cn=20f,R=500,C=200f,Cf=280f,N=5` |

Refinement follows the pre-pass. After the final check of refinement, `max_capacitance` is estimated again on the final table, the range's total is raised to it where it grew, and every case of the range is solved again on the final table without extrapolation. A Cd,p past the load axis top there is an error of the characterisation that names the case and the range. A case that still needs a longer axis after the third round of the pre-pass therefore ends the characterisation with this error. A load inside the range that stops in the middle of a solve is a defect of the characterisation.

`characterise --v-step S` places the V thresholds every S of the swing instead of 0.05 (0.005 to 0.1), with 0.98 and the library's thresholds added. It is meant for studies of the threshold spacing, such as the risk run's tables with a step of 0.01.

### The session circuit and its blocks

A cell's session sources one circuit: the device models, the cell's subcircuit taken from the kit netlist as it stands, a supply, a PWL source on every input and a capacitor on every output. Everything else comes in blocks of commands, in this order:

| block | points | per |
|---|---|---|
| function and leakage | one operating point per input vector | cell |
| pin capacitance | one ramp per arc at 20 ps into 0.5 fF | input pin |
| load probe | one ramp per arc at 5 ps into 100 fF | pin pair |
| lag probe | one ramp per arc at 5 ps into 0.5 fF, with a stop of about 1 ns | pin pair |
| grid | one per slew and load | arc |
| transition extension | one per slew and added load | arc and round of the extension for `max_capacitance` |
| axis extension | one per slew and added load | arc and pre-pass round |
| centre checks | one per grid cell not checked before, measured up to 0.9 of the swing | arc and refinement round |
| new grid points | one per slew and load | arc and refinement round |

Every point sets the whole state of the circuit with `alter`: the PWL of the switching input, the level of every side input and every load. It then runs one `tran`, measures, prints its end time, and removes its plot with `destroy all`. `alterparam` and `reset` are never used in a session, because `reset` restores every element to its sourced value and a parameter set by `alterparam` outlives the block that set it. Each block also sets gmin first, 1e-15 S for the operating points and ngspice's default of 1e-12 S for the transients, so a block's values do not depend on the blocks that ran before it in the session.

The input ramp is straight from rail to rail and starts at 20 ps. Its full duration is the slew times `slew_derate_from_library`, divided by the span of the slew thresholds (0.6 for 20 % to 80 %).

Each point has its own `tran` line, with its own largest step and stop time. The largest step is a fiftieth of the smaller of the point's input ramp and its expected output transition (a hundredth for the later loads of a slew), and never less than a 300th of that transition. The floor matters where a fast ramp drives a large load. A 5 ps ramp into sky130 xor2_1 at 836 fF would otherwise take a 0.17 ps step over a run of more than 100 ns, about 40 s of CPU for the one point. The corners of the input ramp are breakpoints of the source, so ngspice still places time points on them. `bench/step_floor.py` runs the largest loads of xor2_1 and buf_8 of both kits at 5 ps with the floor and with the ramp bound alone, and `reports/step-floor.md` gives the CPU of each and the largest difference of any crossing. `tests/test_steps.py` runs one such point both ways and allows 0.35 ps or 0.05 %. For the first load of a slew, the expected transition is the larger of two probe results: the transition per farad of the probe that set the load top, times the load, and the transition that the lag probe measured at the bottom load and the fastest slew. The second is needed because the output's own capacitance keeps the transition at 0.5 fF well above the first (for sg13g2_xor2_1 A to X, the table gives 20 to 35 ps at 5 ps and 0.5 fF, where the transition at 100 fF scaled down to 0.5 fF gives 1.5 to 4.2 ps), and a slower input only lengthens it. The stop follows from that transition plus the time that the lag probe took to reach the last threshold. The lag term is needed by cells with two stages, such as and2_4, whose internal delay kept the first point of a slew short of 0.98 of the swing at its stop. For every later load, the transition and the stop come from the crossings that the previous load measured at the same slew, scaled by the ratio of the loads, so that the ramp has finished and the output has settled within 0.1 % of the rail at the stop. Every point is measured with `meas`:

| measurement | meaning |
|---|---|
| `<point>_tin` | input crossing at the library's input threshold |
| `<point>_v<i>` | output crossing at V threshold number i |
| `<point>_q` | charge drawn from the supply over the run |
| `<point>_qin` | charge drawn by the switching input over the run |
| `<point>_vb`, `<point>_ve` | output voltage at the start and the end |
| `<point>_te`, `<point>_stop` | the last time point of the run and the stop time that the point asked for |

The crossings of the last, near-rail and slew thresholds are kept in ngspice variables before the plot is destroyed, so that the next load of the same slew can take its step and stop from them. A slew with a point whose output is not within 0.1 % of the rail at its stop is sent again in a block of its own with a longer tail, at most three times in all, after which the arc fails with an error that names the slew and load. Output crossings out of order, a failed measurement and a missing value are errors too. A point that stops short of its last threshold never gives a shorter table.

The delay is the output crossing at the output threshold less the input crossing at the input threshold. The transition is the time between the slew thresholds divided by `slew_derate_from_library`.

#### Centre checks

A centre check is read for its delay and transition alone, so it is measured only up to the first V threshold at or past 0.9 of the swing and stopped soon after. Its stop is its own input crossing plus the later of two crossings of 0.95 of the swing, those at the grid cell's larger load and its two slews, each counted from its own input crossing. The centre has the smaller load and a slew between the two, so its output passes 0.9 before that. Its largest step follows the rule of the table points, taken on the shortest transition of the four corners. The delay and transition of a check agree with those of a table point at the same slew and load to within 0.05 ps, the difference coming from the step (`tests/test_checks.py`), and the final check still simulates every centre that no earlier round checked.

A check whose output is not past its last threshold at the stop fails its block, and so does any other failure of the block. The session is then restarted, because a failed `tran` leaves its vectors behind, and the block's points are run again as table points, with every threshold and the generous stops. A check carries no energy and no whole curve, so a centre that becomes a grid point, where both of its cell's axes are split, is simulated again as a table point.

### Refinement

After the load axis pre-pass, the centres of the grid cells are simulated for every arc of the pin pair and compared with bilinear interpolation of delay and transition. A round simulates only the centres where they are needed. For each grid cell the bilinear error is predicted from the second differences of its neighbours along each axis (a parabola through three grid points), the two axes added, for every arc, delay and transition. A cell whose predicted error is below a quarter of the bound is not simulated in that round. When a round adds no axis point, every centre of the final grid is simulated before refinement stops, so a quiet cell whose prediction was wrong is still found and, while rounds are left, refined. Where the error is larger than 2.5 % or 1 ps, whichever is larger, the midpoint of the axis that bends more in that grid cell is added (both axes where the smaller bend is at least half of the larger). A round adds at most its share of the room left on an axis (a third of it in the first round, half in the second, all in the third), taking the midpoints of the worst grid cells first, so that a bend that shows only on the finer grid still finds room. The new grid is simulated and checked again, for at most three rounds and at most 16 points on each axis. The last check always covers every centre. A table whose centres still miss is written all the same, and signoff `arcs` judges it between grid points. Each check is printed and stored in the table file's `history`, with the number of centres it covered and the table points (`table_points`) and checks (`check_points`) that its round simulated, over all arcs of the pin pair. The first entry also counts the first grid and the extensions of the load axis. The worst ratio of error to bound in the final check goes into the `worst_centre_ratio` column of `characterise.csv`.

### Pin capacitance, leakage and internal energy

| figure | definition |
|---|---|
| pin capacitance, charge | charge drawn by the switching input over the run, divided by VDD, at a 20 ps slew into 0.5 fF, for each input edge. The largest value over the side states is kept. |
| pin capacitance, delay-matched | for each input edge, three drivers of the kit (inv_2 A, nand2_1 A with B = 1, and xor2_1 B with A = 0) each drive 1, 2, 4, 8 and 16 copies of the pin in every side state, with the copies' outputs open, from ramps of 5, 20, 300 and 1500 ps. Beside each, identical drivers drive 13 lumped capacitors from 0.4 to 25.6 times the pin's charge-based value, spaced evenly on a log scale. A value per copy gives in each of these situations an error of the driver's 50 % delay into the lumped capacitance, read on a cubic spline through the capacitors in the log of the capacitance, against its delay into the real copies. Each error is taken as a share of 10 % of that delay (the path-arrival bound), or of 2 ps where that is larger (the gate-delay bound's floor), since a driver into pins on a lumped net is a whole path. The written value is the one at which the largest share either way is the same. |
| leakage | power drawn from the supply and from the inputs held high, at the DC operating point of every input vector, so that gate leakage is counted |
| internal energy | supply charge times VDD over the window, less the load's share, less leakage over the window |

A driver's 50 % delay counts a receiving pin's charge only up to that crossing, and how much of the receiver's Miller charge falls before it depends on how fast the driver's edge is. Behind a fast edge, an inv_2 into one pin from a 5 ps ramp, the receivers have not switched at the crossing and the pin acts small. Behind a slow edge, a nand2_1 or xor2_1 into 16 pins, they have switched and the pin acts large. A receiver whose output is lighter switches sooner, so the copies' outputs are left open, as those of a path's load pins are. The Liberty's `rise_capacitance` and `fall_capacitance` are the delay-matched values, and `capacitance` stays the charge over the swing, the mean of both edges.

No single NLDM value holds every driver and fanout. The balance is the value with the smallest worst error, and on sky130A four pin edges keep an error past the bound either way. They stand on the pending list as `numthreshwave:capacitance:...` rows with these figures (`make characterise` at f5bd3f6, the error of the driver's delay from the ramp's middle with the written value, against its delay into the real pins):

| pin and edge | written fF | driver's delay too long | driver's delay too short |
|---|---|---|---|
| sky130 inv_2 A rise | 4.277 | +3.48 ps on 25.51 ps (+13.66 %), inv_2 into one pin at 5 ps | −82.39 ps on 603.19 ps (−13.66 %), nand2_1 into 16 pins at 5 ps |
| sky130 nand2_1 A rise | 2.072 | +3.29 ps on 25.18 ps (+13.07 %), inv_2 into two pins at 5 ps | −82.66 ps on 632.64 ps (−13.07 %), xor2_1 into 16 pins at 5 ps |
| sky130 xor2_1 B rise | 3.549 | +8.98 ps on 57.38 ps (+15.65 %), inv_2 into four pins with A = 1 at 5 ps | −168.08 ps on 1074.23 ps (−15.65 %), xor2_1 into 16 pins with A = 0 at 5 ps |
| sky130 xor2_1 B fall | 2.975 | +5.11 ps on 27.19 ps (+18.80 %), inv_2 into two pins with A = 0 at 1500 ps | −3.76 ps on −13.86 ps, inv_2 into one pin with A = 1 at 1500 ps |

The xor2_1 B fall edge misses because its two side states act differently behind a slow ramp and one value serves both. On ihp-sg13g2 every pin edge holds: the worst is sg13g2_inv_2 A fall, +10.39 % of a 51.7 ps delay (inv_2 into two pins at 5 ps), 0.99 of the bound, and −9.90 % for nand2_1 into 16 pins at 5 ps.

These misses fail whole paths in `make paths`, which reports them beside the gate and does not gate them (`make paths-all` at 4f17d7f, OpenSTA against ngspice):

| path | worst case | OpenSTA | ngspice | error |
|---|---|---|---|---|
| `sky130A_fanout_inv1` | falling input at 5 ps | 29.06 ps | 25.55 ps | +13.73 % |
| `sky130A_fanout_mixed` | falling input at 5 ps | 41.80 ps | 37.50 ps | +11.47 % |
| `sky130A_fanout_nand2_inv8` | falling input at 20 ps | 276.03 ps | 309.29 ps | −10.75 % |
| `sky130A_fanout_nand2_inv16` | falling input at 20 ps | 527.97 ps | 610.33 ps | −13.49 % |
| `sky130A_fanout_nand2_xor16` | falling input at 5 ps, pins at rest, fails by more after an earlier edge | 435.21 ps | 504.46 ps | −13.73 % |
| `sky130A_fanout_inv16` | falling input at 20 ps | 273.11 ps | 306.25 ps | −10.82 % |

The matching and the path runs start from the DC state, so these figures are for load pins at rest. An xor2_1 B pin with A = 0 that has switched before draws more, and a path into such pins then fails by more than these tables give. On these fanouts OpenSTA is up to 15.7 % late behind a fast inv_2, and up to 15.7 % early from rest behind a slow driver into 16 pins, more after an earlier edge, so setup checks on such nets can be optimistic by more than that. Every ihp-sg13g2 path holds the gate.

Each input runs its delay matching in an ngspice session of its own, one `tran` per edge and ramp with every driver's and side state's copies in it, each setting the whole circuit state, so the value does not depend on the order of the runs. A group of N copies is one copy and a current-controlled source that draws its input current N − 1 more times from the net, since identical copies on one net with the same side inputs and open outputs draw identical currents. Each run ends by ngspice's `autostop` once every driven node has crossed the middle of the swing, and its largest step is 2 ps or a 250th of the ramp, whichever is larger. A driver whose sense is wrong, a lumped crossing that does not rise with the capacitance, or a balance outside 0.4 to 1.6 times the charge-based value stops the cell with an error that names it. A run that fails stops the cell with its deck kept under `build/failed/<kit>/`. `tests/test_pin_match.py` runs the worst situation of each way of each edge of sky130 inv_2 A again with that many real copies of the cell, and each error must lie within 1 % of the delay of the stored one. The report of `make characterise` gives the charge-based and the written values of every input with the worst situation either way of each edge. The matching took 24 s (sky130 inv_2) to 194 s (IHP mux2_1) of ngspice CPU per cell in `make characterise` at f5bd3f6 with 8 workers, and 517 s for the eight CI cells of both kits.

signoff's `arcs` check holds each of an input's capacitances within 1.35 times the charge over the swing that it measures. The IHP pins act as 0.68 to 0.91 times their charge over the swing, and signoff refuses the `fall_capacitance` of sg13g2_buf_8 A (7.156 fF against 9.685 fF, 1.353 times less). The written value is kept, and signoff/pending holds the item with a reason that starts with `tool:`. The gated path `sg13g2_fanout_buf8`, an inv_2 into two buf_8 A pins, stands in for it: it lies within 4.74 % of ngspice with the matched values (`make paths-all` at 4f17d7f), and the charge-based ones of the Liberty at 6ce7cfa make it 26.7 % slow at 5 ps.

### Holding characteristic and starting band

An output that does not switch is held at its rail by the devices that its input vector turns on, and a coupled line pushes it off that rail. After the cell's session, each output is forced by a DC source in a session of its own, and at every input vector a DC sweep of 21 points from half the swing inside the held rail to half the swing beyond it gives the current that the cell drives into the output. An ac point at the rail gives the held output's capacitance (1.50 fF for sky130 inv_2 held low, against a C_o of 1.09 fF). A vector whose current at its rail is more than 1 % of the sweep's largest does not hold the output there and stops the cell. `tests/test_holding.py` checks points inside and beyond both rails against a DC operating point of the same vector and voltage within 1 %.

A switching output often starts off its rail on a coupled line, below the first threshold that the T(V, C) tables hold. For each arc at every slew of its axis the output is forced to six levels, from half a swing beyond the starting rail to the first threshold, while the input ramps as in the characterisation, and the current that the cell drives into the output is sampled from the ramp's start, 16 times over the ramp and 16 times more up to the latest first-threshold crossing of the arc's table at that slew. This is the starting band. `tests/test_band.py` checks samples against a transient of the same level run alone within 1 %. In `make characterise` the band took 180 transients for inv_2 and 552 for xor2_1 on sky130A, and the holding characteristic 44 and 88 DC and ac points. The band costs 10 s (inv_2) to 191 s (ihp-sg13g2 mux2_1) of ngspice CPU a cell, and the holding characteristic 0.4 to 1.7 s. The table file stores both, and the Liberty does not change.

The window of a point runs from the start of the run to its stop, after the input ramp has finished and the output has settled within 0.1 % of the rail. On a rising output the load's share is the charge that the load received in the window times VDD (C·VDD·Δv_out), because that charge came from the supply. On a falling output the load's charge goes to ground and nothing is subtracted for it. The leakage over the window is the leakage of the input vector before the edge up to the input crossing, and that of the vector after the edge from there to the stop.

## The table file

`characterise` writes one JSON file per cell, `<cell>.mvtm.json`, holding every arc. Its format tag is `numthreshwave-mvtm 7`, and its units are written in the file.

| quantity | unit |
|---|---|
| time (slews, crossings) | ns |
| capacitance (loads, pin capacitance, `max_capacitance`, total and near-end capacitance of the solved range) | pF |
| energy | pJ |
| leakage power | nW |
| voltage | V |
| resistance (solved range) | ohm |

| key | contains |
|---|---|
| `kit`, `corner`, `cell`, `library`, `vdd`, `temp`, `area` | the cell and its conditions, with the area from the kit LEF in µm² |
| `header` | the values read from the kit's Liberty header |
| `supplies` | supply ports and their roles |
| `pins` | inputs with `capacitance` (the charge over the swing, mean of both edges), `charge_capacitance` (the charge-based value of each edge), `rise_capacitance` and `fall_capacitance` (the delay-matched values) and `matched` (every situation of the delay matching, each with its `driver`, `side`, `edge`, `copies` and `slew`, the `delay` into the real pins, and the `error` of the written value against them, also as a `share` of the matching's bound); outputs with `function`, `max_capacitance` and `solved_range` |
| `pins.<output>.solved_range` | the output's solved range, `total` (largest total capacitance), `resistance` (largest series resistance) and `near` (smallest near-end capacitance) |
| `leakage` | one entry per input vector, `when` and `power` |
| `pairs` | one entry per pin pair with `input`, `output`, `timing_sense`, `slews`, `loads`, `history` and `arcs` |
| `pairs[].arcs` | one entry per output edge and side state with `output_edge`, `input_edge`, `side`, `when`, `shares`, `crossings`, `energy` and `output_capacitance` |
| `pins.<output>.holding` | per input vector, the `vector`, the held `level` (0 or 1), the forced `volts` in V, the `amps` that the cell drives into the output in A, and the held output's `capacitance` at the rail |
| `pairs[].arcs[].starting_band` | the forced levels as `shares` of the swing, the `slews`, per slew the sample `times` in ns from the input crossing, and per slew and level the `currents` in A |
| `pairs[].arcs[].output_capacitance` | the arc's C_o for the table current source: `value` in `unit` (`pF` or `fF`), the calibration's `slews` (in `slew_unit`) and `loads`, its `worst_ratio` on its own points, and `ac`, the second determination in the same unit |

`crossings` is T[slew][load][V] in ns from the input crossing, and `energy` is the internal energy [slew][load] in pJ. The reader converts everything to SI units. It interpolates linearly in V and bilinearly in slew and load, as STA tools do for NLDM. A value outside an axis raises an error that names the value and the axis range, and nothing is extrapolated. Asked for an arc without a side state, the reader returns the slowest side state at the middle of the grid.

The reader refuses a file with another format tag, so a table file written before the solved range, C_o, the holding characteristic, the starting band or the present delay matching existed must be characterised again, and the error says so. It refuses an output without a holding curve of 21 or more rising voltages and an arc without a starting band. An input whose `capacitance`, `rise_capacitance` or `fall_capacitance` is missing, zero, negative or not a number is refused, and so is one without a matched situation of each edge or with a situation that lacks a number or its driver. It refuses an arc without `output_capacitance`, or whose value or `ac` is zero, negative or not a number, or whose unit is not a capacitance. It also refuses an output pin without `max_capacitance` or without a `solved_range` that holds exactly `total`, `resistance` and `near`, each a positive number. No default stands in for either. The resistance is read in the unit that `units.resistance` names (`ohm` or `kohm`).

## The Liberty output

Each cell is written as a library of its own, `<cell>.lib`, from its table file. `numthreshwave liberty` (or `make liberty` for both kits' `build/lib` folders) rewrites the Liberty from stored tables without running ngspice.

| item | written as |
|---|---|
| header | the kit's units and thresholds, `nom_voltage`, `nom_temperature`, operating conditions named after the corner, one `voltage_map` per supply, `default_max_transition` at the top of the slew axis |
| templates | one `lu_table_template` and one `power_lut_template` per pin pair, with that pair's slew and load axes |
| cell | `area`, one `leakage_power` group per input vector with its `when`, `cell_leakage_power` as the mean over the vectors, one `pg_pin` per supply |
| input pin | `rise_capacitance` and `fall_capacitance`, the delay-matched values, and `capacitance`, the charge over the swing |
| output pin | `function`, and `max_capacitance` from the table file, the smallest load at which any arc of the output reaches `default_max_transition` at the largest slew |
| timing | one unconditional group per sense of the pin pair, `cell_rise`, `cell_fall`, `rise_transition` and `fall_transition`, and where the pair has several side states one more group per side state with `when`, `sdf_cond` and its own `timing_sense` |
| internal_power | one group per pin pair, `rise_power` and `fall_power` in the library's capacitance unit times V² |

A pin pair whose side states all have one sense gets one unconditional group, which holds at every grid point the delay of the slowest side state and the transition of that same state. A pin pair whose side states have both senses (xor2_1 A and B, mux2_1 S) gets two, a `positive_unate` group with the slowest state of that sense and a `negative_unate` group with the slowest state of the other, as the kit's own sky130 tables have them. No `non_unate` group is written: such a group has one table per output edge, so OpenSTA would charge both input edges with the worse of the two senses (sky130 xor2_1 A rising to X falling at 100 ps and 20 fF got 207.6 ps from it against 161.1 ps of its own state, design review row G1). The unconditional groups serve a tool that reads no `when`. The internal power table takes the energy of the slowest state over all the pair's states. `tests/test_unate_groups.py` times xor2_1 A of both kits and mux2_1 S of both kits alone in OpenSTA with every input free, at 100 ps and 15 fF, between grid points in both axes: each input edge gives each output edge at the table value of the state of that sense, read through the project's table reader, on the Liberty as written and on a copy with the two states' tables swapped, so the test cannot pass by taking the larger.

Where a pin pair has more than one side state (xor2_1 A and B, mux2_1 A0, A1 and S), the tables of each state follow in a conditional group of their own. The condition is written twice, as `when` in Liberty's syntax and as `sdf_cond` in SDF's. Some of them:

| cell | pin | side state | when | sdf_cond | timing_sense |
|---|---|---|---|---|---|
| xor2_1 | A | B = 0 | `!B` | `B == 1'b0` | positive_unate |
| xor2_1 | A | B = 1 | `B` | `B == 1'b1` | negative_unate |
| mux2_1 | A0 | S = 0, A1 = 0 | `!A1&!S` | `A1 == 1'b0 && S == 1'b0` | positive_unate |
| mux2_1 | S | A0 = 0, A1 = 1 | `!A0&A1` | `A0 == 1'b0 && A1 == 1'b1` | positive_unate |
| mux2_1 | S | A0 = 1, A1 = 0 | `A0&!A1` | `A0 == 1'b1 && A1 == 1'b0` | negative_unate |

The conditional groups serve min-delay analysis. With only the slowest state's group, a hold check through xor2_1 or mux2_1 would take the slower state's delay for the faster one, which is optimistic for hold. OpenSTA reads all the groups of a pin pair without a warning, and with no case analysis it takes the largest delay over them for a max path and the smallest for a min path. Under case analysis it still puts the largest slew over the groups on the output pin (see OpenSTA as a peer). `tests/test_side_states.py` times a path through the written xor2_1 of each kit in OpenSTA and checks both against the tables of the states. signoff `arcs` judges each conditional group against ngspice in its own state and each unconditional group against the slowest state that the arc allows.

## Driving an RC load

A load is given as one string, either a pi model or a uniform line.

| form | network |
|---|---|
| `pi:Cn=20f,R=500,Cf=480f` | near-end capacitance Cn, series resistance R and far-end capacitance Cf |
| `ladder:Cn=20f,R=500,C=200f,Cf=280f,N=5` | Cn, then N pi sections of R/N and C/N, then Cf at the far end |

A load with R = 0, or a pi load with Cf = 0, is a plain capacitor of its total capacitance. Values are SPICE numbers, with a scale suffix (f, p, n, u, m, k, meg, g, t) or an exponent, and may carry their unit (`480fF`, `0.5kohm`). A number without a suffix is in SI units, and a capacitance above 1 nF is refused, so `Cn=20` is an error that asks for a suffix such as `20f`. The names may be in any case.

A load that cannot be used is an error that quotes it. This happens when a value is missing, given twice, not a value of that form, unreadable, negative or not finite, when N is not a whole number of 1 or more, when a ladder with a resistance has C = 0 (write it as a pi load), when a capacitance lies above 1 nF, and when the load has no capacitance at all.

## The RC solver

The near end of the load is driven by an ideal voltage source that is piecewise linear in time, and the other nodes obey C·dx/dt = −G·x + g·u(t). Each segment of the source is solved exactly, not stepped. The matrix C^−1/2·G·C^−1/2 is symmetric, so its eigenvectors split the chain into real modes that decay at its eigenvalues, and over a segment of length h each mode takes its decay and its closed-form response to the ramp. The modes are found once per load, which makes a step several times cheaper than the matrix exponential of the augmented matrix (Van Loan's construction) that the solver used before. A test holds the two within 1e−13 of the swing on pi and ladder loads from 0.1 fs to 10 ns, and a single node is taken in scalars.

The charge that the source delivers over a segment comes from charge conservation. The network has no resistor to ground, so the source's charge is the change of charge on the capacitors, and it is exact whenever the node voltages are.

A far-end crossing is found by `brentq` on the exact solution, inside the segment in which the far end passes the level. When the far end has not reached it by the source's last point, the source holds its last value and the search goes on in spans that start at the far end's Elmore delay and double, at most 60 times. A level beyond the source's last value is an error.

The solver is checked against the analytic ramp response of one RC section, and against ngspice on a five-section ladder driven by a two-slope source, where every far-end crossing must agree within 1 % or 0.5 ps.

### Coupled lines

A coupled load, written `coupled:N=8,R=800,C=100f,Cn=2f,Cf=20f,Cc=100f`, is two lines of N sections, the victim's and the aggressor's, each split as a ladder is, with a coupling capacitance Cc between them split the same way (Cc/N between inner node pairs, half that between the two near ends and between the two far ends). The aggressor's line can be given apart with the same N as `aR`, `aC`, `aCn` and `aCf`, each the victim's where not given. `rc.parse_load(text, coupled=True)` reads it, and every single-line command refuses it. The two lines' capacitance and conductance matrices stay symmetric, so `CoupledNetwork` steps them exactly in the modes of the generalised eigenproblem, with an ideal source at each near end (`step`) or with each near end a free node driven through a conductance from a moving source (`step_through`), the form in which a driver linearised at an update's start enters the network. It gives the charge that each source delivers, and either line's far-end crossing. `tests/test_coupled.py` holds every far-end crossing within 1 % or 0.5 ps of ngspice with two PWL sources, alike and separate lines, gives each line's own ladder exactly at Cc = 0, follows a hand-solved section through a conductance, balances the sources' charge against the stored charge, and refuses a load with unequal N, a negative value, an unknown key, a missing key or a capacitance without a prefix.

BLAS is kept on one thread (`src/numthreshwave/__init__.py` sets `OPENBLAS_NUM_THREADS`, `OMP_NUM_THREADS` and `MKL_NUM_THREADS` to 1 unless they are set already). One waveform takes hundreds of small matrix products, and a threaded BLAS beside busy ngspice workers makes each of them 10 to 40 times slower.

## The MVTM solve

The near-end waveform is piecewise linear between the thresholds V_0 < V_1 < … < V_P, where V_0 is the starting rail and V_P is 0.98 of the swing. Each step starts from the time T_p at V_p and the state of the RC load at T_p. For a trial end time t the near end moves linearly from V_p to V_{p+1} over [T_p, t], the RC solver gives the charge Q_p delivered into the load, and the dynamic capacitance of the step is Cd,p = Q_p / (V_{p+1} − V_p). The step is solved for t with `brentq` from

```
t − T_p = T(V_{p+1}, Cd,p(t)) − T(V_p, Cd,p(t))
```

so that the step takes as long as the table gives for a plain capacitor of Cd,p.

For a short trial span the left side is smaller than the right. The upper end of the bracket is found by doubling from the table's span of the step at the smallest load, at most 60 times, until the left side exceeds the right. The search never goes past the span at which Cd,p reaches the top of the load axis. If the step is not solved there, it fails with an error that names the Cd,p and the axis top, and the error (`mvtm.SolveError`) holds that Cd,p in its `past_top` attribute, which the axis pre-pass reads. A Cd,p below the bottom of the axis is an error too.

The table holds no crossing of the rail itself, so the first step is solved in Cd,p instead of t. Its start T_0 is the linear back-extrapolation from the crossings of V_1 and V_2 at the same Cd,p. Beyond 0.98 the near end goes on at the slope of the last step up to the rail and stays there. The far end follows from the RC solver on the whole near-end waveform.

Times count from the input's crossing of its threshold, as in the table. The table is interpolated linearly in slew to the given input slew and then linearly in load and V. Every method gives the same three figures.

| figure | definition |
|---|---|
| gate delay | near-end crossing of the output threshold |
| near-end slew | time between the near end's crossings of the slew thresholds, divided by `slew_derate_from_library` |
| wire delay | far-end crossing of the output threshold less the near-end crossing |

From Python, a solve looks like this:

```
from numthreshwave import mvtm, rc, tables

table = tables.find(tables.load("build/lib/sky130A/sky130_fd_sc_hd__nand2_1.mvtm.json"), "A", "Y", "fall")
wave = mvtm.drive(table, 20e-12, rc.parse_load("pi:Cn=20f,R=500,Cf=480f"))
print(wave.figures(), wave.details["capacitances"])
```

The waveform's times are in seconds, its voltages in shares of the swing from the starting rail, and its details hold the Cd,p of every step. A table of an ideal resistor driver (T = −R·C·ln(1 − V)) has an exact answer on every load, and `tests/test_mvtm.py` holds MVTM to it within 1 % for each figure, on both edges, on three pi loads and a ladder.

## The table current source

MVTM takes each step's duration from the table curve of one capacitance, as if the driver's current depended on the output voltage alone. A slow input ramp, or the output stage of a two-stage cell that is still turning on, makes the driver's current change with time during the output edge, and on a shielded load MVTM then misses by up to a third of the gate delay (see `reports/accuracy.md`). The table current source reads the same table as a driver current that follows the time as well as the voltage.

The driver is a current source I(t, V) in parallel with its own output capacitance C_o. Inside threshold interval k, the table curve of the load C' that passes through the point (t, V) gives

```
I(t, V) = (C' + C_o) · (V_{k+1} − V_k) / (T(V_{k+1}, C') − T(V_k, C'))
```

with C' clamped to the load axis. The near end is stepped one threshold interval at a time and moves linearly from V_k to V_{k+1} over the step. The step's duration Δ solves the charge balance

```
Q(Δ) + C_o · (V_{k+1} − V_k) = Δ · (I(T_k, V_k) + I(T_k + Δ, V_{k+1})) / 2
```

where Q is the charge into the load from the RC solver and both currents are read on interval k. The curve through a threshold crossing is found by inverting T(V_k, C) in C, which is linear between axis loads and must rise with the load. A crossing before the bottom curve or after the top curve takes that end's load, and each such clamp is counted in the waveform's details. The table holds no crossing below the first threshold, so the solve starts there at the time that MVTM's first step gives. Beyond 0.98 the near end goes on at the slope of the last step up to the rail.

The steps are never finer than the threshold intervals. The table is linear in V inside an interval, so the current jumps at every threshold, and a voltage-stepping solve with finer steps stalls there. On the ideal 2 kΩ resistor driver's table with `pi:Cn=20f,R=500,Cf=480f`, one step per interval gives a wire delay 0.17 % off the exact solution (`tests/test_current.py`), against 4.6 % with steps of 0.01 of the swing (design review, row M6).

On a plain capacitor the trajectory stays on the capacitor's own curve, so the method reads the table whatever C_o is. For a driver whose current depends on V alone, C_o tends to zero and the method gives the resistor driver's exact solution within 1 % on both edges and on pi and ladder loads. From Python, a solve reads C_o from the table:

```
from numthreshwave import current, rc, tables

table = tables.find(tables.load("build/lib/sky130A/sky130_fd_sc_hd__inv_2.mvtm.json"), "A", "Y", "fall")
wave = current.drive(table, 500e-12, rc.parse_load("pi:Cn=2f,R=1022,Cf=200f"))
print(wave.figures(), wave.details["loads"], wave.details["clamps"])
```

`current.drive(table, slew, load, output)` takes another C_o in farads. A table without C_o, or a C_o of zero or less, is an error (`current.CurrentError`).

In `make sweep-all` at 0beca4e the table current source holds every bound on 254 of the 256 arcs and slew classes of both kits, where MVTM holds 135. It misses on IHP inv_2 at 20 ps on strongly shielded loads, by −9.0 % gate delay falling on `pi:Cn=2f,R=1022,Cf=200f` and −6.9 % rising on `pi:Cn=3.1f,R=1397,Cf=200.2f`, and both stand on the pending list. `reports/current-source.md` gives the worst errors by arc and slew class beside those of MVTM and Ceff.

### Output capacitance C_o

C_o is an effective value rather than a device capacitance. The bounds hold on sky130 buf_8 rising only for C_o between about 3.2 and 5.4 fF, and the small-signal capacitance of its output is 6.2 fF (design review, row M7). `characterise` therefore fits C_o per arc and edge, after the cell's tables are written, on points simulated for that purpose:

| load | near-end capacitance | resistance | far-end capacitance |
|---|---|---|---|
| 1 | 3 times the solved range's smallest Cn | 0.6 of its largest R | 0.25 of its largest total |
| 2 | 24 times the smallest Cn | 0.3 of the largest R | 0.5 of the largest total |
| 3 | 4 times the smallest Cn | 0.9 of the largest R | 0.08 of the largest total |

Each load is run in ngspice at 50 ps and at 800 ps, six points an arc, in reference sessions of the cell. A near-end capacitance takes at most a quarter of the range's total, and a slew past the table's slew axis takes the axis end, so that a small range or a short axis (as in the session tests) still gives points inside it. For an output whose solved range is 600 fF, 2 kΩ and 0.5 fF, the loads are `pi:Cn=1.5f,R=1200,Cf=150f`, `pi:Cn=12f,R=600,Cf=300f` and `pi:Cn=2f,R=1800,Cf=48f`. A calibration load that a row of `tests/cases/rc_grid.csv` or `tests/cases/rc_heldout.csv` also puts on the cell is an error, so no point of the accuracy gate enters C_o. The sweep refuses a row on a calibration load for the same reason.

C_o minimises the largest error over the six points, as a share of its bound, plus the mean of those shares. The worst share alone is flat wherever one point's error does not depend on C_o, and a search on it can stop at the edge of a steep rise. The search scans 13 values from 0.1 to 100 fF on a log scale, then searches between the neighbours of the best to 1 % of C_o. Note that the objective was chosen among three (the worst share, the root mean square share, and the worst plus the mean) by comparing the C_o that each gave with the gate's points on the tables of `make characterise` at 0059945. No C_o value is fitted on a gate point, but that choice saw them. With the worst share alone, IHP inv_2 landed at 2.83 and 2.93 fF, on the edge of a steep rise, and missed the gate at 20 ps by 3.3 times the bound on both edges, against 1.4 and 1.8 times with the objective that is used.

The second determination is the output's charge per volt over the swing with the inputs in the arc's final state: an ac run at 100 MHz of the output forced by a voltage source (`decks/output_ac.sp`), at 11 biases from 0 to VDD, averaged over the swing. The two must agree within a factor of 2. A test checks the ac capacitance at one bias against the charge of a 10 mV step in a transient run.

The table file keeps C_o, its unit, the calibration's slews and loads, its worst share on them, and the ac value, under each arc's `output_capacitance`.

## The single Ceff method

The single Ceff method reads the table as NLDM does, as one delay and one transition at an effective capacitance. The near end is a ramp through the delay point with the table's transition, extended to the full swing. Ceff is the charge that this ramp delivers into the RC load up to 50 % of the swing, divided by half the swing. The iteration starts at the total capacitance of the load, or at the top of the load axis where the total lies past it, and stops when Ceff changes by less than 0.1 %. It fails with an error after 50 iterations. The far end again comes from the RC solver.

## The ngspice reference

The reference runs the kit's transistor netlist on the same load. Its circuit (`decks/reference.sp`) is the characterisation circuit with the output's load capacitor replaced by the RC line, a capacitor at the near end and a resistor and a capacitor per section. Every element of the line is set by `alter` at each point, like the input PWL and the side inputs, and any other output of the cell is loaded with the total capacitance.

One session is started for each cell, output and load shape (a plain capacitor, or a number of sections). The loads of one shape are looped by `alter` in one block, so the models are loaded once per shape and not once per load.

Each point has its own `tran`. The largest step is a hundredth of the shorter of the input ramp and the near end's estimated edge, which is the table's transition at the capacitance that the driver sees before the line shields it, and never less than a 300th of that edge, the characterisation's own floor. Without the floor a 20 ps ramp into a slow edge set a step a hundred times finer than the edge needs for the whole run. The sweep of the CI cells on the tables of `make characterise` at a409b49 took 18.8 minutes of CPU without the floor and 5.4 with it, and over its 994 points the floor moved no ngspice figure by more than 0.05 % (at most 1.95 ps, on a gate delay of 7.4 ns) or by more than 1.1 % of the point's bound. No figure below 100 ps moved by more than 0.021 ps, inside the 0.3 ps that the error budget allows the time step. The stop comes from the table, at the near end's 0.98 crossing at the total capacitance with a margin, plus several Elmore delays of the far end. A point whose far end is short of 0.98 of the swing at its stop is sent again on its own with a longer tail, at most three tries in all, after which the run fails with an error that names the slew and the load.

The near end is measured at every V threshold and the far end at the output and slew thresholds, both from the input crossing. Both ends must start at their rail, and the crossings of each end must be in order. Reference blocks are cached like every other block, so a second `drive` of the same point starts no ngspice.

## The drive command

You compare the four methods on one arc with

```
numthreshwave drive --kit ihp-sg13g2 --cell nand2_1 --arc A:Y:fall --slew 20p --load pi:Cn=20f,R=500,Cf=480f
```

which prints

```
ihp-sg13g2 sg13g2_nand2_1 A:Y:fall (B=1), slew 20 ps, load pi:Cn=20f,R=500,Cf=480f

figure           MVTM ps  current ps   Ceff ps  ngspice ps   MVTM error           current error        Ceff error           bound
gate delay       1848.29     1847.71   1825.00     1848.84      -0.55 ps   -0.0 %      -1.14 ps   -0.1 %     -23.84 ps   -1.3 %    5 % or 2 ps: MVTM within, current within
near-end slew    2827.97     2828.00   2408.79     2821.65      +6.32 ps   +0.2 %      +6.35 ps   +0.2 %    -412.86 ps  -14.6 %    10 % or 2 ps: MVTM within, current within
wire delay        243.63      243.63    239.98      242.72      +0.91 ps   +0.4 %      +0.91 ps   +0.4 %      -2.74 ps   -1.1 %    5 % or 2 ps: MVTM within, current within

MVTM Cd,p 34.25 to 626.03 fF over 20 steps; Ceff 442.64 fF after 4 iterations
current source C' 34.25 to 512.42 fF over 19 intervals, 0 clamps at the axis bottom and 0 at its top; C_o 2.80 fF (ac 2.68 fF)
limits: the input is a ramp; the output is monotonic; the slew lies inside the table; the load lies inside the output's solved range (slew 5 to 1500 ps; solved range total up to 600.0 fF, R up to 2000 ohm, Cn from 0.5 fF; load axis 0.5 to 1613.2 fF)
```

These figures come from the tables of `make characterise` at commit eead819. On this nearly lumped load the three table methods agree. Where the driver is time-variant they part: sky130 inv_2 A to Y falling at 500 ps on `pi:Cn=2f,R=1022,Cf=200f` gives a gate delay of 246.54 ps by MVTM, 354.32 ps by the table current source and 359.77 ps by ngspice (`reports/drive-bench.md`).

| column | contains |
|---|---|
| `MVTM ps`, `current ps`, `Ceff ps`, `ngspice ps` | the figure by each method |
| `MVTM error`, `current error`, `Ceff error` | the method less ngspice, in ps and in percent of ngspice |
| `bound` | the figure's bound from `spec/accuracy.toml`, and whether MVTM and the current source are each `within` it, a `MISS`, or a `listed miss` of an arc and slew class that the pending list holds for that method |

Below the table come the range of Cd,p over the MVTM steps, the Ceff and its iterations, the range of C' over the current source's intervals with its clamps at either end of the load axis, the arc's C_o with its ac determination, and the limits of the methods. The input is a ramp and the output is taken as monotonic. The slew must lie inside the table's slew axis, and the load inside the output's solved range (see Axes), whose limits the line prints with the load axis of the arc's pin pair.

The load is checked against the solved range as soon as the table file is read, ahead of the slew, the side state and the pending list, and a load outside it is refused before anything is solved. The error quotes the load and the range and names each limit that the load passes (its total capacitance above the largest total, its resistance above the largest resistance, or its near-end capacitance below the smallest near-end capacitance). A slew outside the slew axis is refused before anything is solved too. The characterisation has solved the range's worst shapes on the final table, and on a load inside the range every Cd,p is expected to stay inside the load axis. A load inside the range that stops in the middle of a solve, with the error described under the MVTM solve, is a defect of the characterisation.

`--arc` names the input pin, the output pin and the output edge. Where the arc has several side states, `--when` picks one (`--when B=1`, or `--when A1=0,S=0` for several pins, naming every side input of the state). By default every side state is solved by MVTM at the given slew and load, and the one with the largest gate delay is used, because the slowest state changes with the load (in `tests/test_drive.py`, sky130 xor2_1 A to X falling is slower with B = 0 at the middle of the grid and slower with B = 1 on `pi:Cn=20f,R=500,Cf=480f`). The header line shows the side state that was used.

The table is read from `--tables` (default `build/lib`, with one subfolder per kit) and then from `build/drive/<kit>/`, both inside the build folder (`build/`, or the folder that `NUMTHRESHWAVE_BUILD` names). A cell found in neither is characterised first into `build/drive/<kit>/`. Only its table file is written there, and `--jobs` sets the workers. An arc that `signoff/pending` lists as `numthreshwave:drive:KIT/CELL/ARC@CLASS` (MVTM) or `numthreshwave:current:KIT/CELL/ARC@CLASS` (the table current source) is solved like any other. ARC is written as input, output, output edge and side state (`A-Y-fall_B1`), and CLASS is the slew class nearest to the slew on a log scale (`20p`, `200p`, `500p` or `1.5n`). The listed method's misses in that class are printed as `listed miss`, with a line that quotes the row's reason. An error in the input, the table or a solve prints a line that starts with `numthreshwave drive: error:` and ends the command with status 2. `--pwl FILE` also writes the near-end waveform of one method as a PWL source (see Playback in ngspice).

## The sweep and the accuracy gate

The sweep proves the methods where they are used, on RC loads that are no characterisation or calibration point. Every arc and side state of each cell is driven at each slew and load of the grid files, solved by MVTM, the table current source and single Ceff on the cell's table, and run in ngspice on the kit's netlist. MVTM and the table current source are each judged against the bounds of `spec/accuracy.toml`:

```
numthreshwave sweep --grid tests/cases/rc_grid.csv,tests/cases/rc_heldout.csv --kits sky130A,ihp-sg13g2 --cells inv_2,nand2_1,xor2_1,buf_8
```

| file | holds |
|---|---|
| `tests/cases/rc_grid.csv` | the specification's grid, `pi:Cn=..,R=..,Cf=200f` with Cn 2, 100, 200 and 400 fF and R 20, 342 and 1022 ohm, at a 20 ps ramp, on every arc |
| `tests/cases/rc_heldout.csv` | for each cell of both kits, at 20 ps, 200 ps, 500 ps and 1.5 ns: `pi:Cn=0.6f,R=20,Cf=0.3f`, `pi:Cn=2f,R=1022,Cf=200f`, `pi:Cn=20f,R=500,Cf=480f`, and one pi and one ladder load drawn inside the cell's solved range with seed 20261220, plus `pi:Cn=3.1f,R=1397,Cf=200.2f` at 20 ps on sg13g2_inv_2 and `pi:Cn=1f,R=1446,Cf=272.6f`, a load drawn at a review, at 20 ps on sky130_fd_sc_hd__inv_2 |

Each file is written by the Python script of the same name beside it, and a test checks that the committed file is what its script writes. A row is `kit,cell,arc,slew,load,origin`, where `*` stands for any kit, cell or arc and a slew takes the units of `--slew`. A missing file, a wrong header, a row that cannot be read, a kit that does not exist, a cell or arc that the tables do not hold, a grid without rows and an arc that no row reaches are errors, and so is a load outside the cell's solved range or a load that C_o of the arc was calibrated on. Nothing is skipped.

`--tables` (default `build/lib`) gives the table files, and without `--cells` every table file of each kit is swept. The cells are spread over `--jobs` workers, and each cell runs its reference points in its own sessions, one per output and load shape, with every point cached, so a second sweep of the same tables starts no ngspice. The command writes into `--out` (default `build/sweep`):

| output | contains |
|---|---|
| `<kit>/results.csv` | one row per point: kit, cell, arc, side state, origin, slew class, slew, load, the three figures by MVTM, the table current source, Ceff and ngspice in ps, the errors of the two near-end slew crossings by MVTM and by the current source, the largest Cd,p, the clamps of C', C_o and its ac determination, Ceff, and `ok` or the error of a method that failed |
| `<kit>/<cell>_<figure>.png` | histograms of the MVTM, current source and Ceff errors in percent of ngspice for each figure, with the bound dashed |
| `summary.md` | each gate's verdict, the worst point of each figure class by every method, the worst error per slew class of both gated methods, the crossing errors behind the worst near-end slew, C_o of every arc beside its ac determination, the listed misses, and a pending row for every arc and slew class that misses |

`--report FILE` also writes the accuracy report, the worst and median errors per kit, cell, slew class and figure, with the source paper's results on its grid (slide 12) beside the same loads.

The gates are judged on the results as written and read back, one for MVTM and one for the table current source. A point misses when a figure is off ngspice by more than its bound (5 % or 2 ps for gate and wire delay, 10 % or 2 ps for the near-end slew, whichever is larger). Misses are grouped by method, arc and slew class. A group that `signoff/pending` holds as `numthreshwave:drive:KIT/CELL/ARC@CLASS` (MVTM) or `numthreshwave:current:KIT/CELL/ARC@CLASS` (the current source) is printed as a listed miss, and every other group fails its gate with its worst point. The current source's gate also fails an arc whose C_o and ac determination differ by more than a factor of 2, unless the list holds it as `numthreshwave:current-co:KIT/CELL/ARC`. A point that a method could not solve fails. A listed row of a swept cell under which nothing misses fails too, so that a mended arc leaves the list, and so does a row that names an arc the cell does not have. A row of a cell that the run did not sweep is printed as not judged. The command ends with status 1 when either gate fails and with status 2 on an error.

The near-end slew is the difference of two crossings, so the errors of both add, and it has one class bound of 10 % or 2 ps. `summary.md` gives the MVTM error of each crossing at the worst near-end slew point as the measured reason.

The two histograms `doc/accuracy-sky130A.png` and `doc/accuracy-ihp-sg13g2.png` show the errors of MVTM and of the table current source on every cell of each kit by slew class, from `make sweep-all` at 0beca4e. `doc/accuracy_plots.py` writes them from the results of `make sweep-all`.

`make sweep` runs the gate on the CI cells with both files, as a step of `make check`. `make sweep-all` sweeps every cell that `make characterise` left in `build/lib/` into `build/sweep-all/` and writes `build/report/accuracy.md`. The committed `reports/accuracy.md` is such a report, and it names the characterisation run whose tables it read.

## Playback in ngspice

The T(V, C) tables and the table current source built from them are read by no outside tool, so `playback` plays the current source back in ngspice. A near-end waveform played back through an ideal PWL source would not see Cn and would only repeat the RC solver's own test (design review, row P5). The playback therefore writes the source itself into a stand-alone deck that ngspice runs with `ngspice -b`:

```
numthreshwave playback --kit sky130A,ihp-sg13g2 --cell nand2_1 --arc A:Y:rise,A:Y:fall --slew 20p --load pi:Cn=20f,R=500,Cf=480f
```

These are the defaults of `--cell`, `--arc`, `--slew` and `--load`, and `make playback` runs exactly this in `make check`. For each kit and arc the command:

1. Solves the point with `drive`: MVTM, the table current source, Ceff and the transistor-level reference, from the tables in `--tables` (default `build/lib`, a missing cell is characterised first).
2. Tabulates the current source's I(t, V) for the arc at the slew as an XSPICE `table2D` file, with the time from the playback's start in ns on one axis and the near-end voltage on the other.
3. Writes a deck in which a `table2D` current source, driven by a clock ramp and the near-end voltage, feeds the near end, with C_o beside it and the whole load, Cn included. ngspice integrates that model with its own step control.
4. Measures the near-end and far-end crossings at the output threshold and at both slew thresholds, and compares each with the solve. The bound is `rc_solver.crossing` of `spec/accuracy.toml`, 1 % of the crossing time from the input crossing or 0.5 ps, whichever is larger.
5. Runs the same point again on a time axis four times finer, and reports the difference as the tabulation grid's share.

### The tabulated source

The solve reads interval k's current on the curve through each end of the interval (see The table current source), and that current jumps at every threshold. A time integrator would stall there on a shielded near end, as finer steps of the solve do (design review, row M6). The tabulated source therefore holds each interval's current at the interval's middle voltage, read on the table curve that passes through (t, V_mid) with T linear in V between the interval's thresholds, and it is linear in V between neighbouring middles. The line of the middles goes on to the first and the last threshold, falls to zero at the far rail, and goes on past it, and below the first threshold the source holds its value there. Past either end of the load axis the curve's load is clamped, as in the solve.

The time axis holds every time at which a middle's curve reaches an axis load, because the current is smooth between those times, and cuts every gap into four pieces. The clock ramps on to the end of the run, so a run that outlives the table reads off it, and `table2D` then prints that the value "exceeds table limits", which fails the playback. The voltage axis goes a tenth of the swing past both rails.

The table holds no crossing below the first threshold, and the solve takes MVTM's first step to get there. The playback starts where the source starts: deck time 0 is the first threshold's crossing, and `.ic` with `uic` sets the near end and every node of the load to the RC state that the first step leaves. The deck's largest step is a 4000th of the run, and `reltol` is 1e-5.

### Outputs

Each point writes into `--out` (default `build/playback`) a folder `<kit>/<cell>/<arc>@<slew class>/` with `grid/` and `grid_x4/` (each with `deck.sp`, `source.tab` and the log `deck.out`) and `steps.png`, which plots the playback and the transistor-level run less the solve at every near-end threshold. `results.csv` holds one row per point with the six crossings by the solve, the playback, its error, the grid's share and the transistor-level run, and `summary.md` holds what the command printed for each point and the verdict. `--report FILE` also writes the summary to FILE. For each point the command prints:

```
ihp-sg13g2 sg13g2_nand2_1 A-Y-fall_B1, slew 20 ps, load pi:Cn=20f,R=500,Cf=480f

crossing               solve ps  playback ps         playback error  grid share ps  transistor ps
near end, slew low       577.94       588.48       +10.53 ps  +1.82 %         +0.001         588.41
near end, output        1847.71      1849.25        +1.54 ps  +0.08 %         +0.001        1848.84
near end, slew high     3405.94      3416.99       +11.05 ps  +0.32 %         +0.001        3410.06
far end, slew low        829.78       829.58        -0.19 ps  -0.02 %         +0.001         829.51
far end, output         2091.34      2091.97        +0.63 ps  +0.03 %         +0.001        2091.56
far end, slew high      3668.34      3672.00        +3.65 ps  +0.10 %         +0.001        3665.44

near end at each threshold, playback less solve in ps: 0.1 +28.35, 0.15 -16.40, 0.2 +10.53, 0.25 -5.79, 0.3 +4.19, ...
```

A point whose six crossings all lie within the bound passes. A miss fails the command unless `signoff/pending` holds the point as `numthreshwave:playback:KIT/CELL/ARC@CLASS`, and a listed row under which nothing misses fails too, so that a mended point leaves the list. A missing `table2D` code model, an ngspice error line, a failed measurement or a read off the table fails the point with an error that names the folder where the deck, the table and the log are kept. The command ends with status 1 when a point fails the bound and with status 2 on an error.

### What the playback finds

`reports/playback.md` is the summary of `make playback` at 669b547, which read the tables of `make characterise` at 1212ae5, and the plot below is that run's `steps.png` of ihp-sg13g2 falling. On sky130A both edges and on ihp-sg13g2 the rising edge agree with the solve within the bound at all six crossings, and the far end, which the gate and wire delays read, within 0.13 %. The grid's share is at most 0.002 ps, and a run with a four times smaller largest step and `reltol` 1e-6 moved no crossing by more than 0.007 ps, so nearly all of each difference is the solve's own.

On ihp-sg13g2 falling the near end's slew-low crossing is 10.53 ps (1.82 %) later in the playback than in the solve, and this point stands on the pending list. The transistor-level run gives 588.41 ps there, 0.07 ps from the playback and 10.47 ps from the solve. The difference alternates in sign over the first thresholds (+28.35, −16.40, +10.53, −5.79 ps at 0.10 to 0.25 of the swing) and dies out by the middle of the swing. The RC state that MVTM's first step leaves at the first threshold does not match the current that the source gives there. In ngspice the near end leaves the straight line at once to settle the mismatch, while the solve, whose near end moves linearly inside each interval, carries it from step to step. On sky130A rising the same alternation gives −9.44 ps (−0.79 %) at the slew-low crossing, inside the bound. The resistor driver's table shows the same behaviour on this load: the playback lies within 0.03 ps of the closed form at the slew-low crossing where the solve is 2.7 ps early. Taken as the figures that the accuracy gate judges, the solve and the playback differ by at most 0.10 % in gate delay, 0.53 % in near-end slew and 1.23 ps (0.50 %) in wire delay at the four points.

![Playback and transistor level less the solve at every near-end threshold, ihp-sg13g2 nand2_1 A to Y falling](playback-ihp-sg13g2.png)

### Waveforms for your own deck

`drive --pwl FILE` also writes the near-end waveform of one method as an ngspice PWL voltage source, `Vnear near 0 pwl(...)`, for your own deck:

```
numthreshwave drive --kit sky130A --cell nand2_1 --arc A:Y:fall --slew 20p --load pi:Cn=20f,R=500,Cf=480f --pwl near.pwl --pwl-method current
```

`--pwl-method` is `mvtm` (the default), `current`, `ceff` or `ngspice`. The `ngspice` waveform runs through the transistor-level run's crossings at every threshold, with the rails reached by continuing the first and the last segment, as the methods' own waveforms go on at the slope of their last segment. Times count from the input's threshold crossing, shifted so that none is negative, and the file's head gives the shift. Through the load in ngspice, the MVTM waveform's far-end crossings agree with the RC solver's within `rc_solver.crossing` (`tests/test_playback.py`). Such a source does not see Cn, so it repeats the waveform and does not test the driver model.

### Tests

`tests/test_playback.py` plays the ideal resistor driver's table back against its closed-form near-end and far-end crossings on both edges, on the specification's load, a pi load with Cn of 2 fF and a ladder. It checks the source's current by hand at a slew and a time off the grid in the last threshold interval, refuses a source whose times or voltages do not rise or whose currents are not numbers, and fails a missing `table2D` code model, an ngspice error line, a failed measurement and a run past the table's end, each with the deck kept. The fault `tests/faults/current_previous_interval.patch` makes the solve's step read both currents from the previous interval. The test applies it to a copy of the package and the playback must then miss on value, on `pi:Cn=100f,R=342,Cf=200f`, where the package as built agrees at all six crossings. With the fault the six crossings differ from the solve by 3.85 % to 12.95 %.

## Coupled lines at transistor level

The reference for crosstalk is one ngspice run with both cells at transistor level on the same coupled lines (`src/numthreshwave/crosstalk.py`). The victim cell drives the victim line and the aggressor cell the aggressor line, each input from a source of its own. A circuit holds one victim cell, one aggressor cell and one number of sections, every element at a placeholder value, and each point sets the sources and every line element by `alter`, so the points of one victim cell and line shape share a session and load the models once. Each point is cached like every other session block. The aggressor either switches on its arc, with its own slew and the start of its input ramp, or is held in its arc's initial state, and so is a quiet victim.

A switching victim gives its input crossing, its near end's voltage at that crossing, and at both ends the first and the last crossing of the library's output and slew thresholds. A coupled waveform can cross a threshold more than once, and every figure takes the last crossing. For each threshold the run also gives how close the waveform comes back to it: the least distance past the threshold once the waveform has gone the glitch bound's floor past it (0.5 % of VDD), negative where it crosses back. A crossing whose closeness is below the floor is ill-conditioned and is to be judged on the dip's voltage. A quiet victim gives the highest and lowest voltage at both ends with their times, and its glitch is the larger excursion from its rail, signed. A failed measurement stops the run with its deck kept.

`tests/test_crosstalk_reference.py` runs these measurements on waveforms given by hand: a dip to 2 mV above and below the output threshold after the first crossing (the last crossing stays at 75 ps or moves to 150.22 ps, and the closeness is +2 and −2 mV), and a glitch above VDD and one below ground. It also runs inv_2 victim falling against inv_2 aggressor rising on `coupled:N=8,R=800,C=100f,Cn=2f,Cf=20f,Cc=100f` at 20 ps, aligned on the near-end crossings of the uncoupled current-source solves with the coupling grounded. The aggressor starts 473.2 ps earlier on sky130A and 67.1 ps on ihp-sg13g2, and at the victim's input crossing its near end lies 183.2 mV and 72.3 mV beyond VDD (design review row X1). The coupled solve, the command and the gate that judge the methods against this reference are not built yet, and stand on the pending list.

## OpenSTA as a peer

The `sta-peer` command times the arcs of the written Liberty in OpenSTA on RC nets given as SPEF, under four of its delay calculators, and sets its figures beside those of MVTM, the table current source, single Ceff and ngspice at the same points. It shows what a static timing tool makes of the project's NLDM tables on an RC load, and where its calculators part from the driver models and from ngspice. Nothing is gated.

### The net files

Each load is a SPEF file of its own. The committed nets are the 21 files `tests/cases/net_*.spef`, written by `tests/cases/nets.py` from the grid files:

| files | loads |
|---|---|
| `net_grid_01.spef` to `net_grid_12.spef` | the 12 loads of `tests/cases/rc_grid.csv`, at 20 ps |
| `net_heldout_01.spef` to `net_heldout_09.spef` | nine pi and ladder loads of `tests/cases/rc_heldout.csv`, each at the slew of its row there (20 ps, 200 ps or 500 ps), chosen inside the solved range of every CI cell of both kits and clear of the calibration loads of C_o |

`tests/test_spef.py` checks that the committed files are what the generator writes, so you change the generator and run `python3 tests/cases/nets.py`, never the files.

A net file drives its load from pin Y of instance `u1` to the output port `y`, and holds the input nets `a` and `b` as well. Its comment lines `// load`, `// slew` and `// origin` give the load string, the input slew and where the load came from. The output net has the nodes that the RC solver takes. Cn sits at the driver pin and Cf at the port, and a ladder has R/N and C/N per section, with half a section's capacitance at either end. When a net file is read, its output net must be the load of its `// load` line to within a share of 1e-5 in every capacitance and resistance. You can time loads of your own by writing net files in the same form (`spef.net_file` writes one). Two files with the same load and slew are refused, because they would be one point.

A net without resistance is written as one resistor of 1 mΩ. This applies to the input nets and to a lumped load, because the `dmp_ceff_two_pole` calculator of OpenSTA 3.1.0 stops on an assertion at a net whose only resistor is 0 Ω.

### The design

For each kit the command lays out one design, `peer`, with a driver instance (`d0`, `d1` and so on) for every cell, pin pair, side state and net. Every input and output of a driver is a port of its own, named after the instance and pin (`d0_A`, `d0_Y`), so no driver loads another and every input takes its own transition. The design's SPEF holds every net of the netlist. The output net of each driver is the output net of its net file with the nodes renamed (`u1:Y` to `d0:Y` and `y` to `d0_Y`), and each input net is a 1 mΩ link from its port to the pin. The netlist `peer.v` and the SPEF `peer.spef` are written into the folder of each calculator. OpenSTA reads the `<cell>.lib` that lies beside each table file in the tables folder.

Each kit and calculator runs in a fresh OpenSTA process (`sta -no_init -no_splash -exit`) on `src/numthreshwave/tcl/sta_peer.tcl`, sourced after a settings file that the command writes. The script takes these steps in order:

1. It sets the delay calculator.
2. It reads every Liberty file, the netlist and the SPEF.
3. It sets `set_load 0` on every output port, the net's slew by `set_input_transition` on every input port, and each side input of the driver's state by `set_case_analysis`.
4. It reports the annotation with `report_parasitic_annotation -report_unannotated`.
5. For every input pin of every driver, it lists the timing edges into the driver's output with their sense, whether a constant or a default condition disables them, and their condition, and then runs `report_dcalc -digits 6` on that pin pair.
6. For every output edge of every arc, it runs `report_checks -unconstrained -fields {slew cap} -digits 6` from the driver's input port to its output port.

`set_delay_calculator` comes before `read_spef`, and every calculator gets a process of its own, because a calculator set after another in one process has given a wire delay of 0 with no warning. The edge listing is needed because `report_dcalc` prints no `when`, so the groups of a pin pair can be told apart only by their order. Held inputs get the same transition as the switching input, so that every group into the output pin is timed at the net's slew. Each section of the output starts with a `peer section` line, at which the parser splits it.

### The figures

| figure | column | taken from |
|---|---|---|
| gate delay | `<calculator>_gate_delay_ps` | the delay of the driver pin (`d0/Y`) in `report_checks` |
| slew at the driver pin | `<calculator>_near_end_slew_ps` | the slew of the driver pin in `report_checks` |
| wire delay | `<calculator>_wire_delay_ps` | the delay of the output port in `report_checks` |
| slew at the port | `<calculator>_far_end_slew_ps` | the slew of the output port in `report_checks` |
| table slew | `<calculator>_table_slew_ps` | `Slew =` of the arc in `report_dcalc`, the table's transition at Ceff |
| own slew | `<calculator>_own_slew_ps` | `Driver waveform slew` of the arc in `report_dcalc`, or its `Slew =` where there is none |
| Ceff | `<calculator>_ceff_ff` | `Ceff` of the `Pi model` line in `report_dcalc`, empty where there is none (as under `arnoldi`) |

The arc in `report_dcalc` is read from the one timing group of the pin pair that the side state leaves enabled. Its `Delay` must equal the gate delay of the path, except under `arnoldi`, which prints there the table value at the total capacitance and not the delay that it times with. The gate delay, the slew at the driver pin and the wire delay are compared with ngspice like the figures of the other methods. For MVTM, the current source, Ceff and ngspice the near-end slew is the time between the waveform's two slew-threshold crossings, and for OpenSTA it is the transition of its own ramp at the pin.

### The calculators

Four calculators are run: `dmp_ceff_elmore`, `dmp_ceff_two_pole`, `arnoldi` and `lumped_cap`. `lumped_cap` gives no wire delay. On a lumped load its gate delay and table slew are the bilinear values of the written tables, and `tests/test_stapeer.py` uses this as a second determination of the whole chain. There nand2_1 of each kit, at 33 ps into 37 fF (between grid points on both axes), must give in OpenSTA the delay and transition that `nldm.py` interpolates from the committed Liberty, on both output edges.

Two calculators are left out (`LEFT_OUT` in `stapeer.py`), for reasons measured on sky130 nand2_1 and xor2_1 with the written Liberty:

| calculator | reason |
|---|---|
| `prima` | It gave exactly the gate delay, slew and wire delay of `dmp_ceff_elmore` on the NLDM tables written here. |
| `ccs_ceff` | It needs CCS tables, which the project does not write. On NLDM tables it gave the gate delay and wire delay of `dmp_ceff_elmore`, and a slew at the driver pin within 0.06 ps of it. |

### The slew at the driver pin

OpenSTA puts on a driver pin the largest slew over every timing group into the output pin, whatever `set_case_analysis` holds, and the groups of a held side input count too. The slew at the pin is therefore not always that of the arc's own group. Under `lumped_cap`, sky130 nand2_1 A to Y rising with B = 1 at 33 ps into 37 fF gets 404.021 ps on the pin from B's table, against 396.817 ps from A's own. Under `dmp_ceff_elmore`, sky130 xor2_1 A to X falling with B = 0 at 20 ps on `pi:Cn=20f,R=500,Cf=480f` gets 2210.3 ps from its own `when !B` group, and OpenSTA puts 3690.8 ps from the `when B` group on the pin. A following stage then sees a slew that the library gives for another state.

Both slews are written. Where the slew at the pin lies more than 1e-4 of it above the own slew under `dmp_ceff_elmore`, the `slew_group` column names the group that it came from by its input pin, `(held)` for a side input, and its condition (`A when B`, `B (held) no when`). Otherwise the column reads `own`. The summary lists these points under "Slews from another group".

### The read-back

Before anything is timed, every net file is read back in OpenSTA on its own by `src/numthreshwave/tcl/readback.tcl`, with the kit's written nand2_1 from the tables folder as the driver `u1` (its pins are A, B and Y in both kits). The read-back must give no warning and no unannotated or partly annotated driver, so a net file with a wrong pin name or a missing input net stops the command before any run. Each run checks the SPEF of its whole design in the same way, in its annotation section.

### Running it

`make sta-peer` times the CI cells of both kits on every committed net file, as the step of `make check` after `make sweep`. `make sta-peer-all` times every cell that `make characterise` left in `build/lib/` into `build/sta-peer-all/` and writes the short report `build/report/sta-peer.md`. The committed `reports/sta-peer.md` is such a report, and it gives the measured errors of every calculator and method. You run the command yourself with

```
numthreshwave sta-peer --net tests/cases/net_*.spef --kits sky130A,ihp-sg13g2 --cells inv_2,nand2_1,xor2_1,buf_8 --sweep-grid tests/cases/rc_grid.csv,tests/cases/rc_heldout.csv
```

`--net` takes the net files, given one after another or comma-separated. `--kits` defaults to both kits, and without `--cells` every table file of each kit in `--tables` (default `build/lib`) is timed. `--out` names the output folder (default `build/sta-peer`), `--jobs` sets the ngspice workers, and `--report FILE` also writes the short report.

MVTM, the current source, Ceff and ngspice run through the sweep's own code, one cell per worker with its reference sessions, while OpenSTA runs. A load outside a cell's solved range or on a calibration load of C_o is refused as in the sweep. `--sweep-grid` takes the sweep's grid files. A point that they also hold is sent to ngspice in the sweep's own block, so it comes from the cache where `make sweep` has run on the same tables, and the other points go in a block of their own. Both make targets pass the sweep's grid files.

The command prints, for each kit, the read-back, the number of drivers and points, and each OpenSTA process with its time, and then the points and ngspice blocks of each cell. For every point it prints a line that names it and three lines, one per figure, with each source's value and its error against ngspice in ps.

### Outputs

The command writes into `--out`:

| output | contains |
|---|---|
| `results.csv` | one row per point, with the columns below |
| `summary.md` | the run (command, commit, time, OpenSTA processes, ngspice blocks and the characterisation run of the tables), the worst and median error by kit, figure and source, the slews taken from another group, and every point |
| `<kit>/<calculator>/` | the run's `peer.v`, `peer.spef`, `sta.settings.tcl` and `sta.tcl`, and OpenSTA's output `sta.out` |
| `<kit>/readback/` | `net.v`, and for each net file its settings, script and OpenSTA output |

The short report of `--report` is the summary without the list of every point, with the slews from another group counted by arc.

| column of `results.csv` | contains |
|---|---|
| `kit`, `cell`, `arc`, `when` | the arc and its side state, named as in the sweep |
| `net`, `origin` | the net file's name and its `// origin` line |
| `slew_ps`, `load`, `total_ff` | the input slew, the load string and its total capacitance |
| `status` | `ok`, because a point that fails stops the command |
| `<method>_<figure>_ps` | the gate delay, near-end slew and wire delay by `mvtm`, `current`, `ceff` and `ngspice` |
| `<calculator>_<figure>_ps` | for each of the four calculators, the gate delay, slew at the driver pin (`near_end_slew`), wire delay, table slew, own slew and slew at the port (`far_end_slew`) |
| `<calculator>_ceff_ff` | OpenSTA's Ceff, empty where it prints none |
| `slew_group` | `own`, or the group whose slew OpenSTA put on the driver pin under `dmp_ceff_elmore` |

### What fails

The command ends with status 0 whatever the errors against ngspice. It stops with status 2 and an error that names the net file, the cell and the arc, where they apply, on any of these:

- a net file that cannot be read, whose output net is not the load of its `// load` line, or that has the load and slew of another,
- a missing table file or Liberty file, or no nand2_1 Liberty for the read-back,
- a read-back with a warning or with an unannotated or partly annotated driver,
- OpenSTA missing from PATH, ending with a nonzero status or before the end of its script, or printing a warning, an error or an assertion,
- a missing section, a line of `report_dcalc`, `report_checks` or `report_parasitic_annotation` that the parser does not know, or an unannotated driver in a run,
- a pin pair whose side state leaves other than exactly one timing group enabled, a path whose input edge differs from the arc's, or a `report_dcalc` delay that differs from the path's gate delay (except under `arnoldi`),
- a load outside a cell's solved range or on a calibration load of C_o, or a point that a method cannot solve.

## The library file

A timing engineer reads one Liberty file per library and corner, so `numthreshwave library` joins the cell files of a kit into one. `make characterise` writes it into `build/lib/<kit>/` beside the cell files, and the `mapping` step of `make check` writes it into `build/library/<kit>/` from the rebuilt CI cells and the committed cells together. You run it yourself with

```
numthreshwave library --kit sky130A --out build/library/sky130A --from build/lib/sky130A --from liberty/sky130A
```

Without `--from` the command joins the cell files of `--out` itself. With several `--from` folders a cell found in more than one comes from the first, so the rebuilt cells go first. The file is named as the kit's own file of the corner (`sky130_fd_sc_hd__tt_025C_1v80.lib`, `sg13g2_stdcell_typ_1p20V_25C.lib`), and a file of that name in a folder is never read as a cell file. Its library is named `numthreshwave_` and the file's stem, so it does not clash with the kit's own library when a tool reads both.

| part | written as |
|---|---|
| header | the header that every cell file shares, once |
| templates | each cell file's templates in cell order, renamed for their cell, such as `sky130_fd_sc_hd__xor2_1_delay_A_X` |
| cells | every cell group in name order, its tables pointing at the renamed templates |

The renaming is needed because each cell file names its templates after its pins with axes of its own. sky130 and2_4, buf_8 and xor2_1 each define `delay_A_X` with a load axis of its own, of 13 points in and2_4 and 14 in the others. OpenSTA and Yosys's `read_liberty` read a file that joins them unrenamed with no warning, but ABC stops on it with an assertion in `Scl_LibertyScanTable`. So the check of the file is the mapping run below, not only a read. After writing it, the command reads the file in OpenSTA, which must give no warning and list exactly the cells written (its run folder is `opensta-read/` beside the file).

The command stops with an error on a header that differs between cell files, a cell file that holds other than one cell or a cell not named for the file, a table that names a template its file does not define, a template defined twice in one file, a cell of another kit, unbalanced braces, or a folder with no cell files. A kit such as `nokit` stops it with an error that lists the known kits.

## Mapping a design with Yosys

A library is usable only when synthesis maps designs onto it. `numthreshwave map` maps each Verilog design onto each kit's library file, proves the mapped netlist equal to the design and times it in OpenSTA. `make mapping` runs it on the two designs in `tests/cases/`, a 4-bit ripple-carry adder (`adder4.v`) and an 8-bit parity tree (`parity8.v`):

```
numthreshwave map --kits sky130A,ihp-sg13g2 --library build/library --design tests/cases/adder4.v tests/cases/parity8.v
```

Each design file holds one module, which is the top. For each kit and design the command runs three steps in `build/mapping/<kit>/<design>/`:

| step | run | must give |
|---|---|---|
| map | Yosys `synth`, then `abc -liberty` on the library file (`map.ys`) | no warning or error, and only written cells in `mapped.v` and `mapped.json`, with no generic `$_` gate left |
| prove | Yosys reads the cells' Liberty functions (`read_liberty` without `-lib`), flattens the mapped module and proves it equal to the design with `equiv_make`, `equiv_simple` and `equiv_status -assert` (`prove.ys`) | every `$equiv` cell proven, and at least one |
| time | OpenSTA reads the library file and `mapped.v`, links it, drives every input at 20 ps and reports the longest path with `report_checks -unconstrained -fields {input_pins slew cap} -digits 6` (`sta.tcl`) | no warning, and one path |

The flattening is needed because the proof does not look inside the cell modules. Without it, the adder's proof stops with five unproven `$equiv` cells.

The command prints, per kit and design, the cells that Yosys chose with the area, the number of `$equiv` cells proven, and the longest path with its arrival and the cells along it, and writes the same into `build/mapping/summary.md` (`--report FILE` also writes it elsewhere). The output ports carry no load. A warning or error from Yosys, ABC or OpenSTA (ABC's note that a network is combinational aside), a cell that is not in the library, an unproven or empty proof, or a missing library file stops it with status 2 and names the run's output file. Yosys runs with `TMPDIR=/tmp`, because its ABC hangs with a long temporary folder where `TERM` is unset, as in CI.

## Whole timed paths

A library is worth what a path timed with it is worth, so `numthreshwave paths` times whole chains of written cells on RC nets in OpenSTA and checks the arrival at the end against one ngspice run of the same path at transistor level. Short paths on lumped nets, whose nets drive real input pins of other cells, are timed the same way. MVTM and the table current source time the same paths stage by stage beside it.

### The path files

A path file in `tests/cases/paths/` is a TOML file that names the kit and lists the stages in order. Each stage drives the next stage's arc input through its net, and the last stage drives the output port `out`. The path input is the port `in`.

| key | meaning |
|---|---|
| `kit` | `sky130A` or `ihp-sg13g2` |
| `gated` | `true` for a path of the gate, `false` for a path that is only reported |
| `reason` | why a path is not gated, three words or more |
| `slews` | the input slews as SPICE numbers (`["5p", "20p"]`), each from 5 ps to 1.5 ns, none twice (default 20 ps and 500 ps) |
| `[[stage]]` `cell` | the cell, full or short (`nand2_1`) |
| `[[stage]]` `arc` | input and output pin (`A:Y`) |
| `[[stage]]` `when` | the side state as `drive --when` takes it (`B=1`), for a cell with other inputs |
| `[[stage]]` `net` | the stage's RC net as a load string, a pi load or a ladder with resistance, left out on a lumped net |
| `[[stage]]` `loads` | input pins of other cells on a lumped net, as a list of inline tables |

Either every stage of a path has a net or none has. A path on RC nets needs five stages or more. A path without nets runs on lumped nets with no wire, so each net's load is the pins on it, and it needs one stage or more. The committed RC paths take their nets from the loads of the RC grid and the held-out loads, each inside the driver's `max_capacitance` with the receiver's pin.

A load is an inline table of these keys, for example `{cell = "mux2_1", pin = "S", count = 16, when = "A0=0,A1=1"}`:

| key | meaning |
|---|---|
| `cell` | the cell, full or short |
| `pin` | the input pin on the stage's net |
| `count` | the number of copies, 1 or more (default 1) |
| `when` | the value of every other input of the cell, none missing and none extra |

Loads are refused on an RC net. Each copy is an instance of the cell beside the next stage's input pin, so a one-stage path times a cell driving exactly those pins. These paths hold the written pin capacitance to the gate where pins are the whole load, from one pin behind a fast edge to 16 behind a slow one (see Pin capacitance, leakage and internal energy).

| path | stages | gated |
|---|---|---|
| `sky130A_ci` | inv_2, nand2_1 A, xor2_1 A, buf_8, inv_2, nand2_1 B | yes |
| `sky130A_mixed` | and2_4 A, mux2_1 S, inv_2, mux2_1 A1, xor2_1 B, buf_8 | yes |
| `sky130A_merge` | as `sky130A_ci`, with xor2_1 in its other side state | no |
| `sg13g2_ci` | inv_2, nand2_1 A, xor2_1 A, buf_8, inv_2, nand2_1 B | yes |
| `sg13g2_mixed` | and2_1 A, mux2_1 S, inv_2, mux2_1 A1, xor2_1 B, buf_8 | yes |
| `sg13g2_merge` | as `sg13g2_ci`, with xor2_1 in its other side state | no |

The paths on lumped nets have one or two stages, and their names begin with the kit (`sky130A_` or `sg13g2_`).

| path | stages and loads | slews ps | gated |
|---|---|---|---|
| `fanout_inv1` | inv_2 into one inv_2 A | 5, 20, 300, 1500 | ihp-sg13g2; sky130A fails and is reported |
| `fanout_inv4` | inv_2 into four inv_2 A | 5, 20, 300, 1500 | yes |
| `fanout_nand2` | nand2_1 A (B=1) into two inv_2 A | 5, 20, 300, 1500 | yes |
| `fanout_xor2` | xor2_1 B (A=1) into one inv_2 A | 5, 20, 300, 1500 | yes |
| `fanout_chain` | inv_2, then nand2_1 A (B=1) into two inv_2 A | 20, 1500 | yes |
| `fanout_mixed` | inv_2 into nand2_1 A (B=1), xor2_1 B (A=1) and mux2_1 S (A0=0, A1=1) | 5, 20, 300, 1500 | ihp-sg13g2; sky130A fails and is reported |
| `fanout_xor2_inv4` | xor2_1 B (A=0) into four inv_2 A | 5, 20, 300, 1500 | yes |
| `fanout_nand2_inv8` | nand2_1 A (B=1) into eight inv_2 A | 20, 1500 | ihp-sg13g2; sky130A fails and is reported |
| `fanout_nand2_inv16` | nand2_1 A (B=1) into 16 inv_2 A | 20, 1500 | ihp-sg13g2; sky130A fails and is reported |
| `fanout_nand2_xor16` | nand2_1 A (B=1) into 16 xor2_1 B (A=0) | 5, 1500 | ihp-sg13g2; sky130A fails and is reported |
| `fanout_inv_xor8` | inv_2 into eight xor2_1 B (A=0) | 5 | yes |
| `sg13g2_fanout_buf8` | inv_2 into two buf_8 A, the stand-in for signoff's refused item of sg13g2_buf_8 A | 5, 20, 300, 1500 | yes |
| `sg13g2_fanout_mux16` | nand2_1 A (B=1) into 16 mux2_1 S (A0=0, A1=1), the case of row G2 of the design review | 20, 300 | yes |
| `sky130A_fanout_inv16` | inv_2 into 16 inv_2 A | 20 | no, fails |

The first eleven exist for both kits. The sky130A paths that are not gated fail the bound, because no single NLDM pin capacitance holds one pin behind a fast edge and 16 pins behind a slow one. Each says so in its `reason`, and Pin capacitance, leakage and internal energy gives their figures. A one-stage path on lumped nets may hold any side state, since its slew reaches only the output port, so `sky130A_fanout_xor2_inv4` holds xor2_1 B with A = 0, the state with the smaller transition.

The gated paths of a kit use every written cell of that kit. `tests/cases/paths/generate.py` writes the Verilog netlist (`<path>.v`, module `path_<path>`) beside each path file, and the SPEF (`<path>.spef`) beside each path on RC nets, taking the pins from the committed Liberty. The instances are `u1` to `uN`, the stage nets `n1` onwards, and every side input is a port of its own (`u2_B`). The copies of a stage's loads are `u2_l1` onwards in the order of the file, each held input is a port of its own (`u2_l1_B`), and each load output drives a wire of its own that goes nowhere (`u2_l1_Y`). A path on lumped nets has no SPEF. The SPEF holds every net, the input port's and the side inputs' included, each input net as a 1 mΩ link. A stage net runs from the driver pin through the load's nodes to the receiver's pin, so its far end carries Cf, and OpenSTA adds the receiver's pin capacitance from the library. `tests/test_paths.py` checks that the committed files are what the generator writes, so you change a path file and run `python3 tests/cases/paths/generate.py`, never the netlist or the SPEF.

OpenSTA puts on a pin the largest slew over every timing group of the pin pair, whatever `set_case_analysis` holds (row P2 of the design review). A gated stage whose pin pair has several side states must therefore hold the state whose transition is the largest of the pair's conditional groups, at the stage's load with the receiver's pin and averaged over the slew axis and both output edges. The command refuses a gated path whose stage holds another state, except for the last stage of a path on lumped nets, whose slew reaches no wire and no further stage. The two `merge` paths put their xor2_1 stage in the other state on purpose and measure what the merging costs.

### The runs

For each path the command runs these, for both edges of the path input and each of the path's input slews:

| source | run |
|---|---|
| ngspice | One session per path on the kit's transistor netlists, with the models and corner of the characterisation. Every RC net is laid out node by node as the RC solver takes it, a lumped net is the driver's output node alone, and every side input is a DC source. Each load is an instance of its cell on the net's far end, with its other inputs on DC sources and its outputs left open. One transient per input edge and slew measures the input, output and slew thresholds at the input, at every driver pin and at every net's far end. |
| OpenSTA | A fresh process per calculator (`dmp_ceff_elmore`, `dmp_ceff_two_pole` and `arnoldi`) on `src/numthreshwave/tcl/paths.tcl`, with the kit's library file, the netlist and the SPEF, the side inputs and the loads' other inputs held by `set_case_analysis` and the output port unloaded. A path on lumped nets reads no SPEF and reports no annotation, so each net's load is the pin capacitance of the library. `report_checks -unconstrained -fields {slew cap input_pins} -digits 6` from the input port to the output port gives the arrival and slew at every pin. |
| MVTM, current source | Stage by stage on the T(V, C) tables. The first stage's input is the path's ramp. Every later stage's input is the ramp through the previous far end's slew-threshold crossings, and its output arrival is that ramp's crossing of the input threshold plus the stage's gate delay. Each stage is solved on its net with the pin capacitance of the receiver and of every load from the library added at the far end (`rise_capacitance` or `fall_capacitance` for the edge at those pins). |

The ngspice transient stops after the path's settling time estimated from the library at each stage's load with its pins, and runs again with a longer tail when the output has not reached 98 % of the swing, at most three times. Its largest step is a fiftieth of the shorter of the input ramp and the fastest stage transition, which moved no arrival of `sg13g2_ci` by more than 0.1 ps against a 300th. Every arrival counts from the input's crossing of the input threshold, and the arrival at a pin is taken at the input threshold on input pins and at the output threshold on driver pins and at the output port. The ngspice runs of every kit go to the worker pool first, and OpenSTA and the methods run while they do.

MVTM and the current source need the tables, which CI builds only for the CI cells (row P4 of the design review). So a method times a path only where every cell of the path has a table in `--tables`, and otherwise its column reads `not run` with the reason. In CI they time the `ci` and `merge` paths. `make paths-all` runs every path by every method after `make characterise`.

### The SDF

Under `dmp_ceff_elmore`, OpenSTA writes the path's SDF at each input slew (`write_sdf -digits 6`, because the default of 3 digits in ns moves a five-stage arrival by 0.42 ps). A fresh OpenSTA then reads the library file, the netlist and the SDF with no SPEF (`src/numthreshwave/tcl/sdf_readback.tcl`). `report_annotated_delay -report_unannotated` must show every cell and net arc annotated, because `read_sdf` gives no warning for a missing arc, and the arrival at the path's end for each edge must equal the first run's within 0.01 ps, with no warning.

OpenSTA 3.1.0 writes a pin pair's unconditional `IOPATH` after its `COND` entries, and `read_sdf` applies an `IOPATH` without a condition to every timing group of the pair, so the slowest state's delay would replace the conditional ones (up to 147 ps on `sky130A_mixed`, row D8 of the design review). The command therefore moves the unconditional entries of each delay block ahead of the conditional ones before the read-back, and the SDF that it keeps, one per input slew (`path_<path>_20p.sdf`), is the reordered one. OpenSTA's own file stays in the run folder.

### The gate

The arrival at the end of each gated path by OpenSTA under `dmp_ceff_elmore` must lie within `path.arrival` of `spec/accuracy.toml` (10 %) of ngspice, for both edges, every input slew of the path and every gated path of both kits. It needs only the library file, the SPEF and ngspice, so it judges every path in CI. A gated path on lumped nets holds the written pin capacitance to the same bound for the fanouts and slews in its file. Like the other accuracy gates it can never stand on the pending list. The other calculators, MVTM and the current source are reported beside it.

The command ends with status 1 when the gate fails. These fail it as well, on any path, gated or not:

- an ngspice run that fails, or whose output does not reach 98 % of the swing after three tries,
- an OpenSTA run that warns, stops or gives a report that the parser does not know, a pin missing from the path, or a driver that the SPEF leaves unannotated,
- an SDF that does not read back within 0.01 ps or leaves an arc unannotated,
- a stage that a method run on the path cannot solve, such as a slew outside the table or a load outside the solved range.

A path file that cannot be read, a gated stage in the wrong side state, or a missing library file stops the command with status 2.

### Running it

`make paths` runs both kits in `make check`, after `make mapping`, on the library files in `build/library/`. `make paths-all` runs both kits on the library files and tables of `make characterise` in `build/lib/`, into `build/paths-all/`, and writes `build/report/paths.md`. The committed `reports/paths.md` is such a report. You run the command yourself with

```
numthreshwave paths --kit sky130A,ihp-sg13g2 --library build/lib
```

`--paths` takes path files (default: every file in `tests/cases/paths/`), `--tables` the folder of table files (default `build/lib`), `--library` the folder of library files, one subfolder per kit (default `build/library`), `--out` the output folder (default `build/paths`), `--jobs` the ngspice workers and `--report FILE` a file that joins the kits' summaries. The command prints each path's runs and, for every input edge and slew, the arrival at the end by ngspice and each source's error, and then the gate's verdict.

### Outputs

Per kit the command writes into `--out/<kit>/`:

| output | contains |
|---|---|
| `results.csv` | one row per path, input edge, input slew and pin, with the columns below |
| `summary.md` | the gate's verdict, the arrival at every path's end by every source with its error, the stage where each source's error grows most, the SDF read-back, and the cost of the merged slew on the `merge` path |
| `<path>/<calculator>/` | the settings, script and output of each OpenSTA run, with OpenSTA's own SDF under `dmp_ceff_elmore` |
| `<path>/path_<path>_20p.sdf` | the SDF at each input slew as the read-back takes it |
| `<path>/readback_path_<path>_20p/` | the settings, script and output of the read-back at each input slew |

| column of `results.csv` | contains |
|---|---|
| `kit`, `path`, `gated` | the path |
| `input_edge`, `slew_ps` | the edge and slew at the path input |
| `pin` | `in`, each stage's input and output pin (`u2/A`, `u2/Y`), `out` |
| `ngspice_arrival_ps`, `ngspice_slew_ps` | the reference |
| `<source>_arrival_ps`, `<source>_slew_ps`, `<source>_error_ps` | for each OpenSTA calculator, `mvtm` and `current`, empty where the source did not run |
| `mvtm_status`, `current_status` | `ok`, or why the method did not run or failed |

OpenSTA's slew at a pin is the transition of its own ramp, and the other sources' slew is the time between the waveform's slew-threshold crossings.

## The ngspice runner

A session is one `ngspice -p` process with one thread, held by a worker while it works on one cell. Cells are spread over a pool of worker processes. Each process claims a run folder of its own per kit, `build/run/<kit>/<n>`, by an exclusive lock on the folder's `.claim` file that it holds until it exits, taking the first free n from its worker number up. Two commands that share `build/` (a `drive` beside a `characterise`) therefore never source each other's circuits. Before a session starts, the runner writes the folder's `.spiceinit` (the kit's own for IHP, the project's short one for sky130), sets `HOME` to the run folder and sets `PDK` and `PDK_ROOT` for both kits. ngspice reads `./.spiceinit` and, when that is missing, `~/.spiceinit`, so an init file in your home or one left by the other kit can never reach a run. The session sources the cell's circuit once, which loads the models once per cell. Each block of commands is sent followed by an `echo` of a sentinel, and stdout and stderr are read up to the sentinel. Only whole `name = value` lines are taken as values, because pipe mode echoes every command after its prompt.

A block fails on any of these:

- a line with `error`, `aborted`, `Timestep too small` or `failed` (a failed `meas`), outside the echoed commands,
- a stderr line that is not on the short list of harmless messages (blank lines),
- an expected name that is missing,
- a point whose last time value is short of its stop time.

The last rule matters because an aborted `tran` leaves the session alive, and a `meas ... integ` after it integrates silently over the part that ran. One failure is sent again instead. ngspice now and then shrinks its last step to almost nothing just short of the stop time, prints `Timestep too small` with that time and aborts the `tran` there, after every value of the point was taken (sg13g2_mux2_1 S to X falling at 1.5 ns into 0.5 fF, a step of 5e-26 s at 2.75226 ns). When the only problems of a characterisation block are such collapses, each within 1e-5 of the stop of a point that reached its stop, and their `aborted` lines, the block is sent again with the next longer tail, so every stop moves. After the third try it fails like any other block. A block that fails stops the command with an error that names the cell, and its deck (the circuit with the block as its `.control` section, which `ngspice -b` runs alone) is kept with its log under `build/failed/<kit>/`. A session that exits during a block is started again once and the block is sent again, which gives the same values because every point sets the whole circuit state. A second exit is an error of the cell, and the deck is kept in the same way.

Results are cached in `build/cache/` per block, under a SHA-256 key of the following:

- the circuit text,
- the contents of every file it includes, followed through `.lib`, `.include` and the `.spiceinit` source path,
- the `.spiceinit` text and the OSDI files it loads,
- `PDK` and `PDK_ROOT`,
- the output of `ngspice --version`,
- the block's own commands.

A block found in the cache sends nothing, and a session is started only when a cell has a block that misses the cache. A second run of a cell therefore starts no ngspice at all, and a changed point misses the cache for its own block only. Standalone decks (the checks in the tests and the benchmarks) run as `ngspice -b` in the same run folders, with the same init file, `HOME` and cache.

sky130's `tt` section includes the models of every FET of the process, 42,000 lines whose parsing took 5 to 8 s of every sky130 session. The decks therefore load a copy of that section from `build/models/sky130A/tt/sky130.lib.spice`, written at the first run. It includes every file of the section by its absolute path in the kit, except `continuous/models_fet.spice`, for which it includes a copy that keeps only the subcircuits whose names the kit's cell netlist uses (`sky130_fd_pr__nfet_01v8` and `sky130_fd_pr__pfet_01v8_hvt`) with every line outside a subcircuit. A model load then takes about 1 s of CPU. The copy is part of the cache key like any included file. All six sky130 cells characterised from an empty cache with the copy gave table and Liberty files byte for byte equal to those of `make characterise` at eead819, which loaded the kit's own library, and `tests/test_spice.py` runs one inverter on both. The IHP library loads in a fraction of a second and is used as it is.

Set `NUMTHRESHWAVE_BUILD` to move `build/` elsewhere.

## Checks

`make check` runs these steps in order and prints a line with the result and time of each, a summary and the pending list at the end. A failed install or characterisation stops the chain, and any other failed step lets the remaining ones run but fails the check.

| step | does |
|---|---|
| `install` | creates `.venv` and installs the project with pytest |
| `characterise-ci` | empties the ngspice cache and characterises the CI cells of both kits into `build/lib/<kit>/`, C_o of every arc and the delay-matched capacitance of every input included, printing the time per kit |
| `test` | pytest on `tests/` in two processes side by side. The session, cell, reference, path reference, delay-matching, holding, starting-band and coupled-reference tests (`TEST_SHARD` in the Makefile), which spend most of their time in ngspice, run in the second, whose output is printed after the first's, and every other test file runs in the first. The two share the ngspice cache, whose entries are written whole. The drive and sweep tests read the CI cells' tables from `build/lib/`. |
| `sweep` | `make sweep`, the accuracy gates of MVTM and of the table current source on the CI cells (see The sweep and the accuracy gate) |
| `playback` | `make playback`, the table current source played back in ngspice on nand2_1 A to Y of both kits, both edges, at 20 ps on `pi:Cn=20f,R=500,Cf=480f`, against the solve (see Playback in ngspice) |
| `sta-peer` | `make sta-peer`, the CI cells on every committed net file in OpenSTA under each calculator beside the drive methods, after every net file is read back (see OpenSTA as a peer). It gates nothing and fails only on an error. |
| `mapping` | `make mapping`, the library file of each kit from the rebuilt and committed cells, and the adder and the parity tree mapped onto it, proven equal and timed (see Mapping a design with Yosys) |
| `paths` | `make paths`, the path gate and the SDF read-back of every path of both kits, with MVTM and the table current source on the paths of CI cells (see Whole timed paths) |
| `pending` | checks the form, reasons and keys of `signoff/pending` (see The pending list) |
| `signoff` | `signoff run` on `signoff/sky130hd.toml` and `signoff/sg13g2.toml`, passing on `SIGNOFF PASS` or `SIGNOFF OPEN` |

`KITS`, `CELLS` and `JOBS` can be set on the make command line.

### CI cells

The Makefile holds fixed lists. `CI_CELLS` (inv_2, nand2_1, xor2_1 and buf_8 of each kit) is what `make check`, and so CI, rebuilds from an empty cache. `ALL_CELLS_sky130A` and `ALL_CELLS_ihp-sg13g2` are the six cells of the specification in each kit, and `make characterise` builds them all. They differ only in the and2, which is and2_4 on sky130A and and2_1 on ihp-sg13g2. The other cells' Liberty (and2 and mux2_1) is committed under `liberty/<kit>/` with the report of that run. CI keeps to the CI cells to stay within the project's budget of 30 minutes on 2 idle cores from an empty cache. The CI cells carry every arc type (positive and negative unate, and non-unate with two side states), every planted fault and the strongest driver of the MVTM risk run.

Each signoff configuration reads the CI cells from `build/lib/<kit>/` and every other cell from its committed file in `liberty/<kit>/`, so signoff simulates every cell on every run. Its `[[rebuilt]]` entries compare each rebuilt CI cell with its committed sample. `tests/test_config.py` checks that both configurations follow the two lists of the Makefile.

signoff reads the Liberty named in each configuration. It checks that OpenSTA and Yosys read it and that the function holds in ngspice. Delays and slews must agree with fresh ngspice runs on and between grid points within 5 % or 2 ps, and their median error against the kit's own tables must be at most 25 %. The committed samples in `liberty/<kit>/` must equal the rebuilt ones. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list.

Each configuration also plants the faults in `tests/faults/` in a copy of the project. For a fault in the Liberty path, signoff rebuilds the Liberty with `make liberty` and expects a named `arcs` item to fail. The MVTM solve is not in the Liberty, so its fault entry runs its own test command instead and expects the given words in its output. A fault must fail on value, because a crash is never counted as a catch.

| fault | planted in | configurations | must fail |
|---|---|---|---|
| `nand2_a_rise_fall_swapped.patch` (rise and fall tables swapped on the nand2_1 A arc) | the Liberty writer | both | `arcs`, nand2_1 A to Y falling delay |
| `load_axis_pf_as_ff.patch` (load axis in pF read as fF) | the table reader, through which the Liberty is written | both | `arcs`, nand2_1 A to Y falling delay between grid points |
| `cd_wrong_interval.patch` (Cd,p formed from the charge of the interval one threshold behind) | `mvtm` | sky130hd only, because it does not depend on the kit | `.venv/bin/python -m pytest -p no:cacheprovider tests/test_mvtm.py -k resistor_driver`, which must print "off the exact solution". `tests/test_sweep.py` also applies it to a copy of the package and runs the accuracy gate on two loads of sg13g2_inv_2, which must fail on value. |
| `xor2_nmos_length.patch` (the length of the output pull-down NMOS X2 of sky130_fd_sc_hd__xor2_1 doubled, 0.15 to 0.30 µm) | the step that takes the cell's netlist into the deck | sky130hd | `arcs`, xor2_1 A to X falling delay |

The xor2_1 fault changes only the project's own decks, so its build characterises xor2_1 again in the copy (`.venv/bin/numthreshwave characterise --kit sky130A --cells xor2_1 --out build/lib/sky130A --jobs 2`), which misses the cache because the circuit text differs. signoff still simulates the kit's netlist, so the slower falling output of the rebuilt Liberty shows as a miss.

## Reports

`python -m numthreshwave.current_report --results build/sweep-all --tables build/lib --out FILE` writes the table current source's report from a sweep (`make sweep-all` writes it to `build/report/current-source.md`). It gives the worst error by kit and slew class and by arc and slew class for MVTM, the current source and Ceff, C_o of every arc beside its ac determination, and, at the worst point of each kit and figure, the current source's error split into the table's part, the time step's part and the method's part with three ngspice runs of its own. The committed `reports/current-source.md` is such a report.

`make sta-peer-all` writes the OpenSTA peer's short report to `build/report/sta-peer.md`, with the worst and median errors of every calculator and method by kit and figure and the slews that OpenSTA took from another group (see OpenSTA as a peer). The committed `reports/sta-peer.md` is such a report.

`make mapping` writes `build/mapping/summary.md`, with the cells that Yosys chose for each kit and design, the area, the proof and OpenSTA's longest path (see Mapping a design with Yosys). The committed `reports/mapping.md` is that file from `make mapping` at 0a8fda7, whose library files joined the cells of `make characterise` at 0a8fda7 from an empty cache, which equal the committed cells byte for byte. Against the run at 1a3961d before the timing groups and input capacitance were repaired, the longest paths came out shorter: sky130A adder4 612.75 ps against 647.14 ps and parity8 345.22 ps against 416.58 ps, ihp-sg13g2 adder4 540.25 ps against 601.41 ps and parity8 310.59 ps against 330.39 ps.

`python -m numthreshwave.report --out FILE` writes a short characterisation report from a `build/` folder (`--build` names another). For each kit it gives the command and the commit of the characterisation, the number of workers, the wall time, the sessions and blocks, one row per cell from `characterise.csv`, and the signoff verdict with the median error against the kit's tables where signoff has run. Where `bench/sessions.py --out build/bench/sessions.md` has run, its tables of the runner costs before and after sessions are added, and where `bench/throughput.py --out build/bench/throughput.md` has run, its throughput tables. A commit is named with "with uncommitted changes" when the work tree had them. Reports that are kept go into `reports/`.

The committed `reports/characterise.md` was written from the build of `make characterise JOBS=8` at 0a8fda7 from an empty cache, whose Liberty equals the committed samples byte for byte. It gives both capacitances of every input of every cell, and it carries over the benchmark sections of earlier reports, each naming its run.

## The pending list

`signoff/pending` is the one list of what is not met or not built. Each row is a key, two or more spaces or a tab, and a reason of at least three words.

| row | key | example |
|---|---|---|
| a cell not characterised yet, or left out because its model misses | `CONFIG:liberty:CELL/tt/present` | `sky130hd:liberty:sky130_fd_sc_hd__mux2_1/tt/present` |
| an arc and slew class on which MVTM misses, still solved by `drive` and `sweep` and printed as a listed miss until it passes | `numthreshwave:drive:KIT/CELL/ARC@CLASS` | `numthreshwave:drive:ihp-sg13g2/sg13g2_buf_8/A-X-fall@20p` |
| an arc and slew class on which the table current source misses, in the same way | `numthreshwave:current:KIT/CELL/ARC@CLASS` | `numthreshwave:current:ihp-sg13g2/sg13g2_inv_2/A-Y-rise@20p` |
| an arc whose C_o and its ac determination differ by more than a factor of 2 | `numthreshwave:current-co:KIT/CELL/ARC` | `numthreshwave:current-co:sky130A/sky130_fd_sc_hd__and2_4/A-X-fall_B1` |
| a part of the specification not built yet | `numthreshwave:AREA:ITEM` | `numthreshwave:playback:ngspice` |
| a shortcoming of signoff itself | any key, with a reason that starts with `tool:` | |

signoff checks the rows with its own keys, the `present` rows among them, and refuses a row under which nothing fails. The project does not check those rows a second time and reads no Liberty for the list. `python -m numthreshwave.pending signoff/pending` (the `pending` step of `make check`) checks the form of every row and fails when

- a line is not a key, two or more spaces or a tab, and a reason,
- a reason has fewer than three words, or a key repeats,
- a row names an accuracy gate (`numthreshwave:accuracy:*` or `numthreshwave:paths:*`), which may never stand on the list.

It prints every row and the number of problems. It ends with status 1 when a row has a problem and with status 2 when the list is missing.

A `numthreshwave:drive:` or `numthreshwave:current:` row may name a cell whose Liberty is written, because its NLDM model can pass while a driver model of one arc misses. Such a row must carry a slew class after `@`, and `drive` and `sweep` refuse a list with one that does not. A `numthreshwave:current-co:` row carries no slew class, and the sweep refuses one that does. The sweep checks these rows against its points (see The sweep and the accuracy gate).

The design review table in this folder lists the findings against the design and the test or run that covers each.
