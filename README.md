# numthreshwave

numthreshwave characterises standard cells of two open PDKs, sky130A (sky130_fd_sc_hd) and ihp-sg13g2 (sg13g2_stdcell), in ngspice on the kit's own transistor netlist (the schematic netlist, without layout parasitics). For every timing arc it stores the times at which the output crosses 20 voltage thresholds, over a grid of input slew and load capacitance. These T(V, C) tables give NLDM Liberty that OpenSTA and Yosys read. The `drive` command solves the driver's output waveform on an RC load from them by stepping along the voltage axis, as in "Driver Waveform Computation for Timing Analysis with Multiple Voltage Threshold Driver Models" (DAC 2008, slides 7 to 10), and prints its gate delay, near-end slew and wire delay beside those of a table current source, which reads the same table as a time-variant driver current, the single effective-capacitance method and ngspice. Every number in the tables comes from the project's own ngspice runs. From the kit's shipped Liberty file only the library header (units and thresholds) is read.

## Setting up

On a fresh machine, two commands set up and test everything:

```
make characterise
make check
```

`make characterise` installs the project into `.venv` and characterises every cell of the specification for both kits (`ALL_CELLS_sky130A` and `ALL_CELLS_ihp-sg13g2` in the Makefile: inv_2, nand2_1, xor2_1, and2, mux2_1 and buf_8, where the and2 is and2_4 on sky130A and and2_1 on ihp-sg13g2). It writes into `build/lib/<kit>/` a table file `<cell>.mvtm.json` and a Liberty file `<cell>.lib` for each cell, one `characterise.csv` with the grid sizes, session and block counts, and times, and the library file of the kit, which joins the cell files under one header and is named as the kit's own file of the corner (`sky130_fd_sc_hd__tt_025C_1v80.lib`, `sg13g2_stdcell_typ_1p20V_25C.lib`). Each table file also holds the output capacitance C_o of every arc, which the characterisation fits on six RC load points of its own for the table current source, and each input's capacitance twice: as the charge over the swing, written as Liberty's `capacitance`, and delay-matched, the value per pin whose lumped load gives the smallest worst error of the 50 % delay of an inv_2, a nand2_1 and an xor2_1 of the kit into 1 to 16 copies of the pin, written as `rise_capacitance` and `fall_capacitance`. No single value holds every driver and fanout, and four sky130A pin edges miss the path bound either way; the user guide lists them with their figures and the short paths that they fail. A pin pair whose side states have both senses (xor2_1 A and B, mux2_1 S) gets an unconditional `positive_unate` and `negative_unate` group, each with the slowest state of that sense, and no `non_unate` group. Each cell's arcs run in one ngspice session, so the device models are loaded once for them, and the delay matching of each input and the calibration of C_o take small sessions of their own.

`make check` is the test command, and `.ci/run` calls it. It installs, empties the ngspice cache and characterises the fixed list of CI cells (`CI_CELLS` in the Makefile: inv_2, nand2_1, xor2_1 and buf_8 of each kit), runs pytest in two processes side by side, runs the accuracy gates of MVTM and of the table current source on the CI cells (`make sweep`), plays the table current source back in ngspice as an XSPICE `table2D` source on nand2_1 of both kits against the project's solve (`make playback`), times the CI cells on the committed SPEF nets in OpenSTA beside the drive methods after reading every net file back (`make sta-peer`), joins the rebuilt and the committed cells into each kit's library file and maps a 4-bit ripple-carry adder and an 8-bit parity tree onto it in Yosys, proves each mapped netlist equal to its design and times its longest path in OpenSTA (`make mapping`), times whole paths of five or more cells on RC nets, and short paths on lumped nets into real input pins, in OpenSTA against one ngspice run of each path, with OpenSTA's arrival at each gated path's end within 10 % of ngspice, and reads each path's SDF back (`make paths`), checks the form, reasons and keys of the pending list (`signoff/pending`), runs both signoff configurations and prints the pending list at the end. CI rebuilds only the CI cells, to keep CI within the project's budget of 30 minutes on 2 idle cores from an empty cache. The last measured clean-clone run, at 7df180c, took 34.3 min on 2 cores of an otherwise idle host (install 48 s, characterise-ci 1158 s, of it 495 s of ngspice CPU for the delay matching, test 239 s, sweep 86 s, playback 11 s, sta-peer 41 s, mapping 6 s, paths 149 s, signoff 311 s). That host ran the unchanged sweep in 86 s. The run at cb4f292 took 19.8 min on a host that ran it in 54 s, and the run at 6ce7cfa 42.8 min on one that took 116 s, so scaled by the sweep the run at 7df180c would take about 22 min on the first and 46 min on the second. Because the budget is met only on the fastest of these hosts, the row `numthreshwave:budget:ci_time` stands on the pending list. The other cells are built by `make characterise`, and their Liberty is committed under `liberty/<kit>/` with the report of that run. Each signoff configuration reads the rebuilt CI cells from `build/lib/<kit>/` and the other cells from `liberty/<kit>/`, so signoff simulates every cell on every run, and compares each rebuilt cell with its committed sample.

