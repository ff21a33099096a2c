# Characterisation report

This report was written by `python -m numthreshwave.report` at commit c11c261.
It reads each kit's characterise.csv and run.json, the last signoff output and the last session and throughput benchmarks in build/, and runs nothing itself.
Both kits were characterised by `make characterise JOBS=8` at commit 915edf1 on an 8-core machine, from an empty cache, with short path runs beside it. The signoff lines come from `make signoff` at commit f385aaf on these Liberty files in the same checkout, run after the characterisation. Every Liberty file equals the committed sample byte for byte.
Each cell's time, sessions and blocks include the calibration of its C_o, which runs after its tables are written (one reference session and one small-signal session per output), the delay matching of its inputs (one session per input, eight transients each), the starting band and the holding characteristic.
The transient points count every slew and load point of every arc, refinement centres, the load probe and the pin capacitance ramps included. A session is one ngspice process, so it is one load of the device models.
The refinement bound is half the arc bound (2.5 % or 1 ps, whichever is larger), so a share up to 2 is still inside the 5 % or 2 ps that signoff allows.

## sky130A

Command: `numthreshwave characterise --kit sky130A --cells inv_2,nand2_1,xor2_1,and2_4,mux2_1,buf_8 --out build/lib/sky130A --jobs 8` at commit 915edf1 with 8 workers, 342 s of wall time, 49 ngspice sessions, 414 blocks sent and 0 taken from the cache.

| cell | arcs | grids after refinement (slew x load) | transient points | sessions | blocks sent | worst centre error, share of the refinement bound | ngspice CPU s | of it loading | session peak MB |
|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__inv_2 | 2 | A-Y:15x16 | 1094 | 6 | 31 | 1.05 | 73 | 2.2 | 150 |
| sky130_fd_sc_hd__nand2_1 | 4 | A-Y:14x16 B-Y:14x15 | 1918 | 9 | 58 | 0.89 | 119 | 3.1 | 149 |
| sky130_fd_sc_hd__xor2_1 | 8 | A-X:11x14 B-X:12x14 | 2684 | 9 | 96 | 0.80 | 338 | 6.2 | 265 |
| sky130_fd_sc_hd__and2_4 | 4 | A-X:10x13 B-X:10x13 | 1040 | 9 | 52 | 0.99 | 184 | 4.5 | 201 |
| sky130_fd_sc_hd__mux2_1 | 12 | A0-X:10x13 A1-X:10x13 S-X:10x13 | 3128 | 10 | 150 | 0.80 | 495 | 6.8 | 292 |
| sky130_fd_sc_hd__buf_8 | 2 | A-X:10x14 | 572 | 6 | 27 | 0.92 | 146 | 2.5 | 266 |

| cell | output | max_capacitance fF | solved range: total fF | R ohm | Cn fF | load axis top fF |
|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__inv_2 | Y | 282.4 | 600.0 | 2000 | 0.5 | 2997 |
| sky130_fd_sc_hd__nand2_1 | Y | 140.2 | 600.0 | 2000 | 0.5 | 1426 |
| sky130_fd_sc_hd__xor2_1 | X | 69.7 | 600.0 | 2000 | 0.5 | 1822 |
| sky130_fd_sc_hd__and2_4 | X | 567.6 | 600.0 | 2000 | 0.5 | 6081 |
| sky130_fd_sc_hd__mux2_1 | X | 142.1 | 600.0 | 2000 | 0.5 | 1829 |
| sky130_fd_sc_hd__buf_8 | X | 1137.8 | 1137.8 | 1400 | 0.5 | 16129 |

Input capacitance: `capacitance` is the charge over the swing (mean of both edges), and `rise_capacitance` and `fall_capacitance` are the delay-matched values. An inv_2 of the kit drives 1, 2, 4 copies of the pin in every side state from ramps of 5, 20, 300, 1500 ps, and the written value balances the largest delay errors either way, each as a share of the gate-delay bound. The worst situation of each edge gives its error, the delay into the real pins, the share of the bound, the copies, the ramp and the side state.

