# MVTM risk run

The strongest drivers of each kit are solved first on the near-end load where the source paper's own MVTM misses its bounds ("Driver Waveform Computation for Timing Analysis with Multiple Voltage Threshold Driver Models", slide 12: at Cn = 2 fF, R = 342 ohm, gate delay -2.1 ps and near-end slew -16 %). Each arc is driven by a 20 ps input ramp (slew between the library's thresholds) into `pi:Cn=2f,R=342,Cf=200f` and `pi:Cn=2f,R=1022,Cf=200f`, and solved by MVTM and single Ceff on the cell's T(V, C) table and by ngspice on the kit's transistor netlist with the same load.

Run: `python -m numthreshwave.risk --tables build/risk --fine build/risk-fine --out reports/risk-run.md` at commit 9a2023d, 2026-12-20 08:32 UTC, 99 s. The tables were characterised by `numthreshwave characterise` into build/risk/ at the same commit.

## Errors against ngspice

Errors are MVTM (or Ceff) less ngspice. The bound is that of the accuracy gate (5 % or 2 ps for gate and wire delay, 10 % or 2 ps for near-end slew).

| kit | cell | arc | R (ohm) | figure | ngspice (ps) | MVTM (ps) | MVTM error | Ceff error | within |
|---|---|---|---|---|---|---|---|---|---|
| sky130A | sky130_fd_sc_hd__buf_8 | A-X-rise | 342 | gate delay | 182.83 | 177.51 | -5.32 ps (-2.9 %) | -26.83 ps (-14.7 %) | yes |
| sky130A | sky130_fd_sc_hd__buf_8 | A-X-rise | 342 | near-end slew | 307.97 | 311.11 | +3.15 ps (+1.0 %) | -153.95 ps (-50.0 %) | yes |
| sky130A | sky130_fd_sc_hd__buf_8 | A-X-rise | 342 | wire delay | 72.40 | 72.43 | +0.03 ps (+0.0 %) | -8.09 ps (-11.2 %) | yes |
| sky130A | sky130_fd_sc_hd__buf_8 | A-X-rise | 1022 | gate delay | 71.27 | 62.73 | -8.54 ps (-12.0 %) | -11.06 ps (-15.5 %) | no |
| sky130A | sky130_fd_sc_hd__buf_8 | A-X-rise | 1022 | near-end slew | 261.78 | 257.54 | -4.24 ps (-1.6 %) | -238.13 ps (-91.0 %) | yes |
| sky130A | sky130_fd_sc_hd__buf_8 | A-X-rise | 1022 | wire delay | 236.36 | 241.08 | +4.72 ps (+2.0 %) | -94.37 ps (-39.9 %) | yes |
| sky130A | sky130_fd_sc_hd__buf_8 | A-X-fall | 342 | gate delay | 120.40 | 101.00 | -19.40 ps (-16.1 %) | -19.00 ps (-15.8 %) | no |
| sky130A | sky130_fd_sc_hd__buf_8 | A-X-fall | 342 | near-end slew | 110.85 | 102.85 | -8.00 ps (-7.2 %) | -78.38 ps (-70.7 %) | yes |
| sky130A | sky130_fd_sc_hd__buf_8 | A-X-fall | 342 | wire delay | 68.16 | 72.68 | +4.52 ps (+6.6 %) | -18.98 ps (-27.8 %) | no |
| sky130A | sky130_fd_sc_hd__buf_8 | A-X-fall | 1022 | gate delay | 87.67 | 80.72 | -6.95 ps (-7.9 %) | -5.08 ps (-5.8 %) | no |
| sky130A | sky130_fd_sc_hd__buf_8 | A-X-fall | 1022 | near-end slew | 43.70 | 25.72 | -17.98 ps (-41.1 %) | -25.66 ps (-58.7 %) | no |
| sky130A | sky130_fd_sc_hd__buf_8 | A-X-fall | 1022 | wire delay | 170.30 | 168.79 | -1.51 ps (-0.9 %) | -28.44 ps (-16.7 %) | yes |
| sky130A | sky130_fd_sc_hd__and2_4 | A-X-rise_B1 | 342 | gate delay | 421.04 | 405.83 | -15.22 ps (-3.6 %) | -12.63 ps (-3.0 %) | yes |
| sky130A | sky130_fd_sc_hd__and2_4 | A-X-rise_B1 | 342 | near-end slew | 580.28 | 578.55 | -1.73 ps (-0.3 %) | -136.90 ps (-23.6 %) | yes |
| sky130A | sky130_fd_sc_hd__and2_4 | A-X-rise_B1 | 342 | wire delay | 70.29 | 70.27 | -0.02 ps (-0.0 %) | -2.00 ps (-2.8 %) | yes |
| sky130A | sky130_fd_sc_hd__and2_4 | A-X-rise_B1 | 1022 | gate delay | 305.79 | 291.24 | -14.56 ps (-4.8 %) | -107.20 ps (-35.1 %) | yes |
| sky130A | sky130_fd_sc_hd__and2_4 | A-X-rise_B1 | 1022 | near-end slew | 600.02 | 597.72 | -2.30 ps (-0.4 %) | -451.91 ps (-75.3 %) | yes |
| sky130A | sky130_fd_sc_hd__and2_4 | A-X-rise_B1 | 1022 | wire delay | 223.53 | 223.56 | +0.02 ps (+0.0 %) | -69.58 ps (-31.1 %) | yes |
| sky130A | sky130_fd_sc_hd__and2_4 | A-X-fall_B1 | 342 | gate delay | 233.33 | 210.72 | -22.61 ps (-9.7 %) | -31.25 ps (-13.4 %) | no |
| sky130A | sky130_fd_sc_hd__and2_4 | A-X-fall_B1 | 342 | near-end slew | 234.20 | 232.20 | -2.00 ps (-0.9 %) | -122.41 ps (-52.3 %) | yes |
| sky130A | sky130_fd_sc_hd__and2_4 | A-X-fall_B1 | 342 | wire delay | 70.13 | 70.79 | +0.66 ps (+0.9 %) | -8.89 ps (-12.7 %) | yes |
| sky130A | sky130_fd_sc_hd__and2_4 | A-X-fall_B1 | 1022 | gate delay | 151.21 | 124.97 | -26.24 ps (-17.4 %) | -22.92 ps (-15.2 %) | no |
| sky130A | sky130_fd_sc_hd__and2_4 | A-X-fall_B1 | 1022 | near-end slew | 171.70 | 155.79 | -15.92 ps (-9.3 %) | -135.05 ps (-78.7 %) | yes |
| sky130A | sky130_fd_sc_hd__and2_4 | A-X-fall_B1 | 1022 | wire delay | 195.44 | 200.70 | +5.26 ps (+2.7 %) | -53.00 ps (-27.1 %) | yes |
| sky130A | sky130_fd_sc_hd__and2_4 | B-X-rise_A1 | 342 | gate delay | 424.22 | 408.92 | -15.30 ps (-3.6 %) | -12.71 ps (-3.0 %) | yes |
| sky130A | sky130_fd_sc_hd__and2_4 | B-X-rise_A1 | 342 | near-end slew | 580.28 | 578.55 | -1.73 ps (-0.3 %) | -136.90 ps (-23.6 %) | yes |
| sky130A | sky130_fd_sc_hd__and2_4 | B-X-rise_A1 | 342 | wire delay | 70.29 | 70.27 | -0.02 ps (-0.0 %) | -2.00 ps (-2.8 %) | yes |
| sky130A | sky130_fd_sc_hd__and2_4 | B-X-rise_A1 | 1022 | gate delay | 308.97 | 294.34 | -14.64 ps (-4.7 %) | -107.28 ps (-34.7 %) | yes |
| sky130A | sky130_fd_sc_hd__and2_4 | B-X-rise_A1 | 1022 | near-end slew | 600.03 | 597.72 | -2.30 ps (-0.4 %) | -451.91 ps (-75.3 %) | yes |
| sky130A | sky130_fd_sc_hd__and2_4 | B-X-rise_A1 | 1022 | wire delay | 223.53 | 223.56 | +0.03 ps (+0.0 %) | -69.58 ps (-31.1 %) | yes |
| sky130A | sky130_fd_sc_hd__and2_4 | B-X-fall_A1 | 342 | gate delay | 242.04 | 218.87 | -23.16 ps (-9.6 %) | -31.11 ps (-12.9 %) | no |
| sky130A | sky130_fd_sc_hd__and2_4 | B-X-fall_A1 | 342 | near-end slew | 234.42 | 232.18 | -2.24 ps (-1.0 %) | -121.80 ps (-52.0 %) | yes |
| sky130A | sky130_fd_sc_hd__and2_4 | B-X-fall_A1 | 342 | wire delay | 70.08 | 70.77 | +0.68 ps (+1.0 %) | -8.76 ps (-12.5 %) | yes |
| sky130A | sky130_fd_sc_hd__and2_4 | B-X-fall_A1 | 1022 | gate delay | 160.05 | 133.38 | -26.67 ps (-16.7 %) | -23.23 ps (-14.5 %) | no |
| sky130A | sky130_fd_sc_hd__and2_4 | B-X-fall_A1 | 1022 | near-end slew | 172.21 | 156.06 | -16.15 ps (-9.4 %) | -134.58 ps (-78.1 %) | yes |
| sky130A | sky130_fd_sc_hd__and2_4 | B-X-fall_A1 | 1022 | wire delay | 195.16 | 200.30 | +5.15 ps (+2.6 %) | -52.68 ps (-27.0 %) | yes |
| ihp-sg13g2 | sg13g2_buf_8 | A-X-rise | 342 | gate delay | 68.07 | 59.61 | -8.46 ps (-12.4 %) | -9.79 ps (-14.4 %) | no |
| ihp-sg13g2 | sg13g2_buf_8 | A-X-rise | 342 | near-end slew | 113.47 | 110.23 | -3.23 ps (-2.9 %) | -89.68 ps (-79.0 %) | yes |
| ihp-sg13g2 | sg13g2_buf_8 | A-X-rise | 342 | wire delay | 76.76 | 80.07 | +3.32 ps (+4.3 %) | -28.39 ps (-37.0 %) | yes |
| ihp-sg13g2 | sg13g2_buf_8 | A-X-rise | 1022 | gate delay | 50.09 | 47.96 | -2.12 ps (-4.2 %) | -0.98 ps (-2.0 %) | yes |
| ihp-sg13g2 | sg13g2_buf_8 | A-X-rise | 1022 | near-end slew | 34.61 | 23.99 | -10.62 ps (-30.7 %) | -20.19 ps (-58.3 %) | no |
| ihp-sg13g2 | sg13g2_buf_8 | A-X-rise | 1022 | wire delay | 175.81 | 175.04 | -0.76 ps (-0.4 %) | -34.01 ps (-19.3 %) | yes |
| ihp-sg13g2 | sg13g2_buf_8 | A-X-fall | 342 | gate delay | 73.24 | 63.16 | -10.08 ps (-13.8 %) | -8.07 ps (-11.0 %) | no |
| ihp-sg13g2 | sg13g2_buf_8 | A-X-fall | 342 | near-end slew | 73.66 | 67.16 | -6.49 ps (-8.8 %) | -51.25 ps (-69.6 %) | yes |
| ihp-sg13g2 | sg13g2_buf_8 | A-X-fall | 342 | wire delay | 66.88 | 68.65 | +1.77 ps (+2.6 %) | -18.62 ps (-27.8 %) | yes |
| ihp-sg13g2 | sg13g2_buf_8 | A-X-fall | 1022 | gate delay | 58.34 | 55.58 | -2.75 ps (-4.7 %) | -1.49 ps (-2.5 %) | yes |
| ihp-sg13g2 | sg13g2_buf_8 | A-X-fall | 1022 | near-end slew | 26.64 | 19.43 | -7.21 ps (-27.1 %) | -11.00 ps (-41.3 %) | no |
| ihp-sg13g2 | sg13g2_buf_8 | A-X-fall | 1022 | wire delay | 161.81 | 160.37 | -1.45 ps (-0.9 %) | -19.99 ps (-12.4 %) | yes |
| ihp-sg13g2 | sg13g2_and2_1 | A-X-rise_B1 | 342 | gate delay | 570.54 | 563.19 | -7.35 ps (-1.3 %) | -7.64 ps (-1.3 %) | yes |
| ihp-sg13g2 | sg13g2_and2_1 | A-X-rise_B1 | 342 | near-end slew | 862.04 | 865.40 | +3.36 ps (+0.4 %) | -135.00 ps (-15.7 %) | yes |
| ihp-sg13g2 | sg13g2_and2_1 | A-X-rise_B1 | 342 | wire delay | 69.87 | 70.57 | +0.70 ps (+1.0 %) | -1.47 ps (-2.1 %) | yes |
| ihp-sg13g2 | sg13g2_and2_1 | A-X-rise_B1 | 1022 | gate delay | 458.98 | 451.89 | -7.09 ps (-1.5 %) | -85.03 ps (-18.5 %) | yes |
| ihp-sg13g2 | sg13g2_and2_1 | A-X-rise_B1 | 1022 | near-end slew | 939.25 | 948.47 | +9.22 ps (+1.0 %) | -486.41 ps (-51.8 %) | yes |
| ihp-sg13g2 | sg13g2_and2_1 | A-X-rise_B1 | 1022 | wire delay | 218.54 | 218.81 | +0.28 ps (+0.1 %) | -26.76 ps (-12.2 %) | yes |
| ihp-sg13g2 | sg13g2_and2_1 | A-X-fall_B1 | 342 | gate delay | 443.66 | 437.59 | -6.08 ps (-1.4 %) | -11.36 ps (-2.6 %) | yes |
| ihp-sg13g2 | sg13g2_and2_1 | A-X-fall_B1 | 342 | near-end slew | 638.09 | 640.07 | +1.99 ps (+0.3 %) | -124.82 ps (-19.6 %) | yes |
| ihp-sg13g2 | sg13g2_and2_1 | A-X-fall_B1 | 342 | wire delay | 69.62 | 70.10 | +0.47 ps (+0.7 %) | -1.27 ps (-1.8 %) | yes |
| ihp-sg13g2 | sg13g2_and2_1 | A-X-fall_B1 | 1022 | gate delay | 324.14 | 318.26 | -5.88 ps (-1.8 %) | -117.56 ps (-36.3 %) | yes |
| ihp-sg13g2 | sg13g2_and2_1 | A-X-fall_B1 | 1022 | near-end slew | 660.64 | 661.91 | +1.27 ps (+0.2 %) | -452.84 ps (-68.5 %) | yes |
| ihp-sg13g2 | sg13g2_and2_1 | A-X-fall_B1 | 1022 | wire delay | 216.95 | 217.03 | +0.08 ps (+0.0 %) | -51.56 ps (-23.8 %) | yes |
| ihp-sg13g2 | sg13g2_and2_1 | B-X-rise_A1 | 342 | gate delay | 576.40 | 568.97 | -7.44 ps (-1.3 %) | -7.75 ps (-1.3 %) | yes |
| ihp-sg13g2 | sg13g2_and2_1 | B-X-rise_A1 | 342 | near-end slew | 862.04 | 865.40 | +3.36 ps (+0.4 %) | -134.99 ps (-15.7 %) | yes |
| ihp-sg13g2 | sg13g2_and2_1 | B-X-rise_A1 | 342 | wire delay | 69.87 | 70.57 | +0.70 ps (+1.0 %) | -1.47 ps (-2.1 %) | yes |
| ihp-sg13g2 | sg13g2_and2_1 | B-X-rise_A1 | 1022 | gate delay | 464.84 | 457.65 | -7.20 ps (-1.5 %) | -85.14 ps (-18.3 %) | yes |
| ihp-sg13g2 | sg13g2_and2_1 | B-X-rise_A1 | 1022 | near-end slew | 939.25 | 948.48 | +9.23 ps (+1.0 %) | -486.41 ps (-51.8 %) | yes |
| ihp-sg13g2 | sg13g2_and2_1 | B-X-rise_A1 | 1022 | wire delay | 218.54 | 218.81 | +0.28 ps (+0.1 %) | -26.76 ps (-12.2 %) | yes |
| ihp-sg13g2 | sg13g2_and2_1 | B-X-fall_A1 | 342 | gate delay | 450.98 | 443.73 | -7.25 ps (-1.6 %) | -11.35 ps (-2.5 %) | yes |
| ihp-sg13g2 | sg13g2_and2_1 | B-X-fall_A1 | 342 | near-end slew | 638.34 | 639.95 | +1.61 ps (+0.3 %) | -124.67 ps (-19.5 %) | yes |
| ihp-sg13g2 | sg13g2_and2_1 | B-X-fall_A1 | 342 | wire delay | 69.62 | 70.04 | +0.42 ps (+0.6 %) | -1.27 ps (-1.8 %) | yes |
| ihp-sg13g2 | sg13g2_and2_1 | B-X-fall_A1 | 1022 | gate delay | 331.47 | 324.17 | -7.30 ps (-2.2 %) | -117.14 ps (-35.3 %) | yes |
| ihp-sg13g2 | sg13g2_and2_1 | B-X-fall_A1 | 1022 | near-end slew | 660.64 | 661.69 | +1.06 ps (+0.2 %) | -451.40 ps (-68.3 %) | yes |
| ihp-sg13g2 | sg13g2_and2_1 | B-X-fall_A1 | 1022 | wire delay | 216.89 | 217.08 | +0.20 ps (+0.1 %) | -51.21 ps (-23.6 %) | yes |

