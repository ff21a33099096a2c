# Characterisation report

This report was written by `python -m numthreshwave.report` at commit 0beca4e.
It reads each kit's characterise.csv and run.json, the last signoff output and the last session and throughput benchmarks in build/, and runs nothing itself.
Both kits were characterised by `make characterise JOBS=6` in a clean clone of commit 0beca4e on an 8-core machine, from an empty cache, with no other run on the machine. The signoff lines come from `make signoff` on these Liberty files in the same clone, run after the sweep. Every Liberty file equals the committed sample byte for byte, and every table and Liberty file equals that of a characterisation of commit 3152080 from an empty cache in another clone.
Each cell's time, sessions and blocks include the calibration of its C_o, which runs after its tables are written: one reference session and one small-signal session per output. The transient points count the characterisation alone.
The transient points count every slew and load point of every arc, refinement centres, the load probe and the pin capacitance ramps included. A session is one ngspice process, so it is one load of the device models.
The refinement bound is half the arc bound (2.5 % or 1 ps, whichever is larger), so a share up to 2 is still inside the 5 % or 2 ps that signoff allows.

## sky130A

Command: `numthreshwave characterise --kit sky130A --cells inv_2,nand2_1,xor2_1,and2_4,mux2_1,buf_8 --out build/lib/sky130A --jobs 6` at commit 0beca4e with 6 workers, 303 s of wall time, 22 ngspice sessions, 364 blocks sent and 1 taken from the cache.

| cell | arcs | grids after refinement (slew x load) | transient points | sessions | blocks sent | worst centre error, share of the refinement bound | ngspice CPU s | of it loading | session peak MB |
|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__inv_2 | 2 | A-Y:15x16 | 1094 | 3 | 27 | 1.05 | 68 | 0.8 | 49 |
| sky130_fd_sc_hd__nand2_1 | 4 | A-Y:14x16 B-Y:14x15 | 1918 | 4 | 51 | 0.89 | 105 | 0.9 | 45 |
| sky130_fd_sc_hd__xor2_1 | 8 | A-X:11x14 B-X:12x14 | 2684 | 4 | 84 | 0.80 | 301 | 1.1 | 62 |
| sky130_fd_sc_hd__and2_4 | 4 | A-X:10x13 B-X:10x13 | 1040 | 4 | 45 | 0.99 | 155 | 1.1 | 42 |
| sky130_fd_sc_hd__mux2_1 | 12 | A0-X:10x13 A1-X:10x13 S-X:10x13 | 3128 | 4 | 134 | 0.80 | 442 | 1.0 | 82 |
| sky130_fd_sc_hd__buf_8 | 2 | A-X:10x14 | 572 | 3 | 23 | 0.92 | 141 | 0.9 | 53 |

| cell | output | max_capacitance fF | solved range: total fF | R ohm | Cn fF | load axis top fF |
|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__inv_2 | Y | 282.4 | 600.0 | 2000 | 0.5 | 2997 |
| sky130_fd_sc_hd__nand2_1 | Y | 140.2 | 600.0 | 2000 | 0.5 | 1426 |
| sky130_fd_sc_hd__xor2_1 | X | 69.7 | 600.0 | 2000 | 0.5 | 1822 |
| sky130_fd_sc_hd__and2_4 | X | 567.6 | 600.0 | 2000 | 0.5 | 6081 |
| sky130_fd_sc_hd__mux2_1 | X | 142.1 | 600.0 | 2000 | 0.5 | 1829 |
| sky130_fd_sc_hd__buf_8 | X | 1137.8 | 1137.8 | 1400 | 0.5 | 16129 |

Signoff (`signoff run signoff/sky130hd.toml`): SIGNOFF PASS sky130hd: 7 passed; not applicable: spec, goals
Median error against the kit's tables: 13.4 %.

## ihp-sg13g2

Command: `numthreshwave characterise --kit ihp-sg13g2 --cells inv_2,nand2_1,xor2_1,and2_1,mux2_1,buf_8 --out build/lib/ihp-sg13g2 --jobs 6` at commit 0beca4e with 6 workers, 568 s of wall time, 22 ngspice sessions, 333 blocks sent and 1 taken from the cache.

