# Characterisation report

This report was written by `python -m numthreshwave.report` at commit 09a9b35.
It reads each kit's characterise.csv and run.json, the last signoff output and the last session and throughput benchmarks in build/, and runs nothing itself.
Both kits were characterised by `make characterise JOBS=8` at commit f5bd3f6 in a clean clone on an 8-core machine, from an empty cache. The signoff lines come from `make signoff` at commit 4f17d7f on these Liberty files, run after the characterisation, with the tables copied from that clone. Every Liberty file equals the committed sample byte for byte.
Each cell's time, sessions and blocks include the calibration of its C_o, which runs after its tables are written (one reference session and one small-signal session per output), the delay matching of its inputs (one session per input, eight transients each, with three drivers into 1 to 16 copies in each), the starting band and the holding characteristic.
The transient points count every slew and load point of every arc, refinement centres, the load probe and the pin capacitance ramps included. A session is one ngspice process, so it is one load of the device models.
The refinement bound is half the arc bound (2.5 % or 1 ps, whichever is larger), so a share up to 2 is still inside the 5 % or 2 ps that signoff allows.

## sky130A

Command: `numthreshwave characterise --kit sky130A --cells inv_2,nand2_1,xor2_1,and2_4,mux2_1,buf_8 --out build/lib/sky130A --jobs 8` at commit f5bd3f6 with 8 workers, 528 s of wall time, 49 ngspice sessions, 414 blocks sent and 0 taken from the cache.

| cell | arcs | grids after refinement (slew x load) | transient points | sessions | blocks sent | worst centre error, share of the refinement bound | ngspice CPU s | of it loading | session peak MB |
|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__inv_2 | 2 | A-Y:15x16 | 1094 | 6 | 31 | 1.05 | 100 | 5.6 | 391 |
| sky130_fd_sc_hd__nand2_1 | 4 | A-Y:14x16 B-Y:14x15 | 1918 | 9 | 58 | 0.89 | 140 | 12.5 | 391 |
| sky130_fd_sc_hd__xor2_1 | 8 | A-X:11x14 B-X:12x14 | 2684 | 9 | 96 | 0.80 | 503 | 31.3 | 711 |
| sky130_fd_sc_hd__and2_4 | 4 | A-X:10x13 B-X:10x13 | 1040 | 9 | 52 | 0.99 | 226 | 15.2 | 506 |
| sky130_fd_sc_hd__mux2_1 | 12 | A0-X:10x13 A1-X:10x13 S-X:10x13 | 3128 | 10 | 150 | 0.80 | 701 | 51.7 | 770 |
| sky130_fd_sc_hd__buf_8 | 2 | A-X:10x14 | 572 | 6 | 27 | 0.92 | 237 | 14.2 | 648 |

| cell | output | max_capacitance fF | solved range: total fF | R ohm | Cn fF | load axis top fF |
|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__inv_2 | Y | 282.4 | 600.0 | 2000 | 0.5 | 2997 |
| sky130_fd_sc_hd__nand2_1 | Y | 140.2 | 600.0 | 2000 | 0.5 | 1426 |
| sky130_fd_sc_hd__xor2_1 | X | 69.7 | 600.0 | 2000 | 0.5 | 1822 |
| sky130_fd_sc_hd__and2_4 | X | 567.6 | 600.0 | 2000 | 0.5 | 6081 |
| sky130_fd_sc_hd__mux2_1 | X | 142.1 | 600.0 | 2000 | 0.5 | 1829 |
| sky130_fd_sc_hd__buf_8 | X | 1137.8 | 1137.8 | 1400 | 0.5 | 16129 |

Input capacitance: `capacitance` is the charge over the swing (mean of both edges), and `rise_capacitance` and `fall_capacitance` are the delay-matched values. Each of inv_2 A, nand2_1 A (B=1), xor2_1 B (A=0) drives 1, 2, 4, 8, 16 copies of the pin in every side state, with the copies' outputs open, from ramps of 5, 20, 300, 1500 ps, and the written value balances the largest delay errors either way, each as a share of 10 % of the delay (the path-arrival bound) or 2 ps where that is larger (the gate-delay bound's floor). For each edge the two worst situations give their error, the delay into the real pins, the error in % of it and as a share of the bound, the driver, the copies, the ramp and the side state: first the one where OpenSTA is early, then the one where it is late.