## Error budget

Each MVTM error is split into three parts that are measured alone. The table part is the error of the T(V, C) table itself on a plain capacitor equal to the Cd,p of the step that crosses the output threshold (MVTM on a capacitor reads the table exactly, and ngspice runs the same capacitor). The time step part is ngspice at its normal largest step less ngspice at a 4 times finer one. The method part is the rest. The budget allows 1 % for the table and 0.3 ps for the time step.

| kit | cell | arc | R (ohm) | figure | MVTM error (ps) | table (ps) | time step (ps) | method (ps) | Cd,p at output (fF) |
|---|---|---|---|---|---|---|---|---|---|
| sky130A | sky130_fd_sc_hd__buf_8 | A-X-rise | 342 | gate delay | -5.32 | -0.03 | +0.008 | -5.30 | 223.1 |
| sky130A | sky130_fd_sc_hd__buf_8 | A-X-rise | 342 | near-end slew | +3.15 | -0.00 | +0.001 | +3.15 | 223.1 |
| sky130A | sky130_fd_sc_hd__buf_8 | A-X-rise | 342 | wire delay | +0.03 | +0.00 | +0.000 | +0.03 | 223.1 |
| sky130A | sky130_fd_sc_hd__buf_8 | A-X-rise | 1022 | gate delay | -8.54 | -0.17 | +0.004 | -8.38 | 58.5 |
| sky130A | sky130_fd_sc_hd__buf_8 | A-X-rise | 1022 | near-end slew | -4.24 | +0.09 | -0.000 | -4.33 | 58.5 |
| sky130A | sky130_fd_sc_hd__buf_8 | A-X-rise | 1022 | wire delay | +4.72 | +0.00 | +0.003 | +4.72 | 58.5 |
| sky130A | sky130_fd_sc_hd__buf_8 | A-X-fall | 342 | gate delay | -19.40 | -0.45 | -0.019 | -18.93 | 142.5 |
| sky130A | sky130_fd_sc_hd__buf_8 | A-X-fall | 342 | near-end slew | -8.00 | +0.32 | -0.003 | -8.32 | 142.5 |
| sky130A | sky130_fd_sc_hd__buf_8 | A-X-fall | 342 | wire delay | +4.52 | +0.00 | -0.001 | +4.52 | 142.5 |
| sky130A | sky130_fd_sc_hd__buf_8 | A-X-fall | 1022 | gate delay | -6.95 | -0.09 | -0.019 | -6.84 | 18.5 |
| sky130A | sky130_fd_sc_hd__buf_8 | A-X-fall | 1022 | near-end slew | -17.98 | -0.03 | -0.008 | -17.94 | 18.5 |
| sky130A | sky130_fd_sc_hd__buf_8 | A-X-fall | 1022 | wire delay | -1.51 | +0.00 | +0.002 | -1.52 | 18.5 |
| sky130A | sky130_fd_sc_hd__and2_4 | A-X-rise_B1 | 342 | gate delay | -15.22 | -0.06 | -0.000 | -15.16 | 213.5 |
| sky130A | sky130_fd_sc_hd__and2_4 | A-X-rise_B1 | 342 | near-end slew | -1.73 | +0.06 | +0.001 | -1.79 | 213.5 |
| sky130A | sky130_fd_sc_hd__and2_4 | A-X-rise_B1 | 342 | wire delay | -0.02 | +0.00 | +0.000 | -0.02 | 213.5 |
| sky130A | sky130_fd_sc_hd__and2_4 | A-X-rise_B1 | 1022 | gate delay | -14.56 | -0.03 | -0.004 | -14.52 | 234.0 |
| sky130A | sky130_fd_sc_hd__and2_4 | A-X-rise_B1 | 1022 | near-end slew | -2.30 | +0.03 | -0.001 | -2.33 | 234.0 |
| sky130A | sky130_fd_sc_hd__and2_4 | A-X-rise_B1 | 1022 | wire delay | +0.02 | +0.00 | +0.000 | +0.02 | 234.0 |
| sky130A | sky130_fd_sc_hd__and2_4 | A-X-fall_B1 | 342 | gate delay | -22.61 | -0.18 | -0.010 | -22.42 | 211.8 |
| sky130A | sky130_fd_sc_hd__and2_4 | A-X-fall_B1 | 342 | near-end slew | -2.00 | +0.49 | -0.001 | -2.49 | 211.8 |
| sky130A | sky130_fd_sc_hd__and2_4 | A-X-fall_B1 | 342 | wire delay | +0.66 | +0.00 | +0.000 | +0.66 | 211.8 |
| sky130A | sky130_fd_sc_hd__and2_4 | A-X-fall_B1 | 1022 | gate delay | -26.24 | -0.51 | -0.018 | -25.71 | 46.1 |
| sky130A | sky130_fd_sc_hd__and2_4 | A-X-fall_B1 | 1022 | near-end slew | -15.92 | -0.02 | -0.007 | -15.89 | 46.1 |
| sky130A | sky130_fd_sc_hd__and2_4 | A-X-fall_B1 | 1022 | wire delay | +5.26 | +0.00 | -0.003 | +5.26 | 46.1 |
| sky130A | sky130_fd_sc_hd__and2_4 | B-X-rise_A1 | 342 | gate delay | -15.30 | -0.14 | -0.001 | -15.16 | 213.5 |
| sky130A | sky130_fd_sc_hd__and2_4 | B-X-rise_A1 | 342 | near-end slew | -1.73 | +0.06 | +0.001 | -1.79 | 213.5 |
| sky130A | sky130_fd_sc_hd__and2_4 | B-X-rise_A1 | 342 | wire delay | -0.02 | +0.00 | +0.000 | -0.02 | 213.5 |
| sky130A | sky130_fd_sc_hd__and2_4 | B-X-rise_A1 | 1022 | gate delay | -14.64 | -0.10 | -0.003 | -14.53 | 234.0 |
| sky130A | sky130_fd_sc_hd__and2_4 | B-X-rise_A1 | 1022 | near-end slew | -2.30 | +0.03 | -0.001 | -2.33 | 234.0 |
| sky130A | sky130_fd_sc_hd__and2_4 | B-X-rise_A1 | 1022 | wire delay | +0.03 | +0.00 | +0.000 | +0.03 | 234.0 |
| sky130A | sky130_fd_sc_hd__and2_4 | B-X-fall_A1 | 342 | gate delay | -23.16 | -0.20 | -0.020 | -22.95 | 211.6 |
| sky130A | sky130_fd_sc_hd__and2_4 | B-X-fall_A1 | 342 | near-end slew | -2.24 | +0.50 | -0.001 | -2.75 | 211.6 |
| sky130A | sky130_fd_sc_hd__and2_4 | B-X-fall_A1 | 342 | wire delay | +0.68 | +0.00 | -0.000 | +0.68 | 211.6 |
| sky130A | sky130_fd_sc_hd__and2_4 | B-X-fall_A1 | 1022 | gate delay | -26.67 | -0.49 | -0.025 | -26.16 | 46.6 |
| sky130A | sky130_fd_sc_hd__and2_4 | B-X-fall_A1 | 1022 | near-end slew | -16.15 | -0.01 | -0.006 | -16.13 | 46.6 |
| sky130A | sky130_fd_sc_hd__and2_4 | B-X-fall_A1 | 1022 | wire delay | +5.15 | +0.00 | -0.003 | +5.15 | 46.6 |
| ihp-sg13g2 | sg13g2_buf_8 | A-X-rise | 342 | gate delay | -8.46 | -0.01 | -0.021 | -8.43 | 134.4 |
| ihp-sg13g2 | sg13g2_buf_8 | A-X-rise | 342 | near-end slew | -3.23 | +0.03 | -0.004 | -3.26 | 134.4 |
| ihp-sg13g2 | sg13g2_buf_8 | A-X-rise | 342 | wire delay | +3.32 | +0.00 | +0.005 | +3.31 | 134.4 |
| ihp-sg13g2 | sg13g2_buf_8 | A-X-rise | 1022 | gate delay | -2.12 | -0.13 | -0.011 | -1.98 | 13.8 |
| ihp-sg13g2 | sg13g2_buf_8 | A-X-rise | 1022 | near-end slew | -10.62 | +0.01 | -0.006 | -10.63 | 13.8 |
| ihp-sg13g2 | sg13g2_buf_8 | A-X-rise | 1022 | wire delay | -0.76 | +0.00 | -0.000 | -0.76 | 13.8 |
| ihp-sg13g2 | sg13g2_buf_8 | A-X-fall | 342 | gate delay | -10.08 | -0.39 | +0.002 | -9.69 | 76.1 |
| ihp-sg13g2 | sg13g2_buf_8 | A-X-fall | 342 | near-end slew | -6.49 | +0.08 | -0.004 | -6.57 | 76.1 |
| ihp-sg13g2 | sg13g2_buf_8 | A-X-fall | 342 | wire delay | +1.77 | +0.00 | -0.001 | +1.77 | 76.1 |
| ihp-sg13g2 | sg13g2_buf_8 | A-X-fall | 1022 | gate delay | -2.75 | -0.13 | +0.001 | -2.62 | 14.9 |
| ihp-sg13g2 | sg13g2_buf_8 | A-X-fall | 1022 | near-end slew | -7.21 | -0.03 | -0.004 | -7.17 | 14.9 |
| ihp-sg13g2 | sg13g2_buf_8 | A-X-fall | 1022 | wire delay | -1.45 | +0.00 | -0.001 | -1.44 | 14.9 |
| ihp-sg13g2 | sg13g2_and2_1 | A-X-rise_B1 | 342 | gate delay | -7.35 | +0.05 | -0.002 | -7.40 | 205.7 |
| ihp-sg13g2 | sg13g2_and2_1 | A-X-rise_B1 | 342 | near-end slew | +3.36 | +0.00 | +0.000 | +3.36 | 205.7 |
| ihp-sg13g2 | sg13g2_and2_1 | A-X-rise_B1 | 342 | wire delay | +0.70 | +0.00 | -0.000 | +0.70 | 205.7 |
| ihp-sg13g2 | sg13g2_and2_1 | A-X-rise_B1 | 1022 | gate delay | -7.09 | +0.05 | -0.003 | -7.14 | 225.3 |
| ihp-sg13g2 | sg13g2_and2_1 | A-X-rise_B1 | 1022 | near-end slew | +9.22 | +0.00 | +0.003 | +9.22 | 225.3 |
| ihp-sg13g2 | sg13g2_and2_1 | A-X-rise_B1 | 1022 | wire delay | +0.28 | +0.00 | +0.000 | +0.28 | 225.3 |
| ihp-sg13g2 | sg13g2_and2_1 | A-X-fall_B1 | 342 | gate delay | -6.08 | +0.04 | -0.000 | -6.11 | 204.7 |
| ihp-sg13g2 | sg13g2_and2_1 | A-X-fall_B1 | 342 | near-end slew | +1.99 | +0.00 | -0.000 | +1.98 | 204.7 |
| ihp-sg13g2 | sg13g2_and2_1 | A-X-fall_B1 | 342 | wire delay | +0.47 | +0.00 | +0.000 | +0.47 | 204.7 |
| ihp-sg13g2 | sg13g2_and2_1 | A-X-fall_B1 | 1022 | gate delay | -5.88 | +0.04 | -0.001 | -5.92 | 221.5 |
| ihp-sg13g2 | sg13g2_and2_1 | A-X-fall_B1 | 1022 | near-end slew | +1.27 | +0.00 | +0.000 | +1.27 | 221.5 |
| ihp-sg13g2 | sg13g2_and2_1 | A-X-fall_B1 | 1022 | wire delay | +0.08 | +0.00 | +0.000 | +0.08 | 221.5 |
| ihp-sg13g2 | sg13g2_and2_1 | B-X-rise_A1 | 342 | gate delay | -7.44 | -0.06 | +0.002 | -7.38 | 205.7 |
| ihp-sg13g2 | sg13g2_and2_1 | B-X-rise_A1 | 342 | near-end slew | +3.36 | +0.00 | -0.000 | +3.36 | 205.7 |
| ihp-sg13g2 | sg13g2_and2_1 | B-X-rise_A1 | 342 | wire delay | +0.70 | +0.00 | +0.000 | +0.70 | 205.7 |
| ihp-sg13g2 | sg13g2_and2_1 | B-X-rise_A1 | 1022 | gate delay | -7.20 | -0.06 | +0.001 | -7.14 | 225.3 |
| ihp-sg13g2 | sg13g2_and2_1 | B-X-rise_A1 | 1022 | near-end slew | +9.23 | +0.00 | +0.003 | +9.23 | 225.3 |
| ihp-sg13g2 | sg13g2_and2_1 | B-X-rise_A1 | 1022 | wire delay | +0.28 | +0.00 | +0.000 | +0.28 | 225.3 |
| ihp-sg13g2 | sg13g2_and2_1 | B-X-fall_A1 | 342 | gate delay | -7.25 | +0.01 | -0.003 | -7.26 | 205.2 |
| ihp-sg13g2 | sg13g2_and2_1 | B-X-fall_A1 | 342 | near-end slew | +1.61 | +0.01 | -0.000 | +1.60 | 205.2 |
| ihp-sg13g2 | sg13g2_and2_1 | B-X-fall_A1 | 342 | wire delay | +0.42 | +0.00 | +0.000 | +0.42 | 205.2 |
| ihp-sg13g2 | sg13g2_and2_1 | B-X-fall_A1 | 1022 | gate delay | -7.30 | +0.01 | -0.003 | -7.30 | 220.6 |
| ihp-sg13g2 | sg13g2_and2_1 | B-X-fall_A1 | 1022 | near-end slew | +1.06 | +0.01 | -0.000 | +1.05 | 220.6 |
| ihp-sg13g2 | sg13g2_and2_1 | B-X-fall_A1 | 1022 | wire delay | +0.20 | +0.00 | -0.000 | +0.20 | 220.6 |

