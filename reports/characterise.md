# Characterisation report

This report was written by `python -m numthreshwave.report` at commit e70df24.
It reads each kit's characterise.csv and run.json, the last signoff output and the last session and throughput benchmarks in build/, and runs nothing itself.
Both kits were characterised by `make characterise JOBS=8` at commit 0a8fda7 on an 8-core machine, from an empty cache, with only short OpenSTA runs beside it. The signoff lines come from `make signoff` on these Liberty files in the same checkout, run after the characterisation. Every Liberty file equals the committed sample byte for byte.
Each cell's time, sessions and blocks include the calibration of its C_o, which runs after its tables are written (one reference session and one small-signal session per output), and the delay matching of its inputs (one session per input). The transient points count the characterisation alone. Against the run at 0beca4e with 6 workers, each cell has one more session per input for its delay matching, and its ngspice CPU time rose with it (sky130A mux2_1 from 442 s to 678 s), in part because 8 workers shared the 8 cores.
The transient points count every slew and load point of every arc, refinement centres, the load probe and the pin capacitance ramps included. A session is one ngspice process, so it is one load of the device models.
The refinement bound is half the arc bound (2.5 % or 1 ps, whichever is larger), so a share up to 2 is still inside the 5 % or 2 ps that signoff allows.

## sky130A

Command: `numthreshwave characterise --kit sky130A --cells inv_2,nand2_1,xor2_1,and2_4,mux2_1,buf_8 --out build/lib/sky130A --jobs 8` at commit 0a8fda7 with 8 workers, 509 s of wall time, 33 ngspice sessions, 375 blocks sent and 1 taken from the cache.

| cell | arcs | grids after refinement (slew x load) | transient points | sessions | blocks sent | worst centre error, share of the refinement bound | ngspice CPU s | of it loading | session peak MB |
|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__inv_2 | 2 | A-Y:15x16 | 1094 | 4 | 28 | 1.05 | 101 | 2.9 | 169 |
| sky130_fd_sc_hd__nand2_1 | 4 | A-Y:14x16 B-Y:14x15 | 1918 | 6 | 53 | 0.89 | 138 | 5.2 | 169 |
| sky130_fd_sc_hd__xor2_1 | 8 | A-X:11x14 B-X:12x14 | 2684 | 6 | 86 | 0.80 | 430 | 8.8 | 255 |
| sky130_fd_sc_hd__and2_4 | 4 | A-X:10x13 B-X:10x13 | 1040 | 6 | 47 | 0.99 | 193 | 8.4 | 283 |
| sky130_fd_sc_hd__mux2_1 | 12 | A0-X:10x13 A1-X:10x13 S-X:10x13 | 3128 | 7 | 137 | 0.80 | 678 | 9.9 | 283 |
| sky130_fd_sc_hd__buf_8 | 2 | A-X:10x14 | 572 | 4 | 24 | 0.92 | 223 | 9.4 | 425 |

| cell | output | max_capacitance fF | solved range: total fF | R ohm | Cn fF | load axis top fF |
|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__inv_2 | Y | 282.4 | 600.0 | 2000 | 0.5 | 2997 |
| sky130_fd_sc_hd__nand2_1 | Y | 140.2 | 600.0 | 2000 | 0.5 | 1426 |
| sky130_fd_sc_hd__xor2_1 | X | 69.7 | 600.0 | 2000 | 0.5 | 1822 |
| sky130_fd_sc_hd__and2_4 | X | 567.6 | 600.0 | 2000 | 0.5 | 6081 |
| sky130_fd_sc_hd__mux2_1 | X | 142.1 | 600.0 | 2000 | 0.5 | 1829 |
| sky130_fd_sc_hd__buf_8 | X | 1137.8 | 1137.8 | 1400 | 0.5 | 16129 |

Input capacitance: `capacitance` is the charge over the swing (mean of both edges), and `rise_capacitance` and `fall_capacitance` are the delay-matched values, the largest over the side states (an inv_2 of the kit drives 16 copies of the pin from a 20 ps ramp).