| cell | input | charge rise fF | charge fall fF | written capacitance fF | rise_capacitance fF | fall_capacitance fF | matched over charge, rise / fall | worst rise | worst fall |
|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__inv_2 | A | 4.113 | 4.112 | 4.112 | 4.277 | 3.296 | 1.04 / 0.80 | -82.39 ps of 603.2 ps (-13.7 %, -1.37), sky130_fd_sc_hd__nand2_1 A (B=1) into 16 at 5 ps; +3.48 ps of 25.5 ps (+13.7 %, +1.37), sky130_fd_sc_hd__inv_2 A into 1 at 5 ps | -0.60 ps of -10.9 ps (+5.5 %, -0.30), sky130_fd_sc_hd__inv_2 A into 1 at 1500 ps; +0.60 ps of 17.6 ps (+3.4 %, +0.30), sky130_fd_sc_hd__inv_2 A into 2 at 5 ps |
| sky130_fd_sc_hd__nand2_1 | A | 2.056 | 2.056 | 2.056 | 2.072 | 1.633 | 1.01 / 0.79 | -82.66 ps of 632.6 ps (-13.1 %, -1.31), sky130_fd_sc_hd__xor2_1 B (A=0) into 16 at 5 ps B=1; +3.29 ps of 25.2 ps (+13.1 %, +1.31), sky130_fd_sc_hd__inv_2 A into 2 at 5 ps B=1 | -1.01 ps of -11.0 ps (+9.2 %, -0.51), sky130_fd_sc_hd__inv_2 A into 2 at 1500 ps B=1; +1.01 ps of 17.0 ps (+5.9 %, +0.51), sky130_fd_sc_hd__inv_2 A into 4 at 5 ps B=1 |
| sky130_fd_sc_hd__nand2_1 | B | 2.022 | 1.998 | 2.010 | 1.982 | 1.650 | 0.98 / 0.83 | -48.18 ps of 576.7 ps (-8.4 %, -0.84), sky130_fd_sc_hd__xor2_1 B (A=0) into 16 at 5 ps A=1; +2.14 ps of 25.6 ps (+8.4 %, +0.84), sky130_fd_sc_hd__inv_2 A into 2 at 5 ps A=1 | -0.45 ps of -10.9 ps (+4.1 %, -0.23), sky130_fd_sc_hd__inv_2 A into 2 at 1500 ps A=1; +0.45 ps of 17.7 ps (+2.6 %, +0.23), sky130_fd_sc_hd__inv_2 A into 4 at 5 ps A=1 |
| sky130_fd_sc_hd__xor2_1 | A | 3.846 | 3.824 | 3.835 | 3.900 | 3.311 | 1.01 / 0.87 | -55.08 ps of 1045.9 ps (-5.3 %, -0.53), sky130_fd_sc_hd__xor2_1 B (A=0) into 16 at 5 ps B=0; +1.38 ps of 26.1 ps (+5.3 %, +0.53), sky130_fd_sc_hd__inv_2 A into 1 at 5 ps B=1 | -0.44 ps of -10.7 ps (+4.1 %, -0.22), sky130_fd_sc_hd__inv_2 A into 1 at 1500 ps B=0; +0.44 ps of 17.8 ps (+2.5 %, +0.22), sky130_fd_sc_hd__inv_2 A into 2 at 5 ps B=0 |
| sky130_fd_sc_hd__xor2_1 | B | 3.314 | 3.353 | 3.334 | 3.549 | 2.975 | 1.07 / 0.89 | -168.08 ps of 1074.2 ps (-15.6 %, -1.56), sky130_fd_sc_hd__xor2_1 B (A=0) into 16 at 5 ps A=0; +8.98 ps of 57.4 ps (+15.6 %, +1.56), sky130_fd_sc_hd__inv_2 A into 4 at 5 ps A=1 | -3.76 ps of -13.9 ps (+27.1 %, -1.88), sky130_fd_sc_hd__inv_2 A into 1 at 1500 ps A=1; +5.11 ps of 27.2 ps (+18.8 %, +1.88), sky130_fd_sc_hd__inv_2 A into 2 at 1500 ps A=0 |
| sky130_fd_sc_hd__and2_4 | A | 2.056 | 2.056 | 2.056 | 1.932 | 1.646 | 0.94 / 0.80 | -15.50 ps of 531.9 ps (-2.9 %, -0.29), sky130_fd_sc_hd__xor2_1 B (A=0) into 16 at 5 ps B=1; +0.77 ps of 26.6 ps (+2.9 %, +0.29), sky130_fd_sc_hd__inv_2 A into 2 at 5 ps B=1 | -0.44 ps of -11.1 ps (+4.0 %, -0.22), sky130_fd_sc_hd__inv_2 A into 2 at 1500 ps B=1; +0.44 ps of 17.7 ps (+2.5 %, +0.22), sky130_fd_sc_hd__inv_2 A into 4 at 5 ps B=1 |
| sky130_fd_sc_hd__and2_4 | B | 2.022 | 1.998 | 2.010 | 1.988 | 1.655 | 0.98 / 0.83 | -24.95 ps of 554.8 ps (-4.5 %, -0.45), sky130_fd_sc_hd__xor2_1 B (A=0) into 16 at 5 ps A=1; +1.20 ps of 26.6 ps (+4.5 %, +0.45), sky130_fd_sc_hd__inv_2 A into 2 at 5 ps A=1 | -0.28 ps of -10.9 ps (+2.5 %, -0.14), sky130_fd_sc_hd__inv_2 A into 2 at 1500 ps A=1; +0.39 ps of 28.5 ps (+1.4 %, +0.14), sky130_fd_sc_hd__inv_2 A into 8 at 5 ps A=1 |
| sky130_fd_sc_hd__mux2_1 | A0 | 1.090 | 1.090 | 1.090 | 0.930 | 0.899 | 0.85 / 0.82 | -14.71 ps of 291.1 ps (-5.1 %, -0.51), sky130_fd_sc_hd__xor2_1 B (A=0) into 16 at 5 ps A1=1 S=0; +1.29 ps of 25.5 ps (+5.1 %, +0.51), sky130_fd_sc_hd__inv_2 A into 4 at 5 ps A1=1 S=0 | -0.83 ps of -5.1 ps (+16.2 %, -0.41), sky130_fd_sc_hd__inv_2 A into 4 at 1500 ps A1=1 S=0; +0.83 ps of 18.3 ps (+4.5 %, +0.41), sky130_fd_sc_hd__inv_2 A into 8 at 5 ps A1=0 S=0 |
| sky130_fd_sc_hd__mux2_1 | A1 | 1.090 | 1.090 | 1.090 | 0.930 | 0.899 | 0.85 / 0.82 | -14.69 ps of 291.1 ps (-5.0 %, -0.50), sky130_fd_sc_hd__xor2_1 B (A=0) into 16 at 5 ps A0=1 S=1; +1.29 ps of 25.5 ps (+5.0 %, +0.50), sky130_fd_sc_hd__inv_2 A into 4 at 5 ps A0=1 S=1 | -0.83 ps of -5.1 ps (+16.2 %, -0.41), sky130_fd_sc_hd__inv_2 A into 4 at 1500 ps A0=1 S=1; +0.83 ps of 18.3 ps (+4.5 %, +0.41), sky130_fd_sc_hd__inv_2 A into 8 at 5 ps A0=0 S=1 |
| sky130_fd_sc_hd__mux2_1 | S | 2.142 | 2.133 | 2.137 | 1.983 | 1.823 | 0.93 / 0.85 | -46.00 ps of 574.6 ps (-8.0 %, -0.80), sky130_fd_sc_hd__xor2_1 B (A=0) into 16 at 5 ps A0=0 A1=1; +2.06 ps of 25.7 ps (+8.0 %, +0.80), sky130_fd_sc_hd__inv_2 A into 2 at 5 ps A0=1 A1=0 | -0.47 ps of -4.5 ps (+10.4 %, -0.24), sky130_fd_sc_hd__inv_2 A into 2 at 1500 ps A0=0 A1=1; +0.47 ps of 18.8 ps (+2.5 %, +0.24), sky130_fd_sc_hd__inv_2 A into 4 at 5 ps A0=1 A1=0 |
| sky130_fd_sc_hd__buf_8 | A | 6.169 | 6.169 | 6.169 | 6.216 | 4.958 | 1.01 / 0.80 | -127.45 ps of 1678.0 ps (-7.6 %, -0.76), sky130_fd_sc_hd__xor2_1 B (A=0) into 16 at 5 ps; +2.57 ps of 33.9 ps (+7.6 %, +0.76), sky130_fd_sc_hd__inv_2 A into 1 at 5 ps | -0.35 ps of 17.5 ps (-2.0 %, -0.17), sky130_fd_sc_hd__inv_2 A into 1 at 1500 ps; +0.41 ps of 23.2 ps (+1.7 %, +0.17), sky130_fd_sc_hd__inv_2 A into 2 at 5 ps |