### What the machine needs

| item | note |
|---|---|
| Python 3.11 or later | The packages are numpy, scipy, pandas, matplotlib and liberty-parser, each installed under that name, and pytest for the tests. |
| ngspice | Runs every deck. |
| OpenSTA (`sta`) and Yosys | Read the written Liberty in signoff. OpenSTA also runs in `sta-peer`, `library` and `map`, whose workarounds were measured on version 3.1.0, and Yosys with its ABC in `map` (measured on Yosys 0.69). |
| `signoff` | A tool that the project needs. It is installed on the machine, not kept in the repository. |
| the kits | `PDK_ROOT` must point at the folder that holds `sky130A` and `ihp-sg13g2` (default `/opt/pdk`). |

`.ci/run` takes the first of `python3`, `python3.13`, `python3.12` and `python3.11` found by name on PATH that is Python 3.11 or newer and hands it to make, and `make` on its own creates `.venv` with `python3` from PATH. You pass another interpreter as `PYTHON=/path/to/python3`, to `.ci/run` as an environment variable (`PYTHON=/path/to/python3 .ci/run`) and to make as `make check PYTHON=/path/to/python3`.

signoff ends with a verdict line. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list. `make check` accepts either verdict, but an open run is not signed off.

## Commands

| command | reads | writes |
|---|---|---|
| `numthreshwave characterise --kit K --cells A,B --out D [--jobs N] [--v-step S]` | the kit files | `D/<cell>.mvtm.json`, `D/<cell>.lib`, `D/characterise.csv` |
| `numthreshwave liberty TABLES --out D` | stored `<cell>.mvtm.json` files | `D/<cell>.lib` |
| `numthreshwave drive --kit K --cell C --arc A:Y:fall --slew 20p --load pi:Cn=20f,R=500,Cf=480f [--when B=1] [--tables D] [--jobs N] [--pwl F] [--pwl-method M]` | the cell's table file, or the kit files when there is none | `build/drive/<kit>/<cell>.mvtm.json` when the cell had to be characterised, and with `--pwl` the near-end waveform of method M as a PWL source in F |
| `numthreshwave playback --kit K1,K2 [--cell C] [--arc A:Y:rise,A:Y:fall] [--slew 20p] [--load L] [--tables D] [--out D] [--pending F] [--report F]` | the cell's table file, `signoff/pending` | per point the decks, `table2D` files, logs and `steps.png` under `build/playback/<kit>/<cell>/<arc>@<class>/`, and `build/playback/results.csv` and `summary.md` |
| `numthreshwave sweep --grid F1,F2 --kits K1,K2 [--cells A,B] [--tables D] [--out D] [--pending F] [--jobs N] [--report F]` | the grid files, the cells' table files, `signoff/pending` | `build/sweep/<kit>/results.csv`, histograms per kit, cell and figure, `build/sweep/summary.md` |
| `numthreshwave library --kit K --out D [--from D1 --from D2]` | the cell Liberty files of D, or of D1 and D2 with a cell in both taken from D1 | `D/<library file of the kit>`, and OpenSTA's read of it in `D/opensta-read/` |
| `numthreshwave map --design F1.v F2.v [--kits K1,K2] [--library D] [--out D] [--report F]` | the Verilog designs, the library file of each kit in `D/<kit>/` (default `build/library`) | per kit and design the Yosys scripts, the mapped netlist (`mapped.v`, `mapped.json`), the proof and the OpenSTA run under `build/mapping/<kit>/<design>/`, and `build/mapping/summary.md` |
| `numthreshwave paths --kit K1,K2 [--paths F1 F2] [--library D] [--tables D] [--out D] [--jobs N] [--report F]` | the path files of `tests/cases/paths/` with their netlists and SPEF, each kit's library file in `D/<kit>/` (default `build/library`), the cells' table files | per kit `build/paths/<kit>/results.csv`, `summary.md`, and per path the OpenSTA runs, the SDF at each input slew and its read-back |
| `numthreshwave sta-peer --net F1,F2 [--kits K1,K2] [--cells A,B] [--tables D] [--out D] [--jobs N] [--sweep-grid F1,F2] [--report F]` | the SPEF net files, the cells' table files and the Liberty beside them, the sweep's grid files | `build/sta-peer/results.csv`, `build/sta-peer/summary.md`, and per kit the OpenSTA design, script and output of each calculator and the read-back of every net file |