| cell | input | charge rise fF | charge fall fF | written capacitance fF | matched rise fF | matched fall fF | matched over charge, rise / fall | written rise_ and fall_capacitance |
|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__inv_2 | A | 4.113 | 4.112 | 4.112 | 4.604 | 3.275 | 1.12 / 0.80 | delay-matched |
| sky130_fd_sc_hd__nand2_1 | A | 2.056 | 2.056 | 2.056 | 1.977 | 1.601 | 0.96 / 0.78 | delay-matched |
| sky130_fd_sc_hd__nand2_1 | B | 2.022 | 1.998 | 2.010 | 1.984 | 1.625 | 0.98 / 0.81 | delay-matched |
| sky130_fd_sc_hd__xor2_1 | A | 3.846 | 3.824 | 3.835 | 3.994 | 3.283 | 1.04 / 0.86 | delay-matched |
| sky130_fd_sc_hd__xor2_1 | B | 3.314 | 3.353 | 3.334 | 4.021 | 3.146 | 1.21 / 0.94 | delay-matched |
| sky130_fd_sc_hd__and2_4 | A | 2.056 | 2.056 | 2.056 | 1.908 | 1.615 | 0.93 / 0.79 | delay-matched |
| sky130_fd_sc_hd__and2_4 | B | 2.022 | 1.998 | 2.010 | 2.005 | 1.633 | 0.99 / 0.82 | delay-matched |
| sky130_fd_sc_hd__mux2_1 | A0 | 1.090 | 1.090 | 1.090 | 0.909 | 0.866 | 0.83 / 0.79 | delay-matched |
| sky130_fd_sc_hd__mux2_1 | A1 | 1.090 | 1.090 | 1.090 | 0.909 | 0.866 | 0.83 / 0.79 | delay-matched |
| sky130_fd_sc_hd__mux2_1 | S | 2.142 | 2.133 | 2.137 | 2.012 | 1.804 | 0.94 / 0.85 | delay-matched |
| sky130_fd_sc_hd__buf_8 | A | 6.169 | 6.169 | 6.169 | 6.117 | 4.928 | 0.99 / 0.80 | delay-matched |

Signoff (`signoff run signoff/sky130hd.toml`): SIGNOFF PASS sky130hd: 7 passed; not applicable: spec, goals
Median error against the kit's tables: 13.1 %.

## ihp-sg13g2

Command: `numthreshwave characterise --kit ihp-sg13g2 --cells inv_2,nand2_1,xor2_1,and2_1,mux2_1,buf_8 --out build/lib/ihp-sg13g2 --jobs 8` at commit 0a8fda7 with 8 workers, 792 s of wall time, 33 ngspice sessions, 345 blocks sent and 0 taken from the cache.

| cell | arcs | grids after refinement (slew x load) | transient points | sessions | blocks sent | worst centre error, share of the refinement bound | ngspice CPU s | of it loading | session peak MB |
|---|---|---|---|---|---|---|---|---|---|
| sg13g2_inv_2 | 2 | A-Y:15x16 | 1060 | 4 | 30 | 1.08 | 99 | 0.8 | 39 |
| sg13g2_nand2_1 | 4 | A-Y:12x15 B-Y:12x14 | 1456 | 6 | 55 | 0.96 | 202 | 2.1 | 32 |
| sg13g2_xor2_1 | 8 | A-X:10x14 B-X:12x14 | 2516 | 6 | 91 | 0.97 | 783 | 3.2 | 48 |
| sg13g2_and2_1 | 4 | A-X:8x13 B-X:8x13 | 760 | 6 | 39 | 0.94 | 210 | 2.2 | 28 |
| sg13g2_mux2_1 | 12 | A0-X:8x13 A1-X:8x13 S-X:8x13 | 2280 | 7 | 105 | 0.96 | 1093 | 2.9 | 54 |
| sg13g2_buf_8 | 2 | A-X:9x13 | 452 | 4 | 25 | 0.98 | 96 | 1.2 | 26 |