## Near-end crossings behind the slew

The near-end slew is the difference of two crossings, so the errors of both add. The table gives the MVTM error of the near end's crossing of each slew threshold and of the output threshold.

| kit | cell | arc | R (ohm) | lower slew crossing (ps) | output crossing (ps) | upper slew crossing (ps) |
|---|---|---|---|---|---|---|
| sky130A | sky130_fd_sc_hd__buf_8 | A-X-rise | 342 | -9.00 | -5.32 | -5.85 |
| sky130A | sky130_fd_sc_hd__buf_8 | A-X-rise | 1022 | -0.44 | -8.54 | -4.67 |
| sky130A | sky130_fd_sc_hd__buf_8 | A-X-fall | 342 | -8.07 | -19.40 | -16.06 |
| sky130A | sky130_fd_sc_hd__buf_8 | A-X-fall | 1022 | -1.77 | -6.95 | -19.75 |
| sky130A | sky130_fd_sc_hd__and2_4 | A-X-rise_B1 | 342 | -14.41 | -15.22 | -16.14 |
| sky130A | sky130_fd_sc_hd__and2_4 | A-X-rise_B1 | 1022 | -13.57 | -14.56 | -15.87 |
| sky130A | sky130_fd_sc_hd__and2_4 | A-X-fall_B1 | 342 | -20.82 | -22.61 | -22.82 |
| sky130A | sky130_fd_sc_hd__and2_4 | A-X-fall_B1 | 1022 | -8.38 | -26.24 | -24.30 |
| sky130A | sky130_fd_sc_hd__and2_4 | B-X-rise_A1 | 342 | -14.50 | -15.30 | -16.22 |
| sky130A | sky130_fd_sc_hd__and2_4 | B-X-rise_A1 | 1022 | -13.65 | -14.64 | -15.95 |
| sky130A | sky130_fd_sc_hd__and2_4 | B-X-fall_A1 | 342 | -21.13 | -23.16 | -23.38 |
| sky130A | sky130_fd_sc_hd__and2_4 | B-X-fall_A1 | 1022 | -8.86 | -26.67 | -25.02 |
| ihp-sg13g2 | sg13g2_buf_8 | A-X-rise | 342 | -2.31 | -8.46 | -5.54 |
| ihp-sg13g2 | sg13g2_buf_8 | A-X-rise | 1022 | -0.33 | -2.12 | -10.95 |
| ihp-sg13g2 | sg13g2_buf_8 | A-X-fall | 342 | -3.06 | -10.08 | -9.55 |
| ihp-sg13g2 | sg13g2_buf_8 | A-X-fall | 1022 | -0.54 | -2.75 | -7.75 |
| ihp-sg13g2 | sg13g2_and2_1 | A-X-rise_B1 | 342 | -11.32 | -7.35 | -7.96 |
| ihp-sg13g2 | sg13g2_and2_1 | A-X-rise_B1 | 1022 | -17.79 | -7.09 | -8.56 |
| ihp-sg13g2 | sg13g2_and2_1 | A-X-fall_B1 | 342 | -8.51 | -6.08 | -6.53 |
| ihp-sg13g2 | sg13g2_and2_1 | A-X-fall_B1 | 1022 | -8.45 | -5.88 | -7.18 |
| ihp-sg13g2 | sg13g2_and2_1 | B-X-rise_A1 | 342 | -11.41 | -7.44 | -8.05 |
| ihp-sg13g2 | sg13g2_and2_1 | B-X-rise_A1 | 1022 | -17.91 | -7.20 | -8.67 |
| ihp-sg13g2 | sg13g2_and2_1 | B-X-fall_A1 | 342 | -9.36 | -7.25 | -7.75 |
| ihp-sg13g2 | sg13g2_and2_1 | B-X-fall_A1 | 1022 | -9.59 | -7.30 | -8.53 |