Signoff (`signoff run signoff/sky130hd.toml`): SIGNOFF PASS sky130hd: 7 passed; not applicable: spec, goals
Median error against the kit's tables: 13.1 %.

## ihp-sg13g2

Command: `numthreshwave characterise --kit ihp-sg13g2 --cells inv_2,nand2_1,xor2_1,and2_1,mux2_1,buf_8 --out build/lib/ihp-sg13g2 --jobs 8` at commit f5bd3f6 with 8 workers, 743 s of wall time, 49 ngspice sessions, 383 blocks sent and 0 taken from the cache.

| cell | arcs | grids after refinement (slew x load) | transient points | sessions | blocks sent | worst centre error, share of the refinement bound | ngspice CPU s | of it loading | session peak MB |
|---|---|---|---|---|---|---|---|---|---|
| sg13g2_inv_2 | 2 | A-Y:15x16 | 1060 | 6 | 33 | 1.08 | 93 | 1.9 | 68 |
| sg13g2_nand2_1 | 4 | A-Y:12x15 B-Y:12x14 | 1456 | 9 | 60 | 0.96 | 213 | 3.8 | 74 |
| sg13g2_xor2_1 | 8 | A-X:10x14 B-X:12x14 | 2516 | 9 | 100 | 0.97 | 751 | 5.0 | 128 |
| sg13g2_and2_1 | 4 | A-X:8x13 B-X:8x13 | 760 | 9 | 44 | 0.94 | 234 | 4.6 | 78 |
| sg13g2_mux2_1 | 12 | A0-X:8x13 A1-X:8x13 S-X:8x13 | 2280 | 10 | 118 | 0.96 | 1038 | 8.2 | 139 |
| sg13g2_buf_8 | 2 | A-X:9x13 | 452 | 6 | 28 | 0.98 | 119 | 2.4 | 73 |

