# Characterisation report

This report was written by `python -m numthreshwave.report` at commit 185c2a7.
It reads each kit's characterise.csv and run.json, the last signoff output and the last session benchmark in build/, and runs nothing itself.
The transient points count every slew and load point of every arc, refinement centres, the load probe and the pin capacitance ramps included. A session is one ngspice process, so it is one load of the device models.
The refinement bound is half the arc bound (2.5 % or 1 ps, whichever is larger), so a share up to 2 is still inside the 5 % or 2 ps that signoff allows.

## sky130A

Command: `numthreshwave characterise --kit sky130A --cells inv_2,nand2_1 --out build/lib/sky130A --jobs 2` at commit 9a2023d with 2 workers, 320 s of wall time, 2 ngspice sessions, 73 blocks sent and 0 taken from the cache.

| cell | arcs | grids after refinement (slew x load) | transient points | sessions | blocks sent | worst centre error, share of the refinement bound | ngspice CPU s | of it loading | session peak MB |
|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__inv_2 | 2 | A-Y:15x16 | 1064 | 1 | 24 | 0.90 | 133 | 6.6 | 105 |
| sky130_fd_sc_hd__nand2_1 | 4 | A-Y:14x16 B-Y:14x15 | 1864 | 1 | 49 | 0.89 | 306 | 6.6 | 132 |

Signoff (`signoff run signoff/sky130hd.toml`): SIGNOFF OPEN sky130hd (not signed off): 6 passed; open: liberty; not applicable: spec, goals
Median error against the kit's tables: 6.3 %.

## ihp-sg13g2

Command: `numthreshwave characterise --kit ihp-sg13g2 --cells inv_2,nand2_1 --out build/lib/ihp-sg13g2 --jobs 2` at commit 9a2023d with 2 workers, 418 s of wall time, 2 ngspice sessions, 67 blocks sent and 0 taken from the cache.

| cell | arcs | grids after refinement (slew x load) | transient points | sessions | blocks sent | worst centre error, share of the refinement bound | ngspice CPU s | of it loading | session peak MB |
|---|---|---|---|---|---|---|---|---|---|
| sg13g2_inv_2 | 2 | A-Y:13x16 | 866 | 1 | 24 | 0.94 | 128 | 0.1 | 37 |
| sg13g2_nand2_1 | 4 | A-Y:12x15 B-Y:12x14 | 1430 | 1 | 43 | 0.96 | 407 | 0.1 | 64 |

Signoff (`signoff run signoff/sg13g2.toml`): SIGNOFF OPEN sg13g2 (not signed off): 6 passed; open: liberty; not applicable: spec, goals
Median error against the kit's tables: 6.0 %.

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