| cell | input | charge rise fF | charge fall fF | written capacitance fF | rise_capacitance fF | fall_capacitance fF | matched over charge, rise / fall | worst rise | worst fall |
|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__inv_2 | A | 4.113 | 4.112 | 4.112 | 3.934 | 3.295 | 0.96 / 0.80 | +2.13 ps of 25.6 ps (+1.07), 1 at 5 ps | -0.69 ps of 42.2 ps (-0.33), 2 at 1500 ps |
| sky130_fd_sc_hd__nand2_1 | A | 2.056 | 2.056 | 2.056 | 1.842 | 1.638 | 0.90 / 0.80 | +1.28 ps of 25.4 ps (+0.64), 2 at 5 ps B=1 | +0.97 ps of 17.2 ps (+0.48), 4 at 5 ps B=1 |
| sky130_fd_sc_hd__nand2_1 | B | 2.022 | 1.998 | 2.010 | 1.887 | 1.651 | 0.93 / 0.83 | +1.27 ps of 40.3 ps (+0.63), 4 at 5 ps A=1 | +0.42 ps of 17.8 ps (+0.21), 4 at 5 ps A=1 |
| sky130_fd_sc_hd__xor2_1 | A | 3.846 | 3.824 | 3.835 | 3.779 | 3.307 | 0.98 / 0.86 | -11.25 ps of 512.1 ps (-0.44), 4 at 1500 ps B=1 | +0.63 ps of 41.1 ps (+0.31), 2 at 1500 ps B=1 |
| sky130_fd_sc_hd__xor2_1 | B | 3.314 | 3.353 | 3.334 | 3.303 | 2.984 | 1.00 / 0.89 | -6.41 ps of 69.2 ps (-1.85), 4 at 5 ps A=0 | -5.34 ps of 37.9 ps (-2.67), 2 at 1500 ps A=1 |
| sky130_fd_sc_hd__and2_4 | A | 2.056 | 2.056 | 2.056 | 1.882 | 1.646 | 0.92 / 0.80 | -4.03 ps of 395.4 ps (-0.20), 4 at 1500 ps B=1 | +0.44 ps of 17.7 ps (+0.22), 4 at 5 ps B=1 |
| sky130_fd_sc_hd__and2_4 | B | 2.022 | 1.998 | 2.010 | 1.928 | 1.656 | 0.95 / 0.83 | +0.92 ps of 41.3 ps (+0.45), 4 at 5 ps A=1 | +0.29 ps of 23.4 ps (+0.14), 4 at 20 ps A=1 |
| sky130_fd_sc_hd__mux2_1 | A0 | 1.090 | 1.090 | 1.090 | 0.898 | 0.902 | 0.82 / 0.83 | -6.27 ps of 320.5 ps (-0.39), 4 at 1500 ps A1=1 S=0 | -0.63 ps of -5.1 ps (-0.32), 4 at 1500 ps A1=1 S=0 |
| sky130_fd_sc_hd__mux2_1 | A1 | 1.090 | 1.090 | 1.090 | 0.898 | 0.902 | 0.82 / 0.83 | -6.26 ps of 320.5 ps (-0.39), 4 at 1500 ps A0=1 S=1 | +0.63 ps of 12.6 ps (+0.32), 4 at 5 ps A0=0 S=1 |
| sky130_fd_sc_hd__mux2_1 | S | 2.142 | 2.133 | 2.137 | 1.876 | 1.824 | 0.88 / 0.86 | -13.42 ps of 404.4 ps (-0.66), 4 at 1500 ps A0=0 A1=1 | +0.47 ps of 24.3 ps (+0.24), 4 at 20 ps A0=1 A1=0 |
| sky130_fd_sc_hd__buf_8 | A | 6.169 | 6.169 | 6.169 | 5.758 | 4.949 | 0.93 / 0.80 | -12.47 ps of 600.9 ps (-0.42), 4 at 1500 ps | +0.48 ps of 39.1 ps (+0.24), 4 at 5 ps |

Signoff (`signoff run signoff/sky130hd.toml`): SIGNOFF PASS sky130hd: 7 passed; not applicable: spec, goals
Median error against the kit's tables: 13.1 %.

## ihp-sg13g2

Command: `numthreshwave characterise --kit ihp-sg13g2 --cells inv_2,nand2_1,xor2_1,and2_1,mux2_1,buf_8 --out build/lib/ihp-sg13g2 --jobs 8` at commit f385aaf with 8 workers, 580 s of wall time, 49 ngspice sessions, 383 blocks sent and 0 taken from the cache.

| cell | arcs | grids after refinement (slew x load) | transient points | sessions | blocks sent | worst centre error, share of the refinement bound | ngspice CPU s | of it loading | session peak MB |
|---|---|---|---|---|---|---|---|---|---|
| sg13g2_inv_2 | 2 | A-Y:15x16 | 1060 | 6 | 33 | 1.08 | 69 | 1.1 | 39 |
| sg13g2_nand2_1 | 4 | A-Y:12x15 B-Y:12x14 | 1456 | 9 | 60 | 0.96 | 141 | 1.8 | 32 |
| sg13g2_xor2_1 | 8 | A-X:10x14 B-X:12x14 | 2516 | 9 | 100 | 0.97 | 577 | 2.8 | 48 |
| sg13g2_and2_1 | 4 | A-X:8x13 B-X:8x13 | 760 | 9 | 44 | 0.94 | 138 | 1.6 | 28 |
| sg13g2_mux2_1 | 12 | A0-X:8x13 A1-X:8x13 S-X:8x13 | 2280 | 10 | 118 | 0.96 | 812 | 3.4 | 53 |
| sg13g2_buf_8 | 2 | A-X:9x13 | 452 | 6 | 28 | 0.98 | 71 | 1.2 | 26 |