| cell | output | max_capacitance fF | solved range: total fF | R ohm | Cn fF | load axis top fF |
|---|---|---|---|---|---|---|
| sg13g2_inv_2 | Y | 734.3 | 734.3 | 2000 | 0.5 | 5116 |
| sg13g2_nand2_1 | Y | 270.7 | 600.0 | 2000 | 0.5 | 1613 |
| sg13g2_xor2_1 | X | 179.2 | 600.0 | 2000 | 0.5 | 2266 |
| sg13g2_and2_1 | X | 372.3 | 600.0 | 2000 | 0.5 | 2275 |
| sg13g2_mux2_1 | X | 372.4 | 600.0 | 2000 | 0.5 | 2257 |
| sg13g2_buf_8 | X | 2985.0 | 2985.0 | 1022 | 0.5 | 43735 |

Input capacitance: `capacitance` is the charge over the swing (mean of both edges), and `rise_capacitance` and `fall_capacitance` are the delay-matched values. Each of inv_2 A, nand2_1 A (B=1), xor2_1 B (A=0) drives 1, 2, 4, 8, 16 copies of the pin in every side state, with the copies' outputs open, from ramps of 5, 20, 300, 1500 ps, and the written value balances the largest delay errors either way, each as a share of 10 % of the delay (the path-arrival bound) or 2 ps where that is larger (the gate-delay bound's floor). For each edge the two worst situations give their error, the delay into the real pins, the error in % of it and as a share of the bound, the driver, the copies, the ramp and the side state: first the one where OpenSTA is early, then the one where it is late.

