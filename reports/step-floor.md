`bench/step_floor.py` at commit 594a038: every arc of one input at a 5 ps slew, chained from a smaller load to the largest, each run twice in the cell's session from an empty cache, with the step floor (a 300th of the expected transition) and with the ramp bound alone. CPU is that of the ngspice session over the block of the two points, read from /proc, so the model load is left out.

| kit | cell | arc | load fF | delay ps | CPU s with the floor | without | ratio | largest crossing difference ps | % |
|---|---|---|---|---|---|---|---|---|---|
| sky130A | sky130_fd_sc_hd__xor2_1 | A-X-rise_B0 | 836 | 12694.9 | 1.27 | 34.49 | 27.2 | -0.170 | -0.0011 |
| sky130A | sky130_fd_sc_hd__xor2_1 | A-X-fall_B0 | 836 | 2792.6 | 1.03 | 5.57 | 5.4 | -0.027 | -0.0010 |
| sky130A | sky130_fd_sc_hd__xor2_1 | A-X-rise_B1 | 836 | 12704.1 | 1.20 | 29.98 | 25.0 | -0.850 | -0.0021 |
| sky130A | sky130_fd_sc_hd__xor2_1 | A-X-fall_B1 | 836 | 4498.5 | 0.78 | 8.49 | 10.9 | -0.011 | -0.0025 |
| sky130A | sky130_fd_sc_hd__buf_8 | A-X-rise | 2200 | 2072.3 | 1.97 | 9.89 | 5.0 | -0.012 | -0.0003 |
| sky130A | sky130_fd_sc_hd__buf_8 | A-X-fall | 2200 | 970.6 | 2.11 | 5.57 | 2.6 | -0.010 | -0.0009 |
| ihp-sg13g2 | sg13g2_xor2_1 | A-X-rise_B0 | 900 | 5222.2 | 1.74 | 34.20 | 19.7 | -0.160 | -0.0016 |
| ihp-sg13g2 | sg13g2_xor2_1 | A-X-fall_B0 | 900 | 2064.2 | 1.89 | 9.85 | 5.2 | -0.014 | -0.0003 |
| ihp-sg13g2 | sg13g2_xor2_1 | A-X-rise_B1 | 900 | 5208.5 | 1.67 | 31.46 | 18.8 | -0.220 | -0.0019 |
| ihp-sg13g2 | sg13g2_xor2_1 | A-X-fall_B1 | 900 | 3692.9 | 1.96 | 22.93 | 11.7 | -0.070 | -0.0007 |
| ihp-sg13g2 | sg13g2_buf_8 | A-X-rise | 2900 | 1042.7 | 1.66 | 3.71 | 2.2 | -0.022 | -0.0006 |
| ihp-sg13g2 | sg13g2_buf_8 | A-X-fall | 2900 | 852.2 | 1.82 | 2.52 | 1.4 | -0.005 | -0.0004 |
