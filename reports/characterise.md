# Characterisation report

This report was written by `python -m numthreshwave.report` at commit b62ac77.
It reads each kit's characterise.csv and run.json, the last signoff output and the last session benchmark in build/, and runs nothing itself.
The transient points count every slew and load point of every arc, refinement centres, the load probe and the pin capacitance ramps included. A session is one ngspice process, so it is one load of the device models.
The refinement bound is half the arc bound (2.5 % or 1 ps, whichever is larger), so a share up to 2 is still inside the 5 % or 2 ps that signoff allows.

## sky130A

Command: `numthreshwave characterise --kit sky130A --cells inv_2,nand2_1 --out build/lib/sky130A --jobs 2` at commit b62ac77 with 2 workers, 235 s of wall time, 2 ngspice sessions, 54 blocks sent and 0 taken from the cache.

| cell | arcs | grids after refinement (slew x load) | transient points | sessions | blocks sent | worst centre error, share of the refinement bound | ngspice CPU s | of it loading | session peak MB |
|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__inv_2 | 2 | A-Y:15x16 | 1064 | 1 | 20 | 0.80 | 149 | 8.9 | 89 |
| sky130_fd_sc_hd__nand2_1 | 4 | A-Y:14x14 B-Y:14x14 | 1666 | 1 | 34 | 0.89 | 222 | 8.9 | 91 |

Signoff (`signoff run signoff/sky130hd.toml`): SIGNOFF OPEN sky130hd (not signed off): 6 passed; open: liberty; not applicable: spec, goals
Median error against the kit's tables: 6.1 %.

## ihp-sg13g2

Command: `numthreshwave characterise --kit ihp-sg13g2 --cells inv_2,nand2_1 --out build/lib/ihp-sg13g2 --jobs 2` at commit b62ac77 with 2 workers, 444 s of wall time, 2 ngspice sessions, 56 blocks sent and 0 taken from the cache.

| cell | arcs | grids after refinement (slew x load) | transient points | sessions | blocks sent | worst centre error, share of the refinement bound | ngspice CPU s | of it loading | session peak MB |
|---|---|---|---|---|---|---|---|---|---|
| sg13g2_inv_2 | 2 | A-Y:13x15 | 814 | 1 | 20 | 0.94 | 182 | 0.2 | 34 |
| sg13g2_nand2_1 | 4 | A-Y:12x13 B-Y:12x12 | 1236 | 1 | 36 | 0.96 | 433 | 0.3 | 50 |

Signoff (`signoff run signoff/sg13g2.toml`): SIGNOFF OPEN sg13g2 (not signed off): 6 passed; open: liberty; not applicable: spec, goals
Median error against the kit's tables: 6.0 %.

## Runner costs before and after sessions

`bench/sessions.py` at commit a98cc78 with uncommitted changes on 2 cores: cells inv_2,nand2_1 of each kit from an empty cache with --jobs 2. The figures before come from the batch runner at commit 6c53a82, one `ngspice -b` process per deck, characterising inv_2 and nand2_1 of each kit from an empty cache with --jobs 2 on two other cores of the same machine, run at the same time as this benchmark and timed by /usr/bin/time -v.

| kit | cell | model loads before | model loads now | transient points per arc before | now | worker peak MB | ngspice session peak MB |
|---|---|---|---|---|---|---|---|
| sky130A | inv_2 | 29 | 1 | 540 | 532 | 74.5 | 88.8 |
| sky130A | nand2_1 | 45 | 1 | 428 | 416 | 74.3 | 91.5 |
| ihp-sg13g2 | inv_2 | 27 | 1 | 424 | 407 | 71.6 | 34.3 |
| ihp-sg13g2 | nand2_1 | 43 | 1 | 318 | 309 | 72.3 | 50.5 |

| kit | wall s of the run before | now | largest process MB before | now |
|---|---|---|---|---|
| sky130A | 600 | 391 | 96.8 | 91.5 |
| ihp-sg13g2 | 307 | 467 | 80.8 | 72.3 |

| kit | worker s per point before | now | ratio | model load s | projected CI characterisation on 2 cores before | now | ratio | projected whole library before | now | ratio |
|---|---|---|---|---|---|---|---|---|---|---|
| sky130A | 0.175 | 0.160 | 1.10 | 10.6 | 26.5 min | 10.0 min | 2.64 | 52.9 min | 19.9 min | 2.66 |
| ihp-sg13g2 | 0.280 | 0.301 | 0.93 | 0.2 | 14.2 min | 13.7 min | 1.03 | 28.3 min | 27.4 min | 1.03 |

Both kits: CI characterisation 40.6 min before, 23.7 min now (ratio 1.71); whole library 81.2 min before, 47.3 min now (ratio 1.72).
The projections take the measured points per arc and worker seconds per point to 16 arcs a kit (CI) and 32 (whole library), with one model load a cell now and the measured loads per arc before, spread evenly over 2 cores.

| sg13g2_mux2_1 S-X-rise_A00_A11, one block of 80 points | ngspice session peak MB |
|---|---|
| destroy all after every point | 44.4 |
| plots kept | 171.2 |
ratio of the peaks: 3.9