## Threshold spacing

To tell the method's own error from the error of its V spacing, the buffers were characterised again with thresholds every 0.01 of the swing (98 thresholds, `characterise --v-step 0.01`) and solved on the same loads. Any placement of thresholds at the waveform's knee lies within 0.005 of the swing of one of these thresholds.

| kit | cell | arc | R (ohm) | figure | MVTM error, step 0.05 | MVTM error, step 0.01 |
|---|---|---|---|---|---|---|
| sky130A | sky130_fd_sc_hd__buf_8 | A-X-rise | 342 | gate delay | -5.32 ps (-2.9 %) | -5.85 ps (-3.2 %) |
| sky130A | sky130_fd_sc_hd__buf_8 | A-X-rise | 342 | near-end slew | +3.15 ps (+1.0 %) | +3.02 ps (+1.0 %) |
| sky130A | sky130_fd_sc_hd__buf_8 | A-X-rise | 342 | wire delay | +0.03 ps (+0.0 %) | +0.00 ps (+0.0 %) |
| sky130A | sky130_fd_sc_hd__buf_8 | A-X-rise | 1022 | gate delay | -8.54 ps (-12.0 %) | -8.17 ps (-11.5 %) |
| sky130A | sky130_fd_sc_hd__buf_8 | A-X-rise | 1022 | near-end slew | -4.24 ps (-1.6 %) | -3.57 ps (-1.4 %) |
| sky130A | sky130_fd_sc_hd__buf_8 | A-X-rise | 1022 | wire delay | +4.72 ps (+2.0 %) | +4.04 ps (+1.7 %) |
| sky130A | sky130_fd_sc_hd__buf_8 | A-X-fall | 342 | gate delay | -19.40 ps (-16.1 %) | -21.40 ps (-17.8 %) |
| sky130A | sky130_fd_sc_hd__buf_8 | A-X-fall | 342 | near-end slew | -8.00 ps (-7.2 %) | -7.68 ps (-6.9 %) |
| sky130A | sky130_fd_sc_hd__buf_8 | A-X-fall | 342 | wire delay | +4.52 ps (+6.6 %) | +4.31 ps (+6.3 %) |
| sky130A | sky130_fd_sc_hd__buf_8 | A-X-fall | 1022 | gate delay | -6.95 ps (-7.9 %) | -12.61 ps (-14.4 %) |
| sky130A | sky130_fd_sc_hd__buf_8 | A-X-fall | 1022 | near-end slew | -17.98 ps (-41.1 %) | -17.91 ps (-41.0 %) |
| sky130A | sky130_fd_sc_hd__buf_8 | A-X-fall | 1022 | wire delay | -1.51 ps (-0.9 %) | -2.30 ps (-1.3 %) |
| ihp-sg13g2 | sg13g2_buf_8 | A-X-rise | 342 | gate delay | -8.46 ps (-12.4 %) | -8.47 ps (-12.4 %) |
| ihp-sg13g2 | sg13g2_buf_8 | A-X-rise | 342 | near-end slew | -3.23 ps (-2.9 %) | -2.94 ps (-2.6 %) |
| ihp-sg13g2 | sg13g2_buf_8 | A-X-rise | 342 | wire delay | +3.32 ps (+4.3 %) | +2.98 ps (+3.9 %) |
| ihp-sg13g2 | sg13g2_buf_8 | A-X-rise | 1022 | gate delay | -2.12 ps (-4.2 %) | -2.23 ps (-4.5 %) |
| ihp-sg13g2 | sg13g2_buf_8 | A-X-rise | 1022 | near-end slew | -10.62 ps (-30.7 %) | -9.68 ps (-28.0 %) |
| ihp-sg13g2 | sg13g2_buf_8 | A-X-rise | 1022 | wire delay | -0.76 ps (-0.4 %) | -1.12 ps (-0.6 %) |
| ihp-sg13g2 | sg13g2_buf_8 | A-X-fall | 342 | gate delay | -10.08 ps (-13.8 %) | -10.47 ps (-14.3 %) |
| ihp-sg13g2 | sg13g2_buf_8 | A-X-fall | 342 | near-end slew | -6.49 ps (-8.8 %) | -6.22 ps (-8.4 %) |
| ihp-sg13g2 | sg13g2_buf_8 | A-X-fall | 342 | wire delay | +1.77 ps (+2.6 %) | +1.68 ps (+2.5 %) |
| ihp-sg13g2 | sg13g2_buf_8 | A-X-fall | 1022 | gate delay | -2.75 ps (-4.7 %) | -2.90 ps (-5.0 %) |
| ihp-sg13g2 | sg13g2_buf_8 | A-X-fall | 1022 | near-end slew | -7.21 ps (-27.1 %) | -7.19 ps (-27.0 %) |
| ihp-sg13g2 | sg13g2_buf_8 | A-X-fall | 1022 | wire delay | -1.45 ps (-0.9 %) | -1.92 ps (-1.2 %) |