| cell | arcs | grids after refinement (slew x load) | transient points | sessions | blocks sent | worst centre error, share of the refinement bound | ngspice CPU s | of it loading | session peak MB |
|---|---|---|---|---|---|---|---|---|---|
| sg13g2_inv_2 | 2 | A-Y:15x16 | 1060 | 3 | 29 | 1.08 | 81 | 0.6 | 39 |
| sg13g2_nand2_1 | 4 | A-Y:12x15 B-Y:12x14 | 1456 | 4 | 53 | 0.96 | 121 | 0.7 | 32 |
| sg13g2_xor2_1 | 8 | A-X:10x14 B-X:12x14 | 2516 | 4 | 88 | 0.97 | 577 | 0.8 | 48 |
| sg13g2_and2_1 | 4 | A-X:8x13 B-X:8x13 | 760 | 4 | 37 | 0.94 | 122 | 0.6 | 23 |
| sg13g2_mux2_1 | 12 | A0-X:8x13 A1-X:8x13 S-X:8x13 | 2280 | 4 | 102 | 0.96 | 773 | 0.7 | 52 |
| sg13g2_buf_8 | 2 | A-X:9x13 | 452 | 3 | 24 | 0.98 | 75 | 0.6 | 26 |

| cell | output | max_capacitance fF | solved range: total fF | R ohm | Cn fF | load axis top fF |
|---|---|---|---|---|---|---|
| sg13g2_inv_2 | Y | 734.3 | 734.3 | 2000 | 0.5 | 5116 |
| sg13g2_nand2_1 | Y | 270.7 | 600.0 | 2000 | 0.5 | 1613 |
| sg13g2_xor2_1 | X | 179.2 | 600.0 | 2000 | 0.5 | 2266 |
| sg13g2_and2_1 | X | 372.3 | 600.0 | 2000 | 0.5 | 2275 |
| sg13g2_mux2_1 | X | 372.4 | 600.0 | 2000 | 0.5 | 2257 |
| sg13g2_buf_8 | X | 2985.0 | 2985.0 | 1022 | 0.5 | 43735 |

Signoff (`signoff run signoff/sg13g2.toml`): SIGNOFF PASS sg13g2: 7 passed; not applicable: spec, goals
Median error against the kit's tables: 2.8 %.

## Cost of the C_o calibration

Each arc's C_o is fitted on six reference points of its own (three pi loads at 50 ps and 800 ps), and each output's small-signal capacitance is read at 11 biases for every arc's final input state (see the user guide, Output capacitance C_o). The lines below come from the log of the same run. The time is the worker's wall time for the cell's calibration, ngspice and the fit together.

| kit | cell | arcs | sessions | blocks sent | seconds |
|---|---|---|---|---|---|
| sky130A | sky130_fd_sc_hd__inv_2 | 2 | 2 | 3 | 2 |
| sky130A | sky130_fd_sc_hd__nand2_1 | 4 | 2 | 5 | 4 |
| sky130A | sky130_fd_sc_hd__buf_8 | 2 | 2 | 3 | 5 |
| sky130A | sky130_fd_sc_hd__and2_4 | 4 | 2 | 5 | 5 |
| sky130A | sky130_fd_sc_hd__xor2_1 | 8 | 2 | 9 | 6 |
| sky130A | sky130_fd_sc_hd__mux2_1 | 12 | 2 | 13 | 11 |
| ihp-sg13g2 | sg13g2_inv_2 | 2 | 2 | 3 | 3 |
| ihp-sg13g2 | sg13g2_buf_8 | 2 | 2 | 3 | 7 |
| ihp-sg13g2 | sg13g2_nand2_1 | 4 | 2 | 5 | 7 |
| ihp-sg13g2 | sg13g2_and2_1 | 4 | 2 | 5 | 9 |
| ihp-sg13g2 | sg13g2_xor2_1 | 8 | 2 | 9 | 19 |
| ihp-sg13g2 | sg13g2_mux2_1 | 12 | 2 | 13 | 38 |

On the CI cells the calibration took 17 s of worker time on sky130A and 36 s on ihp-sg13g2.

The sections below are carried over from the report committed at 443d81c, which described `make characterise` at 0059945, and were not measured again.

## Cost of the centre checks