| cell | output | max_capacitance fF | solved range: total fF | R ohm | Cn fF | load axis top fF |
|---|---|---|---|---|---|---|
| sg13g2_inv_2 | Y | 734.3 | 734.3 | 2000 | 0.5 | 5116 |
| sg13g2_nand2_1 | Y | 270.7 | 600.0 | 2000 | 0.5 | 1613 |
| sg13g2_xor2_1 | X | 179.2 | 600.0 | 2000 | 0.5 | 2266 |
| sg13g2_and2_1 | X | 372.3 | 600.0 | 2000 | 0.5 | 2275 |
| sg13g2_mux2_1 | X | 372.4 | 600.0 | 2000 | 0.5 | 2257 |
| sg13g2_buf_8 | X | 2985.0 | 2985.0 | 1022 | 0.5 | 43735 |

Input capacitance: `capacitance` is the charge over the swing (mean of both edges), and `rise_capacitance` and `fall_capacitance` are the delay-matched values. An inv_2 of the kit drives 1, 2, 4 copies of the pin in every side state from ramps of 5, 20, 300, 1500 ps, and the written value balances the largest delay errors either way, each as a share of the gate-delay bound. The worst situation of each edge gives its error, the delay into the real pins, the share of the bound, the copies, the ramp and the side state.

| cell | input | charge rise fF | charge fall fF | written capacitance fF | rise_capacitance fF | fall_capacitance fF | matched over charge, rise / fall | worst rise | worst fall |
|---|---|---|---|---|---|---|---|---|---|
| sg13g2_inv_2 | A | 6.718 | 6.721 | 6.719 | 5.139 | 4.976 | 0.77 / 0.74 | +1.60 ps of 37.4 ps (+0.80), 4 at 5 ps | -10.40 ps of 279.6 ps (-0.74), 4 at 1500 ps |
| sg13g2_nand2_1 | A | 3.749 | 3.748 | 3.749 | 2.725 | 2.655 | 0.73 / 0.71 | +1.18 ps of 24.3 ps (+0.59), 4 at 5 ps B=1 | +1.38 ps of 19.7 ps (+0.69), 4 at 5 ps B=1 |
| sg13g2_nand2_1 | B | 3.692 | 3.616 | 3.654 | 2.795 | 2.683 | 0.76 / 0.74 | -6.38 ps of 191.1 ps (-0.67), 4 at 1500 ps A=1 | -4.03 ps of 204.9 ps (-0.39), 4 at 1500 ps A=1 |
| sg13g2_xor2_1 | A | 5.811 | 5.917 | 5.864 | 5.144 | 4.911 | 0.89 / 0.83 | -7.31 ps of 265.6 ps (-0.55), 4 at 1500 ps B=1 | +1.12 ps of 36.5 ps (+0.56), 4 at 20 ps B=1 |
| sg13g2_xor2_1 | B | 5.370 | 5.321 | 5.345 | 4.689 | 4.386 | 0.87 / 0.82 | -16.17 ps of 261.5 ps (-1.24), 4 at 1500 ps A=0 | -9.91 ps of 263.1 ps (-0.75), 4 at 1500 ps A=1 |
| sg13g2_and2_1 | A | 3.000 | 3.000 | 3.000 | 2.153 | 2.138 | 0.72 / 0.71 | -3.37 ps of 164.2 ps (-0.41), 4 at 1500 ps B=1 | -4.11 ps of 185.5 ps (-0.44), 4 at 1500 ps B=1 |
| sg13g2_and2_1 | B | 2.951 | 2.884 | 2.917 | 2.223 | 2.166 | 0.75 / 0.75 | -4.62 ps of 168.1 ps (-0.55), 4 at 1500 ps A=1 | -2.37 ps of 184.8 ps (-0.26), 4 at 1500 ps A=1 |
| sg13g2_mux2_1 | A0 | 3.524 | 3.524 | 3.524 | 2.485 | 2.428 | 0.71 / 0.69 | +1.29 ps of 22.8 ps (+0.64), 4 at 5 ps A1=1 S=0 | +0.94 ps of 19.2 ps (+0.47), 4 at 5 ps A1=0 S=0 |
| sg13g2_mux2_1 | A1 | 3.524 | 3.524 | 3.524 | 2.485 | 2.428 | 0.71 / 0.69 | +1.29 ps of 22.8 ps (+0.64), 4 at 5 ps A0=1 S=1 | -4.63 ps of 196.5 ps (-0.47), 4 at 1500 ps A0=0 S=1 |
| sg13g2_mux2_1 | S | 6.130 | 6.128 | 6.129 | 4.674 | 4.573 | 0.76 / 0.75 | -9.32 ps of 254.2 ps (-0.73), 4 at 1500 ps A0=0 A1=1 | -7.61 ps of 266.0 ps (-0.57), 4 at 1500 ps A0=0 A1=1 |
| sg13g2_buf_8 | A | 9.686 | 9.691 | 9.688 | 7.329 | 7.020 | 0.76 / 0.72 | +0.87 ps of 29.9 ps (+0.43), 2 at 5 ps | +0.74 ps of 39.7 ps (+0.37), 4 at 5 ps |

Signoff (`signoff run signoff/sg13g2.toml`): SIGNOFF OPEN sg13g2 (not signed off): 6 passed; open: arcs; not applicable: spec, goals
Median error against the kit's tables: 3.0 %.