| cell | output | max_capacitance fF | solved range: total fF | R ohm | Cn fF | load axis top fF |
|---|---|---|---|---|---|---|
| sg13g2_inv_2 | Y | 734.3 | 734.3 | 2000 | 0.5 | 5116 |
| sg13g2_nand2_1 | Y | 270.7 | 600.0 | 2000 | 0.5 | 1613 |
| sg13g2_xor2_1 | X | 179.2 | 600.0 | 2000 | 0.5 | 2266 |
| sg13g2_and2_1 | X | 372.3 | 600.0 | 2000 | 0.5 | 2275 |
| sg13g2_mux2_1 | X | 372.4 | 600.0 | 2000 | 0.5 | 2257 |
| sg13g2_buf_8 | X | 2985.0 | 2985.0 | 1022 | 0.5 | 43735 |

Input capacitance: `capacitance` is the charge over the swing (mean of both edges), and `rise_capacitance` and `fall_capacitance` are the delay-matched values, the largest over the side states (an inv_2 of the kit drives 16 copies of the pin from a 20 ps ramp).

| cell | input | charge rise fF | charge fall fF | written capacitance fF | matched rise fF | matched fall fF | matched over charge, rise / fall | written rise_ and fall_capacitance |
|---|---|---|---|---|---|---|---|---|
| sg13g2_inv_2 | A | 6.718 | 6.721 | 6.719 | 5.315 | 5.029 | 0.79 / 0.75 | delay-matched |
| sg13g2_nand2_1 | A | 3.749 | 3.748 | 3.749 | 2.733 | 2.622 | 0.73 / 0.70 | delay-matched |
| sg13g2_nand2_1 | B | 3.692 | 3.616 | 3.654 | 2.710 | 2.638 | 0.73 / 0.73 | delay-matched |
| sg13g2_xor2_1 | A | 5.811 | 5.917 | 5.864 | 5.203 | 4.957 | 0.90 / 0.84 | delay-matched |
| sg13g2_xor2_1 | B | 5.370 | 5.321 | 5.345 | 5.097 | 4.565 | 0.95 / 0.86 | delay-matched |
| sg13g2_and2_1 | A | 3.000 | 3.000 | 3.000 | 2.125 | 2.088 | 0.71 / 0.70 | delay-matched |
| sg13g2_and2_1 | B | 2.951 | 2.884 | 2.917 | 2.116 | 2.124 | 0.72 / 0.74 | delay-matched |
| sg13g2_mux2_1 | A0 | 3.524 | 3.524 | 3.524 | 2.464 | 2.412 | 0.70 / 0.68 | delay-matched |
| sg13g2_mux2_1 | A1 | 3.524 | 3.524 | 3.524 | 2.464 | 2.411 | 0.70 / 0.68 | delay-matched |
| sg13g2_mux2_1 | S | 6.130 | 6.128 | 6.129 | 4.713 | 4.530 | 0.77 / 0.74 | delay-matched |
| sg13g2_buf_8 | A | 9.686 | 9.691 | 9.688 | 7.501 | 7.111 | 0.77 / 0.73 | charge-based, held by signoff/pending |

Signoff (`signoff run signoff/sg13g2.toml`): SIGNOFF PASS sg13g2: 7 passed; not applicable: spec, goals
Median error against the kit's tables: 3.0 %.

## Runner costs before and after sessions

This section and the next are carried over from earlier reports, each naming its run.

`bench/sessions.py` at commit 185c2a7 on 2 cores: cells inv_2,nand2_1 of each kit from an empty cache with --jobs 2. The figures before come from the batch runner at commit 6c53a82, one `ngspice -b` process per deck, characterising inv_2 and nand2_1 of each kit from an empty cache with --jobs 2 on two other cores of the same machine, run at the same time as this benchmark and timed by /usr/bin/time -v.