After a characterisation, `make report` writes `build/report/characterise.md` (grids, session and block counts, times and the last signoff verdict of each kit, and the runner costs of `build/bench/sessions.md` where the benchmark has written it) and one PNG per cell under `build/report/plots/` with the T(V) waveforms at the middle slew and the refined grid. The committed `reports/characterise.md` is such a report and names the commit whose build made it.

`--kit` is `sky130A` or `ihp-sg13g2`. Cells can be given by full name or by the short name (`inv_2`). `--jobs` sets the number of workers and defaults to the number of cores. Each worker holds one ngspice session per cell, and with two or more workers a cell with several pin pairs is split over two. A failed block stops the command with an error that names the cell, and its deck is kept with its log under `build/failed/<kit>/`.

`--v-step` places the V thresholds every S of the swing (0.005 to 0.1, default 0.05), plus 0.98 and the library's thresholds. It is meant for studies of the threshold spacing.

`drive` solves one arc at one input slew on one RC load by MVTM, by the table current source and by single Ceff on the cell's T(V, C) table, runs the transistor netlist on the same load in ngspice, and prints for each method the gate delay, the near-end slew and the wire delay. Each error is given against ngspice in ps and percent, with the bound of `spec/accuracy.toml` and whether MVTM and the current source hold it, followed by the methods' limits. `--arc` is input, output and output edge. `--when` picks a side state. By default the side state with the largest MVTM gate delay at that slew and load is used. The table is read from `--tables` (default `build/lib`, one subfolder per kit) and then from `build/drive/<kit>/`. A cell found in neither is characterised first into `build/drive/<kit>/`, with its table file only, and `--jobs` sets the workers for that. The table file states a solved range for each output pin (the largest total capacitance, the largest series resistance and the smallest near-end capacitance that the characterisation solved), and `drive` refuses a load outside it before any solve, with an error that names each limit the load passes. The limits line prints the range with the slew and load axes. An arc listed in `signoff/pending` as `numthreshwave:drive:KIT/CELL/ARC@CLASS` (MVTM) or `numthreshwave:current:KIT/CELL/ARC@CLASS` (the current source) is solved like any other, and its misses by that method in that slew class are printed as listed misses. The user guide gives an example run.