## Outcome

13 figures miss their bound:

- sky130A sky130_fd_sc_hd__buf_8 A-X-rise on pi:Cn=2f,R=1022,Cf=200f: gate delay -8.54 ps (-12.0 %)
- sky130A sky130_fd_sc_hd__buf_8 A-X-fall on pi:Cn=2f,R=342,Cf=200f: gate delay -19.40 ps (-16.1 %)
- sky130A sky130_fd_sc_hd__buf_8 A-X-fall on pi:Cn=2f,R=342,Cf=200f: wire delay +4.52 ps (+6.6 %)
- sky130A sky130_fd_sc_hd__buf_8 A-X-fall on pi:Cn=2f,R=1022,Cf=200f: gate delay -6.95 ps (-7.9 %)
- sky130A sky130_fd_sc_hd__buf_8 A-X-fall on pi:Cn=2f,R=1022,Cf=200f: near-end slew -17.98 ps (-41.1 %)
- sky130A sky130_fd_sc_hd__and2_4 A-X-fall_B1 on pi:Cn=2f,R=342,Cf=200f: gate delay -22.61 ps (-9.7 %)
- sky130A sky130_fd_sc_hd__and2_4 A-X-fall_B1 on pi:Cn=2f,R=1022,Cf=200f: gate delay -26.24 ps (-17.4 %)
- sky130A sky130_fd_sc_hd__and2_4 B-X-fall_A1 on pi:Cn=2f,R=342,Cf=200f: gate delay -23.16 ps (-9.6 %)
- sky130A sky130_fd_sc_hd__and2_4 B-X-fall_A1 on pi:Cn=2f,R=1022,Cf=200f: gate delay -26.67 ps (-16.7 %)
- ihp-sg13g2 sg13g2_buf_8 A-X-rise on pi:Cn=2f,R=342,Cf=200f: gate delay -8.46 ps (-12.4 %)
- ihp-sg13g2 sg13g2_buf_8 A-X-rise on pi:Cn=2f,R=1022,Cf=200f: near-end slew -10.62 ps (-30.7 %)
- ihp-sg13g2 sg13g2_buf_8 A-X-fall on pi:Cn=2f,R=342,Cf=200f: gate delay -10.08 ps (-13.8 %)
- ihp-sg13g2 sg13g2_buf_8 A-X-fall on pi:Cn=2f,R=1022,Cf=200f: near-end slew -7.21 ps (-27.1 %)