A centre check is read for its delay and transition alone, so it is now measured only up to 0.9 of the swing and stopped where its grid cell's larger load passes 0.95 (see the user guide, Centre checks). The axes, the grids and every refinement decision stay as they were, and only the cost of a check falls. A centre that later becomes a grid point is simulated again as a table point, which adds a few points. The CI cells were characterised side by side with `make characterise-ci JOBS=2` from an empty cache, the code of commit 36226f0 on cores 4 and 5 and that of commit 60439d0 on cores 6 and 7 of the same machine at the same time.

| kit | cell | transient points before | now | ngspice CPU s before | now |
|---|---|---|---|---|---|
| sky130A | sky130_fd_sc_hd__inv_2 | 1058 | 1094 | 136 | 78 |
| sky130A | sky130_fd_sc_hd__nand2_1 | 1866 | 1918 | 199 | 161 |
| sky130A | sky130_fd_sc_hd__xor2_1 | 2660 | 2684 | 381 | 310 |
| sky130A | sky130_fd_sc_hd__buf_8 | 568 | 572 | 243 | 176 |
| ihp-sg13g2 | sg13g2_inv_2 | 1026 | 1060 | 140 | 103 |
| ihp-sg13g2 | sg13g2_nand2_1 | 1432 | 1456 | 199 | 197 |
| ihp-sg13g2 | sg13g2_xor2_1 | 2496 | 2516 | 1161 | 646 |
| ihp-sg13g2 | sg13g2_buf_8 | 452 | 452 | 136 | 89 |

| kit | wall s before | now |
|---|---|---|
| sky130A | 568 | 450 |
| ihp-sg13g2 | 877 | 613 |
| both | 1446 | 1064 |

Per cell the CPU is noisy on a shared machine, and an earlier side-by-side run of the first version of the change measured IHP nand2_1 at 1.15 times its CPU before while both kits fell by 24 % and 27 %.

## Cost of the longer load axes

This section is carried over from the report at commit af64254, which measured the change of the load axes at commit a409b49.

The load axis now reaches past `max_capacitance` to the Cd,p of the solved range's worst shapes, so the axes of weak cells are 2 to 4 times longer than before, and those of the buffers 7 to 15 times. The number of points hardly changes, since the axis keeps its 16-point limit. The CI cells were characterised with `--jobs 2` from an empty cache by the code of commit c003fa4 (before) and of commit a409b49 (now), each kit and version on two cores of its own, all four runs at once on the 8-core machine. Both versions therefore ran under the same load, which roughly doubles CPU times against an idle machine.

| kit | cell | points before | now | ngspice CPU s before | now | Python CPU s before | now |
|---|---|---|---|---|---|---|---|
| sky130A | sky130_fd_sc_hd__inv_2 | 1064 | 1058 | 147 | 160 | 13 | 22 |
| sky130A | sky130_fd_sc_hd__nand2_1 | 1864 | 1866 | 232 | 241 | 28 | 51 |
| sky130A | sky130_fd_sc_hd__xor2_1 | 2664 | 2660 | 572 | 608 | 45 | 87 |
| sky130A | sky130_fd_sc_hd__buf_8 | 488 | 568 | 241 | 294 | 7 | 16 |
| ihp-sg13g2 | sg13g2_inv_2 | 866 | 1026 | 127 | 159 | 11 | 20 |
| ihp-sg13g2 | sg13g2_nand2_1 | 1430 | 1432 | 264 | 283 | 23 | 42 |
| ihp-sg13g2 | sg13g2_xor2_1 | 2500 | 2496 | 1270 | 1387 | 39 | 75 |
| ihp-sg13g2 | sg13g2_buf_8 | 382 | 452 | 122 | 161 | 5 | 14 |

The wall time of the CI cells grew from 680 s to 794 s on sky130A (1.17 times) and from 1019 s to 1105 s on ihp-sg13g2 (1.08 times). The Python time is the MVTM pre-pass, which solves the worst shapes at every slew. Commit b7d372d, after this measurement, reuses the solves of the range choice in the first extension round and leaves the axis loads to the final check, which removes part of it.

The sections below are carried over from the report at commit c003fa4. Their benchmarks were not run again for this report, and they describe the load axes and centre checks before these changes.

## Runner costs before and after sessions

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