`sweep` drives every arc and side state of the cells at every slew and load of the grid files (`tests/cases/rc_grid.csv`, the specification's RC grid at 20 ps, and `tests/cases/rc_heldout.csv`, held-out loads at 20 ps, 200 ps, 500 ps and 1.5 ns), solves each point by MVTM, the table current source, single Ceff and ngspice, and judges MVTM and the current source against `spec/accuracy.toml`, each in a gate of its own. A miss fails unless its method, arc and slew class stand on the pending list, and a listed row under which nothing misses fails too. The current source's gate also fails an arc whose C_o lies more than a factor of 2 from its ac determination, unless the list holds it. It ends with status 1 when either gate fails. `make sweep` runs it on the CI cells, and `make sweep-all` on every cell of `build/lib/` with the accuracy report and the current source's report (`python -m numthreshwave.current_report`). The user guide describes the files and the outputs.

`sta-peer` times the same arcs in OpenSTA under the delay calculators `dmp_ceff_elmore`, `dmp_ceff_two_pole`, `arnoldi` and `lumped_cap`, beside MVTM, the table current source, single Ceff and ngspice at the same points. The loads are SPEF net files. The committed ones (`tests/cases/net_*.spef`, written by `tests/cases/nets.py`) hold the 12 loads of the grid at 20 ps and nine held-out loads at the slews of their rows. OpenSTA reads the Liberty beside each table file, and every net file is first read back with the kit's nand2_1 as its driver and must give no warning and no unannotated driver. The command prints the gate delay, the slew at the driver pin and the wire delay of every source against ngspice, and gates nothing. An OpenSTA warning, a report line that the parser does not know or a point that a method cannot solve stops it with an error that names the net, the cell and the arc. OpenSTA puts on a driver pin the largest slew over every timing group into it, a held side input's included, and the results name the group that each slew came from. `make sta-peer` runs it on the CI cells, with the ngspice points of `make sweep` taken from the cache, and `make sta-peer-all` on every cell of `build/lib/` with the report `build/report/sta-peer.md`. The user guide describes the design, the figures and the outputs.

`library` joins the cell files of a kit into one Liberty file with one header and the cells in name order. Every cell file names its table templates after its pins (`delay_A_X`) with axes of its own, so the joined file renames each template for its cell (`sky130_fd_sc_hd__xor2_1_delay_A_X`). A file whose header differs from the others, that holds other than one cell, that names a template it does not define, or that belongs to another kit stops the command. OpenSTA must then read the file with no warning and list exactly the cells written. `map` synthesises each design in Yosys (`synth`, then `abc -liberty` on the library file), requires every cell of the mapped netlist to be a written cell, proves the netlist equal to the design over the cells' Liberty functions after flattening (`equiv_make`, `equiv_simple`, `equiv_status -assert`), and reports the longest path that OpenSTA times on it with every input at 20 ps. A warning or error from Yosys, ABC or OpenSTA, or a proof with an unproven output, stops it. The user guide describes both.

`playback` plays the table current source of an arc back in ngspice. It tabulates the source's current I(t, V) at the point's slew as an XSPICE `table2D` current source driven by a clock ramp and the near-end voltage, puts C_o beside it and the whole load with Cn on the near end in a stand-alone deck, and runs it with `ngspice -b` from the first threshold on, where the solve's current source starts. The near-end and far-end crossings at the output threshold and both slew thresholds must agree with the project's solve within `rc_solver.crossing` (1 % or 0.5 ps), and they are printed beside the transistor-level run of `drive`. A point that misses fails unless `signoff/pending` holds it as `numthreshwave:playback:KIT/CELL/ARC@CLASS`, and a listed row under which nothing misses fails too. It ends with status 1 on a failing point and 2 on an error, such as a missing `table2D` code model, an ngspice error line or a failed measurement, whose deck is kept. `make playback` runs it on nand2_1 A to Y of both kits, both edges, at 20 ps on `pi:Cn=20f,R=500,Cf=480f`, and the committed `reports/playback.md` is its summary. `drive --pwl FILE` writes the near-end waveform of MVTM, the current source, Ceff or the transistor-level run as a PWL source for your own deck. The user guide describes the tabulation and what the playback found.

`paths` times each path of `tests/cases/paths/` (chains of five or more written cells on RC nets from the grid and held-out loads, and paths of one or two cells on lumped nets that drive real input pins of other cells) for both input edges at 20 ps and 500 ps, or at the slews of the path file, by one ngspice run of the whole path on the kit's transistor netlists, by OpenSTA with the library file and the path's SPEF, where it has wires, under `dmp_ceff_elmore`, `dmp_ceff_two_pole` and `arnoldi`, and stage by stage by MVTM and the table current source where every cell of the path has a table. Its gate holds OpenSTA's `dmp_ceff_elmore` arrival at the end of every gated path within `path.arrival` (10 %) of ngspice. OpenSTA writes each path's SDF with six digits, and a fresh OpenSTA reads it back with no SPEF and must give the same arrival within 0.01 ps. It ends with status 1 when the gate fails or any run fails. `make paths` runs it in `make check`, and `make paths-all` runs every path by every method after `make characterise` with the report `build/report/paths.md`. The committed `reports/paths.md` is such a report. The user guide describes the path files, the runs and the outputs.

## Layout

```
pyproject.toml  Makefile  README.md  .ci/run
src/numthreshwave/        modules in three layers, each importing only its own layer and those below:
                          commands: cli, drive, sweep, gate, accuracy, report, current_report, risk, stapeer,
                            library, mapping, paths, playback
                          methods and runs: mvtm, current, ceff, rc, spef, grid, axes, characterise, calibrate,
                            build, reference, crosstalk, testbench
                          runner and data: spice, opensta, pathsta, decks, cells, kits, tables, liberty, nldm,
                            results, metrics, units, pending
src/numthreshwave/decks/  SPICE deck templates (*.sp)
src/numthreshwave/tcl/    OpenSTA scripts (*.tcl)
src/numthreshwave/yosys/  Yosys scripts (*.ys)
signoff/                  sky130hd.toml, sg13g2.toml, their locked *.limits.toml, pending
spec/accuracy.toml        locked bounds of the project's own checks
liberty/<kit>/<cell>.lib  committed samples, compared with the rebuilt ones by signoff
reports/                  short committed reports, each naming the run that made it
tests/                    unit tests, cases/ (written here), fixtures/ (taken from elsewhere), faults/
doc/                      user guide and design review table
bench/                    benchmarks that print ratios
```

`build/` holds everything else (tables, Liberty, run folders, the ngspice cache) and is not committed. `tests/test_layers.py` reads every module's imports, at the top and inside functions, and fails on an import circle, naming its modules.

## Benchmarks

Speed is measured by counts and ratios, never by timed tests.

| benchmark | prints |
|---|---|
| `.venv/bin/python bench/step_stop.py` | ngspice time points of nine ihp-sg13g2 inv_2 points with the project's own step and stop per point against one step and stop for all, and their ratio |
| `.venv/bin/python bench/drive.py --out build/bench/drive.md` | on one arc and load (by default ihp-sg13g2 nand2_1 A to Y falling, 20 ps, `pi:Cn=20f,R=500,Cf=480f`, from `build/lib`), the mean wall and CPU time of MVTM, of the table current source and of Ceff over 20 calls, and of the ngspice reference from an empty cache, for the first point with the model load and per further point of the same session without it, and the ratios of the methods with and without the model load, with the current source against MVTM |
| `.venv/bin/python bench/sessions.py --out build/bench/sessions.md` | for the CI cells of each kit from an empty cache: model loads per cell, transient points per arc, worker seconds per point, peak memory per worker and per session, and the projected characterisation time of CI and of the whole library on 2 cores, each beside the figure of the batch runner before sessions and its ratio; then the peak memory of an sg13g2_mux2_1 session over one block with and without `destroy all` |
| `.venv/bin/python bench/throughput.py --out build/bench/throughput.md` | for each kit, the whole library (`--cells all`, or `ci`, or a list) characterised from an empty cache with `--jobs 2` (by default): wall time, transient points, transients per second per core and per CPU second, the share of the CPU spent loading models, worker seconds per point against the first slice's estimate, and the wall time against the kit's share of the CI budget |

Run `bench/sessions.py` and `bench/throughput.py` under `taskset -c 0,1` to measure on two cores. `bench/sessions.py` takes about 15 minutes, and `bench/throughput.py` on the whole library takes the time of a whole `make characterise` on two cores. `--render FILE.json` prints the tables of an earlier run again without running anything.

`bench/drive.py` takes the same `--kit`, `--cell`, `--arc`, `--slew`, `--load` and `--tables` as `drive`, and `--repeats` for the number of timed calls.

## The MVTM risk run

Before the accuracy gate was built, the strongest drivers of each kit (buf_8 and and2_4 on sky130, buf_8 and and2_1 on IHP) are solved on `pi:Cn=2f,R=342,Cf=200f` and `pi:Cn=2f,R=1022,Cf=200f` at 20 ps. Characterise them into `build/risk/<kit>/`, and the buffers again with `--v-step 0.01` into `build/risk-fine/<kit>/`, then run

```
python -m numthreshwave.risk --tables build/risk --fine build/risk-fine --out reports/risk-run.md
```

The report gives every figure's error against ngspice by MVTM and Ceff, the split of each MVTM error into table, time step and method, the errors of the near-end crossings behind the slew, and the errors with the finer thresholds.

## Further reading

The user guide in `doc/` describes the kits, how a cell is characterised (with its load axis, `max_capacitance` and solved range), the table file, the Liberty output, RC loads and their solver, the MVTM method, the table current source and its output capacitance, the single Ceff method, the ngspice reference, the `drive` command, the sweep and its accuracy gate, OpenSTA as a peer, the library file and the Yosys mapping, the ngspice runner and the pending list. The design review table beside it lists each finding against the design and the test or run that covers it.