| kit | cell | model loads before | model loads now | transient points per arc before | now | worker peak MB | ngspice session peak MB |
|---|---|---|---|---|---|---|---|
| sky130A | inv_2 | 29 | 1 | 540 | 532 | 101.5 | 104.7 |
| sky130A | nand2_1 | 45 | 1 | 428 | 466 | 102.8 | 132.0 |
| ihp-sg13g2 | inv_2 | 27 | 1 | 424 | 433 | 98.7 | 37.2 |
| ihp-sg13g2 | nand2_1 | 43 | 1 | 318 | 358 | 99.1 | 62.1 |

| kit | wall s of the run before | now | largest process MB before | now |
|---|---|---|---|---|
| sky130A | 388 | 308 | 97.1 | 132.0 |
| ihp-sg13g2 | 223 | 381 | 81.1 | 99.1 |

| kit | CPU s of the run before | now | ratio | of it loading models now | worker CPU s per point before | now | projected CI characterisation on 2 cores before | now | projected whole library before | now |
|---|---|---|---|---|---|---|---|---|---|---|
| sky130A | 762 | 468 | 1.63 | 12.5 | 0.273 | 0.158 | 16.9 min | 10.4 min | 33.9 min | 20.8 min |
| ihp-sg13g2 | 442 | 503 | 0.88 | 0.3 | 0.209 | 0.218 | 9.8 min | 11.2 min | 19.7 min | 22.3 min |

Both kits: CI characterisation 26.8 min before, 21.6 min now (ratio 1.24); whole library 53.5 min before, 43.2 min now (ratio 1.24).
The projections scale each run's CPU per arc, model loads included, to 16 arcs a kit (CI) and 32 (whole library), spread evenly over 2 cores. Worker CPU per point is the run's CPU over the points simulated.

| sg13g2_mux2_1 S-X-rise_A00_A11, one block of 80 points | ngspice session peak MB |
|---|---|
| destroy all after every point | 45.4 |
| plots kept | 178.5 |
ratio of the peaks: 3.9

## Characterisation throughput

`bench/throughput.py` at commit 594a038 on 2 cores (6,7): `bench/throughput.py --jobs 2 --out build/bench/throughput.md`. Each kit was characterised from an empty cache with --jobs 2, cells all.

| kit | cells | arcs | transient points simulated | ngspice sessions | blocks repeated within the run | wall s | ngspice CPU s | of it loading models | worker Python CPU s | cores | jobs |
|---|---|---|---|---|---|---|---|---|---|---|---|
| sky130A | 6 | 32 | 10391 | 10 | 3 | 785 | 1464 | 55.9 | 81 | 2 | 2 |
| ihp-sg13g2 | 6 | 32 | 8030 | 10 | 3 | 1010 | 1883 | 1.6 | 66 | 2 | 2 |

| kit | transients per s per core | transients per CPU s | model loads, share of CPU | worker CPU s per point | first slice estimate | ratio |
|---|---|---|---|---|---|---|
| sky130A | 6.62 | 6.73 | 0.036 | 0.143 | 0.11 | 1.30 |
| ihp-sg13g2 | 3.98 | 4.12 | 0.001 | 0.243 | 0.19 | 1.28 |

| kit | wall s | CI budget for its arcs, s | share of it | projected CI characterisation on 2 cores, min | share of the kit's half of CI |
|---|---|---|---|---|---|
| sky130A | 785 | 3600 | 0.22 | 6.4 | 0.21 |
| ihp-sg13g2 | 1010 | 3600 | 0.28 | 8.1 | 0.27 |

Both kits: projected CI characterisation 14.6 min, 0.24 of the 60-minute CI budget.
Transients per second per core are the points simulated over the wall time times the jobs. Worker CPU per point leaves the model loads out, as the first slice's estimate did (at commit b2f90d3 on 2 cores). The CI budget of 60 minutes is shared by the 32 arcs of the CI cells of both kits, and each kit's run is set against the share of its own arcs. This budget also covers the reference runs, signoff and the tests, and the wall time compares with it only at --jobs 2 on 2 cores. The projection spreads the run's CPU per arc, model loads included, over 16 arcs a kit and 2 cores.
