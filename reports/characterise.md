# Characterisation report

This report was written by `python -m numthreshwave.report` from the build of commit ac01dc6.
It reads each kit's characterise.csv and run.json and the last signoff output in build/, and runs nothing itself.
The transient points count every slew and load point of every arc, refinement centres included.
The refinement bound is half the arc bound (2.5 % or 1 ps, whichever is larger), so a share up to 2 is still inside the 5 % or 2 ps that signoff allows.

## sky130A

Command: `numthreshwave characterise --kit sky130A --cells inv_2,nand2_1 --out build/lib/sky130A --jobs 2` with 2 workers, 527 s of wall time, 74 ngspice runs of which 0 came from the cache.

| cell | arcs | grids after refinement (slew x load) | transient points | ngspice runs | worst centre error, share of the refinement bound |
|---|---|---|---|---|---|
| sky130_fd_sc_hd__inv_2 | 2 | A-Y:15x16 | 1080 | 29 | 0.80 |
| sky130_fd_sc_hd__nand2_1 | 4 | A-Y:14x14 B-Y:14x14 | 1712 | 45 | 0.89 |

Signoff (`signoff run signoff/sky130hd.toml`): SIGNOFF OPEN sky130hd (not signed off): 6 passed; open: liberty; not applicable: spec, goals
Median error against the kit's tables: 6.1 %.

## ihp-sg13g2

Command: `numthreshwave characterise --kit ihp-sg13g2 --cells inv_2,nand2_1 --out build/lib/ihp-sg13g2 --jobs 2` with 2 workers, 335 s of wall time, 70 ngspice runs of which 0 came from the cache.

| cell | arcs | grids after refinement (slew x load) | transient points | ngspice runs | worst centre error, share of the refinement bound |
|---|---|---|---|---|---|
| sg13g2_inv_2 | 2 | A-Y:13x15 | 848 | 27 | 0.94 |
| sg13g2_nand2_1 | 4 | A-Y:12x13 B-Y:12x12 | 1272 | 43 | 0.96 |

Signoff (`signoff run signoff/sg13g2.toml`): SIGNOFF OPEN sg13g2 (not signed off): 6 passed; open: liberty; not applicable: spec, goals
Median error against the kit's tables: 6.0 %.