| cell | input | charge rise fF | charge fall fF | written capacitance fF | rise_capacitance fF | fall_capacitance fF | matched over charge, rise / fall | worst rise | worst fall |
|---|---|---|---|---|---|---|---|---|---|
| sg13g2_inv_2 | A | 6.718 | 6.721 | 6.719 | 5.363 | 5.308 | 0.80 / 0.79 | -58.21 ps of 607.1 ps (-9.6 %, -0.96), sg13g2_xor2_1 B (A=0) into 16 at 5 ps; +2.20 ps of 23.0 ps (+9.6 %, +0.96), sg13g2_inv_2 A into 2 at 5 ps | -40.36 ps of 407.6 ps (-9.9 %, -0.99), sg13g2_nand2_1 A (B=1) into 16 at 5 ps; +1.98 ps of 19.1 ps (+10.4 %, +0.99), sg13g2_inv_2 A into 2 at 5 ps |
| sg13g2_nand2_1 | A | 3.749 | 3.748 | 3.749 | 2.744 | 2.658 | 0.73 / 0.71 | -18.26 ps of 328.2 ps (-5.6 %, -0.56), sg13g2_xor2_1 B (A=0) into 16 at 5 ps B=1; +1.34 ps of 24.2 ps (+5.6 %, +0.56), sg13g2_inv_2 A into 4 at 5 ps B=1 | -52.29 ps of 716.2 ps (-7.3 %, -0.73), sg13g2_nand2_1 A (B=1) into 16 at 1500 ps B=1; +1.46 ps of 19.6 ps (+7.4 %, +0.73), sg13g2_inv_2 A into 4 at 5 ps B=1 |
| sg13g2_nand2_1 | B | 3.692 | 3.616 | 3.654 | 2.881 | 2.677 | 0.78 / 0.74 | -26.36 ps of 348.8 ps (-7.6 %, -0.76), sg13g2_xor2_1 B (A=0) into 16 at 5 ps A=1; +1.85 ps of 24.4 ps (+7.6 %, +0.76), sg13g2_inv_2 A into 4 at 5 ps A=1 | -27.06 ps of 693.3 ps (-3.9 %, -0.39), sg13g2_nand2_1 A (B=1) into 16 at 1500 ps A=1; +0.80 ps of 20.4 ps (+3.9 %, +0.39), sg13g2_inv_2 A into 4 at 5 ps A=1 |
| sg13g2_xor2_1 | A | 5.811 | 5.917 | 5.864 | 5.297 | 5.023 | 0.91 / 0.85 | -30.93 ps of 573.8 ps (-5.4 %, -0.54), sg13g2_xor2_1 B (A=0) into 16 at 5 ps B=1; +1.28 ps of 23.7 ps (+5.4 %, +0.54), sg13g2_inv_2 A into 2 at 5 ps B=1 | -19.74 ps of 368.4 ps (-5.4 %, -0.54), sg13g2_nand2_1 A (B=1) into 16 at 5 ps B=0; +1.61 ps of 30.0 ps (+5.4 %, +0.54), sg13g2_inv_2 A into 4 at 5 ps B=1 |
| sg13g2_xor2_1 | B | 5.370 | 5.321 | 5.345 | 4.821 | 4.481 | 0.90 / 0.84 | -52.24 ps of 551.6 ps (-9.5 %, -0.95), sg13g2_xor2_1 B (A=0) into 16 at 5 ps A=0; +3.21 ps of 33.9 ps (+9.5 %, +0.95), sg13g2_inv_2 A into 4 at 5 ps A=1 | -23.83 ps of 337.3 ps (-7.1 %, -0.71), sg13g2_nand2_1 A (B=1) into 16 at 5 ps A=1; +1.93 ps of 27.3 ps (+7.1 %, +0.71), sg13g2_inv_2 A into 4 at 5 ps A=0 |
| sg13g2_and2_1 | A | 3.000 | 3.000 | 3.000 | 2.148 | 2.122 | 0.72 / 0.71 | -9.94 ps of 265.8 ps (-3.7 %, -0.37), sg13g2_xor2_1 B (A=0) into 16 at 5 ps B=1; +0.80 ps of 21.4 ps (+3.7 %, +0.37), sg13g2_inv_2 A into 4 at 5 ps B=1 | -24.93 ps of 619.3 ps (-4.0 %, -0.40), sg13g2_nand2_1 A (B=1) into 16 at 1500 ps B=1; +0.81 ps of 17.9 ps (+4.5 %, +0.40), sg13g2_inv_2 A into 4 at 5 ps B=1 |
| sg13g2_and2_1 | B | 2.951 | 2.884 | 2.917 | 2.255 | 2.160 | 0.76 / 0.75 | -35.48 ps of 558.1 ps (-6.4 %, -0.64), sg13g2_nand2_1 A (B=1) into 16 at 1500 ps A=1; +2.12 ps of 33.3 ps (+6.4 %, +0.64), sg13g2_inv_2 A into 8 at 5 ps A=1 | -14.78 ps of 614.3 ps (-2.4 %, -0.24), sg13g2_nand2_1 A (B=1) into 16 at 1500 ps A=1; +0.48 ps of 18.4 ps (+2.6 %, +0.24), sg13g2_inv_2 A into 4 at 5 ps A=1 |
| sg13g2_mux2_1 | A0 | 3.524 | 3.524 | 3.524 | 2.492 | 2.414 | 0.71 / 0.68 | -17.75 ps of 304.8 ps (-5.8 %, -0.58), sg13g2_xor2_1 B (A=0) into 16 at 5 ps A1=1 S=0; +1.33 ps of 22.8 ps (+5.8 %, +0.58), sg13g2_inv_2 A into 4 at 5 ps A1=1 S=0 | -8.31 ps of 187.5 ps (-4.4 %, -0.44), sg13g2_nand2_1 A (B=1) into 16 at 5 ps A1=0 S=0; +0.89 ps of 19.1 ps (+4.6 %, +0.44), sg13g2_inv_2 A into 4 at 5 ps A1=0 S=0 |
| sg13g2_mux2_1 | A1 | 3.524 | 3.524 | 3.524 | 2.492 | 2.414 | 0.71 / 0.68 | -17.75 ps of 304.8 ps (-5.8 %, -0.58), sg13g2_xor2_1 B (A=0) into 16 at 5 ps A0=1 S=1; +1.33 ps of 22.8 ps (+5.8 %, +0.58), sg13g2_inv_2 A into 4 at 5 ps A0=1 S=1 | -8.30 ps of 187.5 ps (-4.4 %, -0.44), sg13g2_nand2_1 A (B=1) into 16 at 5 ps A0=0 S=1; +0.89 ps of 19.1 ps (+4.6 %, +0.44), sg13g2_inv_2 A into 4 at 5 ps A0=0 S=1 |
| sg13g2_mux2_1 | S | 6.130 | 6.128 | 6.129 | 4.837 | 4.699 | 0.79 / 0.77 | -37.53 ps of 538.4 ps (-7.0 %, -0.70), sg13g2_xor2_1 B (A=0) into 16 at 5 ps A0=0 A1=1; +1.54 ps of 22.1 ps (+7.0 %, +0.70), sg13g2_inv_2 A into 2 at 5 ps A0=1 A1=0 | -20.67 ps of 348.3 ps (-5.9 %, -0.59), sg13g2_nand2_1 A (B=1) into 16 at 5 ps A0=0 A1=1; +1.69 ps of 28.4 ps (+5.9 %, +0.59), sg13g2_inv_2 A into 4 at 5 ps A0=0 A1=1 |
| sg13g2_buf_8 | A | 9.686 | 9.691 | 9.688 | 7.530 | 7.156 | 0.78 / 0.74 | -37.56 ps of 784.8 ps (-4.8 %, -0.48), sg13g2_xor2_1 B (A=0) into 16 at 5 ps; +1.43 ps of 29.8 ps (+4.8 %, +0.48), sg13g2_inv_2 A into 2 at 5 ps | -19.17 ps of 506.5 ps (-3.8 %, -0.38), sg13g2_nand2_1 A (B=1) into 16 at 5 ps; +0.92 ps of 24.3 ps (+3.8 %, +0.38), sg13g2_inv_2 A into 2 at 5 ps |

Signoff (`signoff run signoff/sg13g2.toml`): SIGNOFF OPEN sg13g2 (not signed off): 6 passed; open: arcs; not applicable: spec, goals
Median error against the kit's tables: 3.0 %.