The table and time step parts stay below 1 ps at every point, so each miss is the method's own. Where the finer thresholds were solved, no missed figure comes inside its bound, so no placement of the thresholds, at the knee or elsewhere, can mend it, and the thresholds stay at 0.05 to 0.95 in steps of 0.05, plus 0.98. Each arc with a miss stands on the pending list with its largest error, and `drive` refuses it until it passes:

```
numthreshwave:drive:sky130A/sky130_fd_sc_hd__buf_8/A-X-rise  gate delay -12.0 % at Cn 2 fF, R 1022 ohm in the risk run
numthreshwave:drive:sky130A/sky130_fd_sc_hd__buf_8/A-X-fall  near-end slew -41.1 % at Cn 2 fF, R 1022 ohm in the risk run
numthreshwave:drive:sky130A/sky130_fd_sc_hd__and2_4/A-X-fall_B1  gate delay -17.4 % at Cn 2 fF, R 1022 ohm in the risk run
numthreshwave:drive:sky130A/sky130_fd_sc_hd__and2_4/B-X-fall_A1  gate delay -16.7 % at Cn 2 fF, R 1022 ohm in the risk run
numthreshwave:drive:ihp-sg13g2/sg13g2_buf_8/A-X-rise  near-end slew -30.7 % at Cn 2 fF, R 1022 ohm in the risk run
numthreshwave:drive:ihp-sg13g2/sg13g2_buf_8/A-X-fall  near-end slew -27.1 % at Cn 2 fF, R 1022 ohm in the risk run
```
