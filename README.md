# numthreshwave

numthreshwave characterises standard cells of two open PDKs, sky130A (sky130_fd_sc_hd) and ihp-sg13g2 (sg13g2_stdcell), in ngspice on the kit's own transistor netlist. For every timing arc it stores the times at which the output crosses 20 voltage thresholds, over a grid of input slew and load capacitance. These T(V, C) tables give NLDM Liberty that OpenSTA and Yosys read, and they are kept for a driver solve that steps along the voltage axis to compute the output waveform on an RC load, as in "Driver Waveform Computation for Timing Analysis with Multiple Voltage Threshold Driver Models" (DAC 2008, slides 7 to 10). Every number in the tables comes from the project's own ngspice runs. From the kit's shipped Liberty file only the library header (units and thresholds) is read.

## Setting up

On a fresh machine, two commands set up and test everything:

```
make characterise
make check
```

`make characterise` installs the project into `.venv` and characterises every cell that the project characterises (`ALL_CELLS` in the Makefile, inv_2 and nand2_1 so far) for both kits. It writes into `build/lib/<kit>/` a table file `<cell>.mvtm.json` and a Liberty file `<cell>.lib` for each cell, and one `characterise.csv` with the grid sizes, session and block counts, and times. Each cell runs in one ngspice session, so the device models are loaded once per cell.

`make check` is the test command, and `.ci/run` calls it. It installs, empties the ngspice cache and characterises the fixed list of CI cells (`CI_CELLS` in the Makefile: inv_2 and nand2_1 of each kit), runs pytest, checks the pending list (`signoff/pending`), runs both signoff configurations and prints the pending list at the end. CI rebuilds only the CI cells, because CI must end within 60 minutes on 2 cores. The other cells are built by `make characterise`, and their Liberty is committed under `liberty/<kit>/` with the report of that run. Each signoff configuration reads the rebuilt CI cells from `build/lib/<kit>/` and the other cells from `liberty/<kit>/`, so signoff simulates every cell on every run, and compares each rebuilt cell with its committed sample. Today the two lists hold the same cells.

### What the machine needs

| item | note |
|---|---|
| Python 3.11 or later | The packages are numpy, scipy, pandas, matplotlib and liberty-parser, each installed under that name, and pytest for the tests. |
| ngspice | Runs every deck. |
| OpenSTA (`sta`) and Yosys | Read the written Liberty in signoff. |
| `signoff` | A tool that the project needs. It is installed on the machine, not kept in the repository. |
| the kits | `PDK_ROOT` must point at the folder that holds `sky130A` and `ihp-sg13g2` (default `/opt/pdk`). |

signoff ends with a verdict line. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list. `make check` accepts either verdict, but an open run is not signed off.

## Commands

| command | reads | writes |
|---|---|---|
| `numthreshwave characterise --kit K --cells A,B --out D [--jobs N]` | the kit files | `D/<cell>.mvtm.json`, `D/<cell>.lib`, `D/characterise.csv` |
| `numthreshwave liberty TABLES --out D` | stored `<cell>.mvtm.json` files | `D/<cell>.lib` |
| `numthreshwave drive`, `sweep`, `sta-peer` | | not built yet, each stops with a message |

After a characterisation, `make report` writes `build/report/characterise.md` (grids, session and block counts, times and the last signoff verdict of each kit, and the runner costs of `build/bench/sessions.md` where the benchmark has written it) and one PNG per cell under `build/report/plots/` with the T(V) waveforms at the middle slew and the refined grid. The committed `reports/characterise.md` is such a report and names the commit whose build made it.

`--kit` is `sky130A` or `ihp-sg13g2`. Cells can be given by full name or by the short name (`inv_2`). `--jobs` sets the number of workers and defaults to the number of cores. Each worker holds one ngspice session per cell, and a cell with several pin pairs is split over two workers when workers would otherwise stand idle. A failed block stops the command with an error that names the cell, and its deck is kept with its log under `build/failed/<kit>/`.

## Layout

```
pyproject.toml  Makefile  README.md  .ci/run
src/numthreshwave/        cli, kits, cells, decks, spice, characterise, tables, liberty, units, pending, report
src/numthreshwave/decks/  SPICE deck templates (*.sp)
signoff/                  sky130hd.toml, sg13g2.toml, their locked *.limits.toml, pending
spec/accuracy.toml        locked bounds of the project's own checks
liberty/<kit>/<cell>.lib  committed samples, compared with the rebuilt ones by signoff
reports/                  short committed reports, each naming the run that made it
tests/                    unit tests, cases/ (written here), fixtures/ (taken from elsewhere), faults/
doc/                      user guide and design review table
bench/                    benchmarks that print ratios
```

`build/` holds everything else (tables, Liberty, run folders, the ngspice cache) and is not committed.

## Benchmarks

Speed is measured by counts and ratios, never by timed tests.

| benchmark | prints |
|---|---|
| `.venv/bin/python bench/step_stop.py` | ngspice time points of nine ihp-sg13g2 inv_2 points with the project's own step and stop per point against one step and stop for all, and their ratio |
| `.venv/bin/python bench/sessions.py --out build/bench/sessions.md` | for the CI cells of each kit from an empty cache: model loads per cell, transient points per arc, worker seconds per point, peak memory per worker and per session, and the projected characterisation time of CI and of the whole library on 2 cores, each beside the figure of the batch runner before sessions and its ratio; then the peak memory of an sg13g2_mux2_1 session over one block with and without `destroy all` |

Run `bench/sessions.py` under `taskset -c 0,1` to measure on two cores. It takes about 15 minutes. `--render build/bench/sessions.json` prints the tables of an earlier run again without running anything.

## Further reading

The user guide in `doc/` describes the kits, how a cell is characterised, the table file, the Liberty output, the ngspice runner and the pending list. The design review table beside it lists each finding against the design and the test or run that covers it.
