`bench/step_floor.py` at commit 59618f3 with uncommitted changes: every arc of one input at a 5 ps slew, chained from a smaller load to the largest, each run twice in the cell's session from an empty cache, with the step floor (a 1000th of the expected transition) and with the ramp bound alone. CPU is that of the ngspice session over the block of the two points, read from /proc, so the model load is left out.

| kit | cell | arc | load fF | delay ps | CPU s with the floor | without | ratio | largest crossing difference ps | % |
|---|---|---|---|---|---|---|---|---|---|
| sky130A | sky130_fd_sc_hd__xor2_1 | A-X-rise_B0 | 836 | 12694.9 | 4.73 | 35.89 | 7.6 | -0.030 | -0.0001 |
| sky130A | sky130_fd_sc_hd__xor2_1 | A-X-fall_B0 | 836 | 2792.6 | 3.78 | 6.82 | 1.8 | -0.008 | -0.0006 |
| sky130A | sky130_fd_sc_hd__xor2_1 | A-X-rise_B1 | 836 | 12704.1 | 4.14 | 40.83 | 9.9 | -0.060 | -0.0006 |
| sky130A | sky130_fd_sc_hd__xor2_1 | A-X-fall_B1 | 836 | 4498.5 | 3.40 | 14.01 | 4.1 | -0.001 | -0.0000 |
| sky130A | sky130_fd_sc_hd__buf_8 | A-X-rise | 2200 | 2072.3 | 8.72 | 14.69 | 1.7 | -0.001 | -0.0000 |
| sky130A | sky130_fd_sc_hd__buf_8 | A-X-fall | 2200 | 970.6 | 5.18 | 7.60 | 1.5 | +0.000 | +0.0000 |
| ihp-sg13g2 | sg13g2_xor2_1 | A-X-rise_B0 | 900 | 5222.2 | 9.69 | 38.68 | 4.0 | -0.020 | -0.0002 |
| ihp-sg13g2 | sg13g2_xor2_1 | A-X-fall_B0 | 900 | 2064.2 | 5.31 | 12.79 | 2.4 | +0.012 | +0.0005 |
| ihp-sg13g2 | sg13g2_xor2_1 | A-X-rise_B1 | 900 | 5208.5 | 9.60 | 30.53 | 3.2 | -0.012 | -0.0002 |
| ihp-sg13g2 | sg13g2_xor2_1 | A-X-fall_B1 | 900 | 3692.9 | 7.02 | 18.26 | 2.6 | +0.010 | +0.0001 |
| ihp-sg13g2 | sg13g2_buf_8 | A-X-rise | 2900 | 1042.7 | 5.45 | 3.98 | 0.7 | +0.000 | +0.0000 |
| ihp-sg13g2 | sg13g2_buf_8 | A-X-fall | 2900 | 852.2 | 2.62 | 2.11 | 0.8 | +0.000 | +0.0000 |
