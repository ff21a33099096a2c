# The table current source against MVTM and single Ceff

The table current source drives the near end with the current read from the T(V, C) table curve that passes through the present point, in parallel with the arc's output capacitance C_o, one threshold interval a step. Its points are those of the accuracy gate: the specification's grid (tests/cases/rc_grid.csv) and the held-out loads (tests/cases/rc_heldout.csv), on every arc of every cell, each solved by MVTM, the table current source and single Ceff on the cell's table and by ngspice on the kit's transistor netlist. Errors are in percent of ngspice, and the worst is the error of largest size with its sign. Both gated methods are held to 5 % or 2 ps for gate and wire delay and 10 % or 2 ps for the near-end slew.

Sweep: `numthreshwave sweep --grid tests/cases/rc_grid.csv,tests/cases/rc_heldout.csv --kits sky130A,ihp-sg13g2` at commit eead819 with uncommitted changes, 154 s, 36 ngspice sessions, 192 blocks sent and 0 taken from the cache. Tables: build/lib/sky130A from `numthreshwave characterise --kit sky130A --cells inv_2,nand2_1,xor2_1,and2_4,mux2_1,buf_8 --out build/lib/sky130A --jobs 6` at eead819; build/lib/ihp-sg13g2 from `numthreshwave characterise --kit ihp-sg13g2 --cells inv_2,nand2_1,xor2_1,and2_1,mux2_1,buf_8 --out build/lib/ihp-sg13g2 --jobs 6` at eead819 with uncommitted changes.

This report: `python -m numthreshwave.current_report` at commit cf736dc with uncommitted changes, 2026-12-21 03:26 UTC, 3 s. The split below takes three ngspice runs a point, from the cache where they ran before.

## Where the table current source misses

2 of 256 arcs and slew classes miss a bound on at least one point. Each stands on the pending list as `numthreshwave:current:KIT/CELL/ARC@CLASS`, and its worst point is:

- ihp-sg13g2/sg13g2_inv_2/A-Y-fall@20p: ihp-sg13g2 sg13g2_inv_2 A-Y-fall at 20 ps on pi:Cn=2f,R=1022,Cf=200f: gate delay -4.84 ps (-9.0 %) against 53.53 ps, 1.81 of the bound
- ihp-sg13g2/sg13g2_inv_2/A-Y-rise@20p: ihp-sg13g2 sg13g2_inv_2 A-Y-rise at 20 ps on pi:Cn=3.1f,R=1397,Cf=200.2f: gate delay -3.84 ps (-6.9 %) against 55.98 ps, 1.37 of the bound

8 arcs have a C_o that lies more than a factor of 2 from its ac determination, and each stands on the list as `numthreshwave:current-co:KIT/CELL/ARC`:

- ihp-sg13g2/sg13g2_mux2_1/A0-X-fall_A10_S0: C_o 1.68 fF and its ac determination 3.48 fF differ by 2.08 times, more than 2
- ihp-sg13g2/sg13g2_mux2_1/A1-X-fall_A00_S1: C_o 1.68 fF and its ac determination 3.48 fF differ by 2.08 times, more than 2
- sky130A/sky130_fd_sc_hd__and2_4/A-X-fall_B1: C_o 3.11 fF and its ac determination 6.75 fF differ by 2.17 times, more than 2
- sky130A/sky130_fd_sc_hd__and2_4/B-X-fall_A1: C_o 3.12 fF and its ac determination 6.75 fF differ by 2.16 times, more than 2
- sky130A/sky130_fd_sc_hd__mux2_1/A0-X-fall_A11_S0: C_o 0.799 fF and its ac determination 1.96 fF differ by 2.46 times, more than 2
- sky130A/sky130_fd_sc_hd__mux2_1/A1-X-fall_A01_S1: C_o 0.798 fF and its ac determination 1.96 fF differ by 2.46 times, more than 2
- sky130A/sky130_fd_sc_hd__mux2_1/S-X-fall_A00_A11: C_o 0.934 fF and its ac determination 1.96 fF differ by 2.10 times, more than 2
- sky130A/sky130_fd_sc_hd__mux2_1/S-X-fall_A01_A10: C_o 0.92 fF and its ac determination 1.96 fF differ by 2.13 times, more than 2

## Worst error by kit and slew class

Each cell gives the error in percent of ngspice at the point whose error is the largest share of its bound, with that share in parentheses. A share above 1 misses. The worst point is taken by share because a figure of a few picoseconds can be many percent off and still inside the 2 ps of its bound.

| kit | slew class | points | gate delay MVTM | gate delay current source | gate delay Ceff | near-end slew MVTM | near-end slew current source | near-end slew Ceff | wire delay MVTM | wire delay current source | wire delay Ceff |
|---|---|---|---|---|---|---|---|---|---|---|---|
| sky130A | 20p | 512 | -17.4 (3.47) | -3.3 (0.67) | -74.3 (14.86) | -41.1 (4.11) | +4.3 (0.23) | -91.4 (9.14) | +6.6 (1.33) | +2.0 (0.40) | -39.9 (7.98) |
| sky130A | 200p | 160 | -18.3 (3.67) | -2.9 (0.59) | -34.7 (6.94) | -36.4 (3.64) | +3.6 (0.36) | -88.9 (8.89) | +3.0 (0.59) | -1.7 (0.34) | -38.7 (7.74) |
| sky130A | 500p | 160 | -31.5 (6.29) | -2.3 (0.46) | -46.9 (9.37) | -34.3 (3.43) | +2.6 (0.26) | -84.8 (8.48) | +10.4 (2.07) | +2.9 (0.57) | -37.8 (7.55) |
| sky130A | 1.5n | 160 | -24.1 (4.81) | -2.6 (0.53) | -24.3 (4.85) | -29.5 (2.95) | -3.0 (0.30) | -74.1 (7.41) | +4.4 (0.89) | -3.2 (0.63) | -31.5 (6.30) |
| ihp-sg13g2 | 20p | 514 | -13.8 (2.75) | -9.0 (1.81) | -66.9 (13.39) | -30.7 (3.07) | -8.4 (0.84) | -94.0 (9.40) | +4.3 (0.86) | -1.7 (0.35) | -42.8 (8.55) |
| ihp-sg13g2 | 200p | 160 | -34.7 (6.94) | -3.2 (0.64) | -30.7 (6.15) | -30.8 (3.08) | +4.3 (0.43) | -84.3 (8.43) | +6.5 (1.31) | +1.1 (0.22) | -38.3 (7.66) |
| ihp-sg13g2 | 500p | 160 | -27.0 (5.39) | -2.9 (0.57) | -26.4 (5.27) | -31.0 (3.10) | +4.4 (0.44) | -77.1 (7.71) | +8.2 (1.63) | -1.0 (0.20) | -30.9 (6.18) |
| ihp-sg13g2 | 1.5n | 160 | -18.5 (3.70) | +1.5 (0.31) | -35.0 (7.00) | -27.6 (2.76) | +5.3 (0.53) | -76.1 (7.61) | +4.0 (0.80) | -4.6 (0.91) | -33.3 (6.67) |

## Worst error by arc and slew class

Each cell gives the error of largest size in percent of ngspice, with its sign. Where the table current source misses a bound, its figure is in bold.

| kit | cell | arc | slew class | points | gate delay MVTM | gate delay current source | gate delay Ceff | near-end slew MVTM | near-end slew current source | near-end slew Ceff | wire delay MVTM | wire delay current source | wire delay Ceff |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ihp-sg13g2 | sg13g2_and2_1 | A-X-fall_B1 | 20p | 16 | -3.9 | +0.8 | -36.3 | -0.7 | -0.6 | -68.5 | +0.9 | +0.9 | -23.8 |
| ihp-sg13g2 | sg13g2_and2_1 | A-X-fall_B1 | 200p | 5 | -6.1 | -2.1 | -30.7 | -2.0 | +0.8 | -68.1 | +1.6 | -0.9 | -23.6 |
| ihp-sg13g2 | sg13g2_and2_1 | A-X-fall_B1 | 500p | 5 | -5.4 | -2.0 | -26.4 | -1.6 | -1.6 | -66.8 | -1.1 | -1.1 | -22.9 |
| ihp-sg13g2 | sg13g2_and2_1 | A-X-fall_B1 | 1.5n | 5 | -7.1 | +0.7 | -35.0 | -0.4 | -0.4 | -73.0 | -1.1 | -1.1 | -28.8 |
| ihp-sg13g2 | sg13g2_and2_1 | A-X-rise_B1 | 20p | 16 | -3.6 | +1.2 | -18.5 | +1.0 | -0.8 | -51.8 | +1.4 | +1.4 | -12.2 |
| ihp-sg13g2 | sg13g2_and2_1 | A-X-rise_B1 | 200p | 5 | -5.3 | -1.9 | -16.8 | +1.1 | +0.5 | -51.5 | +1.1 | +1.1 | -12.2 |
| ihp-sg13g2 | sg13g2_and2_1 | A-X-rise_B1 | 500p | 5 | -3.9 | -1.8 | -15.2 | -1.6 | -1.6 | -51.1 | +1.2 | +1.2 | -12.2 |
| ihp-sg13g2 | sg13g2_and2_1 | A-X-rise_B1 | 1.5n | 5 | -5.3 | +0.4 | -20.6 | +0.6 | -0.7 | -56.6 | +1.1 | +1.1 | -15.6 |
| ihp-sg13g2 | sg13g2_and2_1 | B-X-fall_A1 | 20p | 16 | -3.9 | +0.9 | -35.3 | -0.7 | -0.8 | -68.3 | +0.8 | -0.9 | -23.6 |
| ihp-sg13g2 | sg13g2_and2_1 | B-X-fall_A1 | 200p | 5 | -5.6 | -2.1 | -29.8 | -1.9 | +1.0 | -68.0 | +1.7 | -0.8 | -23.5 |
| ihp-sg13g2 | sg13g2_and2_1 | B-X-fall_A1 | 500p | 5 | -5.2 | -2.1 | -25.4 | -1.6 | -1.6 | -66.8 | -1.2 | -1.2 | -22.9 |
| ihp-sg13g2 | sg13g2_and2_1 | B-X-fall_A1 | 1.5n | 5 | -6.2 | +0.6 | -33.9 | -0.5 | -0.4 | -73.1 | -1.2 | -1.2 | -28.9 |
| ihp-sg13g2 | sg13g2_and2_1 | B-X-rise_A1 | 20p | 16 | -3.6 | +1.2 | -18.3 | +1.0 | -0.8 | -51.8 | +1.4 | +1.4 | -12.2 |
| ihp-sg13g2 | sg13g2_and2_1 | B-X-rise_A1 | 200p | 5 | -4.7 | -1.7 | -16.6 | +1.1 | +0.7 | -51.6 | +1.1 | +1.1 | -12.2 |
| ihp-sg13g2 | sg13g2_and2_1 | B-X-rise_A1 | 500p | 5 | -3.6 | -1.9 | -15.1 | +1.0 | -1.0 | -51.2 | +1.3 | +1.3 | -12.2 |
| ihp-sg13g2 | sg13g2_and2_1 | B-X-rise_A1 | 1.5n | 5 | -5.3 | +0.5 | -20.4 | +0.7 | -0.7 | -56.6 | +1.2 | +1.2 | -15.7 |
| ihp-sg13g2 | sg13g2_buf_8 | A-X-fall | 20p | 16 | -13.8 | -2.4 | -11.0 | -27.1 | -8.3 | -72.9 | +2.6 | +0.9 | -27.8 |
| ihp-sg13g2 | sg13g2_buf_8 | A-X-fall | 200p | 5 | -9.6 | -3.2 | -14.6 | -25.7 | +4.3 | -71.8 | +3.4 | -0.7 | -32.5 |
| ihp-sg13g2 | sg13g2_buf_8 | A-X-fall | 500p | 5 | -8.6 | -2.9 | -6.6 | -25.6 | +4.4 | -58.8 | +1.2 | +0.9 | -20.7 |
| ihp-sg13g2 | sg13g2_buf_8 | A-X-fall | 1.5n | 5 | -8.5 | -0.6 | -5.8 | -22.4 | +5.3 | -47.4 | -1.8 | +1.1 | -16.6 |
| ihp-sg13g2 | sg13g2_buf_8 | A-X-rise | 20p | 16 | -12.4 | -2.2 | -14.4 | -30.7 | -8.4 | -86.0 | +4.3 | +1.1 | -37.0 |
| ihp-sg13g2 | sg13g2_buf_8 | A-X-rise | 200p | 5 | -7.2 | -3.1 | -19.5 | -30.8 | -2.5 | -83.4 | +0.9 | -0.6 | -33.2 |
| ihp-sg13g2 | sg13g2_buf_8 | A-X-rise | 500p | 5 | -8.8 | -2.8 | -6.9 | -31.0 | -1.7 | -77.1 | +1.5 | -0.7 | -30.9 |
| ihp-sg13g2 | sg13g2_buf_8 | A-X-rise | 1.5n | 5 | -8.8 | -0.5 | -6.2 | -27.6 | +2.0 | -63.3 | +2.1 | +1.0 | -25.5 |
| ihp-sg13g2 | sg13g2_inv_2 | A-Y-fall | 20p | 17 | -6.5 | **-9.0** | -52.9 | +4.4 | +4.4 | -94.0 | +0.8 | +1.6 | -39.7 |
| ihp-sg13g2 | sg13g2_inv_2 | A-Y-fall | 200p | 5 | -33.0 | -1.4 | -26.7 | -2.3 | -1.1 | -78.7 | +6.5 | -1.8 | -31.2 |
| ihp-sg13g2 | sg13g2_inv_2 | A-Y-fall | 500p | 5 | -27.0 | -0.9 | -16.5 | -7.2 | +0.6 | -52.5 | +4.2 | -1.8 | -16.3 |
| ihp-sg13g2 | sg13g2_inv_2 | A-Y-fall | 1.5n | 5 | -18.5 | -0.7 | -8.3 | -14.0 | -3.8 | -26.9 | +4.0 | +2.3 | +5.4 |
| ihp-sg13g2 | sg13g2_inv_2 | A-Y-rise | 20p | 17 | -10.8 | **-6.9** | -66.9 | +4.6 | +4.6 | -93.5 | +1.4 | +1.3 | -42.8 |
| ihp-sg13g2 | sg13g2_inv_2 | A-Y-rise | 200p | 5 | -34.7 | -1.4 | -27.0 | -0.9 | -0.4 | -84.3 | +5.2 | -1.5 | -38.3 |
| ihp-sg13g2 | sg13g2_inv_2 | A-Y-rise | 500p | 5 | -26.9 | -0.9 | -15.2 | -3.9 | -0.7 | -53.3 | +8.2 | -1.5 | -16.4 |
| ihp-sg13g2 | sg13g2_inv_2 | A-Y-rise | 1.5n | 5 | -18.1 | +0.9 | -7.4 | -12.3 | -2.9 | -28.4 | +3.1 | -1.4 | +3.7 |
| ihp-sg13g2 | sg13g2_mux2_1 | A0-X-fall_A10_S0 | 20p | 16 | -6.7 | +1.3 | -27.8 | -0.5 | -1.2 | -65.2 | +0.9 | -1.7 | -22.1 |
| ihp-sg13g2 | sg13g2_mux2_1 | A0-X-fall_A10_S0 | 200p | 5 | -6.9 | -1.8 | -24.3 | -0.8 | -0.8 | -65.0 | -0.8 | -0.8 | -21.9 |
| ihp-sg13g2 | sg13g2_mux2_1 | A0-X-fall_A10_S0 | 500p | 5 | -8.4 | -1.7 | -20.5 | -1.6 | -1.6 | -63.2 | -1.1 | -1.1 | -21.0 |
| ihp-sg13g2 | sg13g2_mux2_1 | A0-X-fall_A10_S0 | 1.5n | 5 | -9.0 | -0.4 | -14.1 | -1.1 | +0.7 | -59.4 | -1.5 | -1.5 | -19.0 |
| ihp-sg13g2 | sg13g2_mux2_1 | A0-X-fall_A11_S0 | 20p | 16 | -4.7 | +1.2 | -28.9 | -0.6 | -1.1 | -66.2 | +0.8 | -1.5 | -22.4 |
| ihp-sg13g2 | sg13g2_mux2_1 | A0-X-fall_A11_S0 | 200p | 5 | -5.1 | -1.8 | -25.2 | -0.6 | +0.4 | -66.0 | -0.9 | -0.9 | -22.3 |
| ihp-sg13g2 | sg13g2_mux2_1 | A0-X-fall_A11_S0 | 500p | 5 | -6.3 | -1.8 | -21.4 | -1.2 | -1.2 | -64.6 | -1.2 | -1.2 | -21.6 |
| ihp-sg13g2 | sg13g2_mux2_1 | A0-X-fall_A11_S0 | 1.5n | 5 | -6.6 | +0.6 | -15.4 | -0.7 | +0.7 | -61.8 | -1.3 | -1.3 | -20.1 |
| ihp-sg13g2 | sg13g2_mux2_1 | A0-X-rise_A10_S0 | 20p | 16 | -1.9 | +1.4 | -18.0 | +1.0 | -0.9 | -51.7 | +1.4 | +1.4 | -12.2 |
| ihp-sg13g2 | sg13g2_mux2_1 | A0-X-rise_A10_S0 | 200p | 5 | -2.6 | -1.9 | -16.3 | +1.1 | -0.3 | -51.6 | +0.9 | +0.9 | -12.2 |
| ihp-sg13g2 | sg13g2_mux2_1 | A0-X-rise_A10_S0 | 500p | 5 | -3.9 | -2.0 | -14.7 | -1.4 | -1.4 | -51.2 | -1.1 | -1.1 | -12.2 |
| ihp-sg13g2 | sg13g2_mux2_1 | A0-X-rise_A10_S0 | 1.5n | 5 | -5.0 | +0.4 | -11.5 | +0.6 | +1.0 | -50.0 | -1.2 | -1.2 | -11.9 |
| ihp-sg13g2 | sg13g2_mux2_1 | A0-X-rise_A11_S0 | 20p | 16 | -2.5 | +1.5 | -18.1 | +1.2 | -1.0 | -51.6 | -2.2 | -2.2 | -12.3 |
| ihp-sg13g2 | sg13g2_mux2_1 | A0-X-rise_A11_S0 | 200p | 5 | -3.5 | -1.9 | -16.4 | +1.1 | -0.8 | -51.4 | -1.1 | -1.1 | -12.3 |
| ihp-sg13g2 | sg13g2_mux2_1 | A0-X-rise_A11_S0 | 500p | 5 | -5.2 | -1.9 | -14.7 | -1.7 | -1.7 | -50.9 | -1.2 | -1.2 | -12.2 |
| ihp-sg13g2 | sg13g2_mux2_1 | A0-X-rise_A11_S0 | 1.5n | 5 | -7.1 | +0.4 | -11.4 | -0.5 | +1.2 | -49.5 | -1.4 | -1.4 | -11.9 |
| ihp-sg13g2 | sg13g2_mux2_1 | A1-X-fall_A00_S1 | 20p | 16 | -6.7 | +1.3 | -27.8 | -0.5 | -1.2 | -65.2 | +0.9 | -1.7 | -22.1 |
| ihp-sg13g2 | sg13g2_mux2_1 | A1-X-fall_A00_S1 | 200p | 5 | -6.9 | -1.8 | -24.3 | -0.8 | -0.8 | -65.0 | -0.8 | -0.8 | -21.9 |
| ihp-sg13g2 | sg13g2_mux2_1 | A1-X-fall_A00_S1 | 500p | 5 | -8.4 | -1.7 | -20.5 | -1.6 | -1.6 | -63.2 | -1.1 | -1.1 | -21.0 |
| ihp-sg13g2 | sg13g2_mux2_1 | A1-X-fall_A00_S1 | 1.5n | 5 | -9.0 | -0.4 | -14.1 | -1.1 | +0.7 | -59.4 | -1.5 | -1.5 | -19.0 |
| ihp-sg13g2 | sg13g2_mux2_1 | A1-X-fall_A01_S1 | 20p | 16 | -4.8 | +1.2 | -28.8 | -0.6 | -1.1 | -66.1 | +0.8 | -1.5 | -22.4 |
| ihp-sg13g2 | sg13g2_mux2_1 | A1-X-fall_A01_S1 | 200p | 5 | -5.1 | -1.8 | -25.2 | -0.6 | +0.4 | -66.0 | -0.9 | -0.9 | -22.3 |
| ihp-sg13g2 | sg13g2_mux2_1 | A1-X-fall_A01_S1 | 500p | 5 | -6.3 | -1.8 | -21.4 | -1.2 | -1.2 | -64.6 | -1.2 | -1.2 | -21.6 |
| ihp-sg13g2 | sg13g2_mux2_1 | A1-X-fall_A01_S1 | 1.5n | 5 | -6.6 | +0.6 | -15.4 | -0.7 | +0.7 | -61.8 | -1.3 | -1.3 | -20.1 |
| ihp-sg13g2 | sg13g2_mux2_1 | A1-X-rise_A00_S1 | 20p | 16 | -1.9 | +1.4 | -18.0 | +1.0 | -0.9 | -51.7 | +1.4 | +1.4 | -12.2 |
| ihp-sg13g2 | sg13g2_mux2_1 | A1-X-rise_A00_S1 | 200p | 5 | -2.6 | -1.9 | -16.4 | +1.1 | -0.3 | -51.6 | +0.9 | +0.9 | -12.2 |
| ihp-sg13g2 | sg13g2_mux2_1 | A1-X-rise_A00_S1 | 500p | 5 | -3.9 | -2.0 | -14.7 | -1.4 | -1.4 | -51.2 | -1.1 | -1.1 | -12.2 |
| ihp-sg13g2 | sg13g2_mux2_1 | A1-X-rise_A00_S1 | 1.5n | 5 | -5.0 | +0.4 | -11.5 | +0.6 | +1.0 | -50.0 | -1.2 | -1.2 | -11.9 |
| ihp-sg13g2 | sg13g2_mux2_1 | A1-X-rise_A01_S1 | 20p | 16 | -2.5 | +1.5 | -18.1 | +1.2 | -1.0 | -51.6 | +1.4 | +1.4 | -12.3 |
| ihp-sg13g2 | sg13g2_mux2_1 | A1-X-rise_A01_S1 | 200p | 5 | -3.5 | -1.9 | -16.4 | +1.1 | -0.8 | -51.4 | -1.1 | -1.1 | -12.3 |
| ihp-sg13g2 | sg13g2_mux2_1 | A1-X-rise_A01_S1 | 500p | 5 | -5.2 | -1.9 | -14.7 | -1.7 | -1.7 | -50.9 | -1.2 | -1.2 | -12.2 |
| ihp-sg13g2 | sg13g2_mux2_1 | A1-X-rise_A01_S1 | 1.5n | 5 | -7.1 | +0.4 | -11.4 | -0.5 | +1.2 | -49.5 | -1.4 | -1.4 | -11.9 |
| ihp-sg13g2 | sg13g2_mux2_1 | S-X-fall_A00_A11 | 20p | 16 | -4.7 | +1.2 | -28.4 | -0.6 | -1.1 | -66.2 | +0.9 | -1.5 | -22.4 |
| ihp-sg13g2 | sg13g2_mux2_1 | S-X-fall_A00_A11 | 200p | 5 | -4.8 | -1.3 | -25.0 | -0.6 | +0.5 | -66.0 | -0.8 | -0.8 | -22.3 |
| ihp-sg13g2 | sg13g2_mux2_1 | S-X-fall_A00_A11 | 500p | 5 | -6.0 | -1.6 | -21.7 | -0.5 | -0.5 | -64.8 | -1.1 | -1.1 | -21.7 |
| ihp-sg13g2 | sg13g2_mux2_1 | S-X-fall_A00_A11 | 1.5n | 5 | -6.8 | +0.6 | -15.5 | -1.0 | -0.4 | -61.6 | -1.3 | -1.3 | -20.0 |
| ihp-sg13g2 | sg13g2_mux2_1 | S-X-fall_A01_A10 | 20p | 16 | -4.4 | +1.1 | -26.7 | -0.6 | -1.1 | -66.2 | +1.0 | -1.4 | -22.4 |
| ihp-sg13g2 | sg13g2_mux2_1 | S-X-fall_A01_A10 | 200p | 5 | -4.3 | -1.1 | -23.7 | -0.6 | +0.4 | -66.1 | -0.7 | -0.7 | -22.4 |
| ihp-sg13g2 | sg13g2_mux2_1 | S-X-fall_A01_A10 | 500p | 5 | -4.0 | -1.2 | -21.5 | -0.6 | +0.4 | -66.1 | -0.7 | -0.7 | -22.4 |
| ihp-sg13g2 | sg13g2_mux2_1 | S-X-fall_A01_A10 | 1.5n | 5 | -3.1 | +0.4 | -17.5 | -0.6 | +0.4 | -66.0 | -0.8 | -0.8 | -22.3 |
| ihp-sg13g2 | sg13g2_mux2_1 | S-X-rise_A00_A11 | 20p | 16 | -1.9 | +1.4 | -17.9 | +1.0 | -0.9 | -51.7 | +1.4 | +1.4 | -12.2 |
| ihp-sg13g2 | sg13g2_mux2_1 | S-X-rise_A00_A11 | 200p | 5 | -2.4 | -1.6 | -16.2 | +1.0 | -0.2 | -51.6 | +0.9 | +0.9 | -12.2 |
| ihp-sg13g2 | sg13g2_mux2_1 | S-X-rise_A00_A11 | 500p | 5 | -3.6 | -1.9 | -14.7 | +1.0 | -0.7 | -51.2 | -0.9 | -0.9 | -12.2 |
| ihp-sg13g2 | sg13g2_mux2_1 | S-X-rise_A00_A11 | 1.5n | 5 | -4.8 | +0.4 | -11.4 | +0.8 | +0.8 | -50.1 | -1.2 | -1.2 | -12.0 |
| ihp-sg13g2 | sg13g2_mux2_1 | S-X-rise_A01_A10 | 20p | 16 | -1.8 | +1.3 | -16.7 | +1.0 | -0.9 | -51.7 | +1.4 | +1.4 | -12.2 |
| ihp-sg13g2 | sg13g2_mux2_1 | S-X-rise_A01_A10 | 200p | 5 | -2.0 | -1.3 | -15.4 | +1.0 | -0.2 | -51.7 | +0.9 | +0.9 | -12.2 |
| ihp-sg13g2 | sg13g2_mux2_1 | S-X-rise_A01_A10 | 500p | 5 | -2.1 | -1.4 | -14.3 | +1.0 | -0.2 | -51.7 | +0.3 | +0.3 | -12.2 |
| ihp-sg13g2 | sg13g2_mux2_1 | S-X-rise_A01_A10 | 1.5n | 5 | -1.6 | +0.2 | -12.2 | +1.0 | -0.2 | -51.6 | +1.0 | +1.0 | -12.2 |
| ihp-sg13g2 | sg13g2_nand2_1 | A-Y-fall_B1 | 20p | 16 | +0.4 | +0.4 | -9.1 | -1.1 | -1.1 | -34.7 | +0.8 | +0.8 | -4.1 |
| ihp-sg13g2 | sg13g2_nand2_1 | A-Y-fall_B1 | 200p | 5 | -4.9 | +1.1 | -8.3 | -0.3 | -0.6 | -34.7 | -1.7 | -1.7 | -4.1 |
| ihp-sg13g2 | sg13g2_nand2_1 | A-Y-fall_B1 | 500p | 5 | -10.0 | -1.4 | -7.2 | -1.3 | -0.9 | -33.2 | -1.8 | -1.8 | -4.1 |
| ihp-sg13g2 | sg13g2_nand2_1 | A-Y-fall_B1 | 1.5n | 5 | -12.0 | +1.5 | -2.0 | -1.6 | -1.5 | -23.2 | -1.8 | -4.6 | -3.3 |
| ihp-sg13g2 | sg13g2_nand2_1 | A-Y-rise_B1 | 20p | 16 | -0.5 | +0.5 | -20.7 | +3.3 | +3.3 | -52.3 | +1.4 | +1.4 | -12.3 |
| ihp-sg13g2 | sg13g2_nand2_1 | A-Y-rise_B1 | 200p | 5 | -7.4 | +0.4 | -17.2 | +1.1 | -0.8 | -50.4 | -1.4 | -1.4 | -12.3 |
| ihp-sg13g2 | sg13g2_nand2_1 | A-Y-rise_B1 | 500p | 5 | -14.3 | -1.6 | -11.6 | -2.0 | -1.2 | -46.1 | -1.5 | -1.5 | -11.6 |
| ihp-sg13g2 | sg13g2_nand2_1 | A-Y-rise_B1 | 1.5n | 5 | -16.3 | -1.3 | -3.6 | -3.5 | -1.6 | -25.6 | +3.8 | -1.5 | -3.1 |
| ihp-sg13g2 | sg13g2_nand2_1 | B-Y-fall_A1 | 20p | 16 | -0.1 | -0.1 | -9.1 | -1.1 | -1.1 | -34.7 | +0.8 | +0.8 | -4.1 |
| ihp-sg13g2 | sg13g2_nand2_1 | B-Y-fall_A1 | 200p | 5 | -3.4 | +0.9 | -8.2 | +0.3 | -0.5 | -34.7 | -0.9 | -0.9 | -4.1 |
| ihp-sg13g2 | sg13g2_nand2_1 | B-Y-fall_A1 | 500p | 5 | -8.7 | -1.1 | -7.1 | +1.4 | -0.9 | -33.5 | -1.0 | -1.0 | -4.1 |
| ihp-sg13g2 | sg13g2_nand2_1 | B-Y-fall_A1 | 1.5n | 5 | -12.6 | -1.1 | -3.0 | -1.7 | -1.4 | -25.4 | -1.5 | -1.8 | -1.8 |
| ihp-sg13g2 | sg13g2_nand2_1 | B-Y-rise_A1 | 20p | 16 | -0.4 | +0.6 | -19.9 | +0.4 | +0.4 | -51.3 | +1.4 | +1.4 | -11.8 |
| ihp-sg13g2 | sg13g2_nand2_1 | B-Y-rise_A1 | 200p | 5 | -6.7 | +0.5 | -16.6 | +1.0 | -0.8 | -49.6 | -3.0 | -3.0 | -11.8 |
| ihp-sg13g2 | sg13g2_nand2_1 | B-Y-rise_A1 | 500p | 5 | -13.5 | -1.4 | -11.3 | -1.9 | -1.2 | -45.5 | -3.4 | -3.4 | -11.2 |
| ihp-sg13g2 | sg13g2_nand2_1 | B-Y-rise_A1 | 1.5n | 5 | -15.7 | -1.1 | -3.5 | -3.4 | -1.5 | -25.4 | +3.8 | -3.8 | -3.1 |
| ihp-sg13g2 | sg13g2_xor2_1 | A-X-fall_B0 | 20p | 16 | -3.1 | +1.0 | -30.4 | -0.7 | -0.9 | -66.0 | +0.9 | +0.9 | -22.3 |
| ihp-sg13g2 | sg13g2_xor2_1 | A-X-fall_B0 | 200p | 5 | -4.0 | -1.6 | -26.6 | -0.7 | -0.7 | -65.8 | +0.7 | +0.7 | -22.2 |
| ihp-sg13g2 | sg13g2_xor2_1 | A-X-fall_B0 | 500p | 5 | -5.7 | -1.8 | -23.2 | -0.5 | -0.5 | -64.5 | -1.0 | -1.0 | -21.5 |
| ihp-sg13g2 | sg13g2_xor2_1 | A-X-fall_B0 | 1.5n | 5 | -7.5 | +1.0 | -25.0 | -1.1 | -0.4 | -75.7 | -1.1 | -1.1 | -33.3 |
| ihp-sg13g2 | sg13g2_xor2_1 | A-X-fall_B1 | 20p | 16 | -0.3 | +0.2 | -8.6 | -0.8 | -0.9 | -33.7 | -0.8 | -0.8 | -3.7 |
| ihp-sg13g2 | sg13g2_xor2_1 | A-X-fall_B1 | 200p | 5 | -3.2 | -2.0 | -7.8 | +0.6 | -0.7 | -33.7 | -2.4 | -2.4 | -3.7 |
| ihp-sg13g2 | sg13g2_xor2_1 | A-X-fall_B1 | 500p | 5 | -8.2 | -2.1 | -6.6 | -1.2 | +1.3 | -32.1 | -3.1 | -3.1 | -3.6 |
| ihp-sg13g2 | sg13g2_xor2_1 | A-X-fall_B1 | 1.5n | 5 | -13.0 | +0.3 | -8.4 | -2.2 | -1.5 | -39.7 | -3.4 | -3.4 | -8.1 |
| ihp-sg13g2 | sg13g2_xor2_1 | A-X-rise_B0 | 20p | 16 | -0.4 | -0.2 | -2.9 | -0.4 | -0.4 | -23.3 | +1.3 | +1.3 | -2.7 |
| ihp-sg13g2 | sg13g2_xor2_1 | A-X-rise_B0 | 200p | 5 | -1.8 | -1.8 | -2.9 | +0.9 | +0.9 | -23.3 | +1.0 | +1.0 | -2.7 |
| ihp-sg13g2 | sg13g2_xor2_1 | A-X-rise_B0 | 500p | 5 | -1.9 | -1.9 | -2.9 | -0.5 | -0.8 | -23.3 | +0.9 | +0.9 | -2.7 |
| ihp-sg13g2 | sg13g2_xor2_1 | A-X-rise_B0 | 1.5n | 5 | -2.0 | +0.7 | -5.9 | -0.4 | -1.1 | -33.0 | -1.2 | -1.2 | -4.7 |
| ihp-sg13g2 | sg13g2_xor2_1 | A-X-rise_B1 | 20p | 16 | -0.2 | -0.1 | -3.0 | -0.4 | -0.4 | -22.9 | +1.1 | +1.1 | -2.6 |
| ihp-sg13g2 | sg13g2_xor2_1 | A-X-rise_B1 | 200p | 5 | -1.9 | -1.9 | -2.8 | -0.3 | -0.8 | -22.9 | -1.4 | -1.4 | -2.6 |
| ihp-sg13g2 | sg13g2_xor2_1 | A-X-rise_B1 | 500p | 5 | -5.7 | -2.1 | -2.5 | +1.3 | +1.5 | -22.9 | -2.0 | -2.0 | -2.6 |
| ihp-sg13g2 | sg13g2_xor2_1 | A-X-rise_B1 | 1.5n | 5 | -10.1 | +0.3 | -4.5 | -0.9 | -1.3 | -29.8 | -2.1 | -2.1 | -4.5 |
| ihp-sg13g2 | sg13g2_xor2_1 | B-X-fall_A0 | 20p | 16 | -4.9 | +1.4 | -31.2 | -0.7 | -1.0 | -66.0 | +0.9 | -0.9 | -22.3 |
| ihp-sg13g2 | sg13g2_xor2_1 | B-X-fall_A0 | 200p | 5 | -3.8 | +0.3 | -26.7 | -0.7 | +0.4 | -65.7 | -0.8 | -0.8 | -22.2 |
| ihp-sg13g2 | sg13g2_xor2_1 | B-X-fall_A0 | 500p | 5 | -5.3 | +0.6 | -22.5 | -0.3 | -0.4 | -64.0 | -1.1 | -1.1 | -21.2 |
| ihp-sg13g2 | sg13g2_xor2_1 | B-X-fall_A0 | 1.5n | 5 | -7.1 | +0.9 | -25.4 | -1.0 | -0.4 | -76.1 | -1.1 | -1.1 | -33.3 |
| ihp-sg13g2 | sg13g2_xor2_1 | B-X-fall_A1 | 20p | 16 | -0.3 | +0.2 | -8.7 | -0.8 | -1.0 | -33.7 | -0.8 | -0.8 | -3.7 |
| ihp-sg13g2 | sg13g2_xor2_1 | B-X-fall_A1 | 200p | 5 | -4.1 | +1.1 | -7.9 | -0.2 | -0.6 | -33.7 | -3.4 | -3.4 | -3.7 |
| ihp-sg13g2 | sg13g2_xor2_1 | B-X-fall_A1 | 500p | 5 | -8.8 | +1.2 | -6.7 | +1.0 | -0.9 | -32.0 | -2.3 | -2.3 | -3.7 |
| ihp-sg13g2 | sg13g2_xor2_1 | B-X-fall_A1 | 1.5n | 5 | -14.1 | +1.2 | -7.6 | -2.3 | -1.6 | -37.8 | -4.4 | -4.4 | -7.8 |
| ihp-sg13g2 | sg13g2_xor2_1 | B-X-rise_A0 | 20p | 16 | -0.6 | +1.3 | -3.3 | -0.4 | -0.8 | -22.9 | +1.1 | +1.1 | -2.6 |
| ihp-sg13g2 | sg13g2_xor2_1 | B-X-rise_A0 | 200p | 5 | -0.2 | +0.3 | -2.9 | +0.5 | +0.5 | -22.9 | +0.9 | +0.9 | -2.6 |
| ihp-sg13g2 | sg13g2_xor2_1 | B-X-rise_A0 | 500p | 5 | -0.6 | +0.5 | -2.7 | -0.3 | -0.9 | -23.1 | +1.0 | +1.0 | -2.6 |
| ihp-sg13g2 | sg13g2_xor2_1 | B-X-rise_A0 | 1.5n | 5 | -2.0 | +0.8 | -6.0 | -0.4 | -1.0 | -32.7 | -1.0 | -1.0 | -4.6 |
| ihp-sg13g2 | sg13g2_xor2_1 | B-X-rise_A1 | 20p | 16 | -0.3 | -0.1 | -3.0 | -0.4 | -0.4 | -23.3 | +1.4 | +1.4 | -2.7 |
| ihp-sg13g2 | sg13g2_xor2_1 | B-X-rise_A1 | 200p | 5 | -2.0 | +0.6 | -2.8 | -0.3 | -0.9 | -23.3 | +1.0 | +1.0 | -2.7 |
| ihp-sg13g2 | sg13g2_xor2_1 | B-X-rise_A1 | 500p | 5 | -6.0 | +1.1 | -2.6 | -0.2 | -1.2 | -23.3 | +0.8 | -1.0 | -2.7 |
| ihp-sg13g2 | sg13g2_xor2_1 | B-X-rise_A1 | 1.5n | 5 | -10.6 | +0.9 | -4.7 | -1.0 | -1.4 | -30.5 | +0.9 | -1.4 | -4.6 |
| sky130A | sky130_fd_sc_hd__and2_4 | A-X-fall_B1 | 20p | 16 | -17.4 | -1.0 | -30.9 | -9.3 | +2.0 | -78.7 | +2.7 | +0.8 | -31.0 |
| sky130A | sky130_fd_sc_hd__and2_4 | A-X-fall_B1 | 200p | 5 | -11.2 | -0.6 | -24.6 | -9.2 | +1.9 | -78.3 | +2.6 | +0.8 | -31.0 |
| sky130A | sky130_fd_sc_hd__and2_4 | A-X-fall_B1 | 500p | 5 | -10.4 | -1.8 | -19.0 | -9.6 | +2.6 | -72.7 | +2.4 | +0.9 | -30.4 |
| sky130A | sky130_fd_sc_hd__and2_4 | A-X-fall_B1 | 1.5n | 5 | -7.7 | -0.4 | -10.3 | -17.5 | +1.4 | -65.3 | -2.0 | +0.7 | -26.8 |
| sky130A | sky130_fd_sc_hd__and2_4 | A-X-rise_B1 | 20p | 16 | -4.8 | +0.5 | -35.1 | -0.4 | -0.9 | -75.3 | +1.2 | +1.2 | -31.1 |
| sky130A | sky130_fd_sc_hd__and2_4 | A-X-rise_B1 | 200p | 5 | -4.5 | -0.3 | -29.4 | -0.3 | +0.5 | -75.1 | +0.9 | +0.9 | -31.0 |
| sky130A | sky130_fd_sc_hd__and2_4 | A-X-rise_B1 | 500p | 5 | -6.7 | -2.3 | -25.4 | -1.4 | -1.4 | -73.4 | -0.8 | -0.8 | -30.0 |
| sky130A | sky130_fd_sc_hd__and2_4 | A-X-rise_B1 | 1.5n | 5 | -8.1 | +0.5 | -17.9 | -3.4 | +1.2 | -68.5 | +4.2 | +0.9 | -27.6 |
| sky130A | sky130_fd_sc_hd__and2_4 | B-X-fall_A1 | 20p | 16 | -16.7 | -0.9 | -30.0 | -9.4 | +2.0 | -78.1 | +2.6 | +0.8 | -30.9 |
| sky130A | sky130_fd_sc_hd__and2_4 | B-X-fall_A1 | 200p | 5 | -10.8 | -0.6 | -24.0 | -9.3 | +1.9 | -77.9 | +2.6 | +0.8 | -30.9 |
| sky130A | sky130_fd_sc_hd__and2_4 | B-X-fall_A1 | 500p | 5 | -9.8 | -1.8 | -18.6 | -9.5 | +2.6 | -72.8 | +2.4 | -0.9 | -30.4 |
| sky130A | sky130_fd_sc_hd__and2_4 | B-X-fall_A1 | 1.5n | 5 | -7.3 | -0.4 | -10.1 | -17.4 | +1.5 | -65.9 | -2.0 | -0.7 | -27.1 |
| sky130A | sky130_fd_sc_hd__and2_4 | B-X-rise_A1 | 20p | 16 | -4.7 | +0.5 | -34.7 | -0.4 | -0.9 | -75.3 | +1.2 | +1.2 | -31.1 |
| sky130A | sky130_fd_sc_hd__and2_4 | B-X-rise_A1 | 200p | 5 | -4.4 | +0.3 | -29.9 | -0.4 | +0.5 | -75.1 | +1.1 | +1.1 | -31.1 |
| sky130A | sky130_fd_sc_hd__and2_4 | B-X-rise_A1 | 500p | 5 | -6.2 | -2.1 | -26.0 | -0.5 | -0.7 | -73.7 | -0.7 | -0.7 | -30.3 |
| sky130A | sky130_fd_sc_hd__and2_4 | B-X-rise_A1 | 1.5n | 5 | -7.6 | +0.4 | -18.7 | -3.4 | +1.1 | -69.4 | +4.1 | +0.9 | -28.1 |
| sky130A | sky130_fd_sc_hd__buf_8 | A-X-fall | 20p | 16 | -16.1 | -1.3 | -15.8 | -41.1 | +1.3 | -80.3 | +6.6 | -1.9 | -29.7 |
| sky130A | sky130_fd_sc_hd__buf_8 | A-X-fall | 200p | 5 | -7.8 | -1.8 | -8.0 | -36.4 | +3.6 | -78.9 | +1.6 | -0.7 | -29.4 |
| sky130A | sky130_fd_sc_hd__buf_8 | A-X-fall | 500p | 5 | -7.0 | -0.5 | -6.3 | -34.3 | +1.8 | -73.7 | +2.0 | -0.8 | -27.3 |
| sky130A | sky130_fd_sc_hd__buf_8 | A-X-fall | 1.5n | 5 | -6.7 | -0.4 | -4.9 | -29.5 | +1.8 | -60.4 | +2.2 | -0.9 | -22.3 |
| sky130A | sky130_fd_sc_hd__buf_8 | A-X-rise | 20p | 16 | -12.0 | -3.3 | -34.5 | -1.6 | -0.8 | -91.0 | +2.0 | +1.1 | -39.9 |
| sky130A | sky130_fd_sc_hd__buf_8 | A-X-rise | 200p | 5 | -12.3 | -2.9 | -30.4 | -2.0 | +0.9 | -88.9 | +3.0 | -0.5 | -38.7 |
| sky130A | sky130_fd_sc_hd__buf_8 | A-X-rise | 500p | 5 | -12.3 | -0.9 | -27.1 | -2.4 | +1.0 | -84.7 | +3.7 | +0.8 | -37.8 |
| sky130A | sky130_fd_sc_hd__buf_8 | A-X-rise | 1.5n | 5 | -15.9 | -0.5 | -24.3 | -3.7 | +1.5 | -74.1 | +4.4 | -0.7 | -31.5 |
| sky130A | sky130_fd_sc_hd__inv_2 | A-Y-fall | 20p | 16 | -2.2 | -2.2 | -74.3 | -1.8 | -1.7 | -91.4 | -1.1 | -0.9 | -34.7 |
| sky130A | sky130_fd_sc_hd__inv_2 | A-Y-fall | 200p | 5 | -18.3 | -1.0 | -34.7 | +0.9 | -1.4 | -74.3 | -1.3 | -1.3 | -32.0 |
| sky130A | sky130_fd_sc_hd__inv_2 | A-Y-fall | 500p | 5 | -31.5 | -2.5 | -18.3 | -4.7 | -1.6 | -50.5 | +10.4 | +2.9 | -12.2 |
| sky130A | sky130_fd_sc_hd__inv_2 | A-Y-fall | 1.5n | 5 | -24.1 | -2.6 | -10.1 | -12.6 | -3.0 | -24.2 | +2.9 | -1.8 | +4.0 |
| sky130A | sky130_fd_sc_hd__inv_2 | A-Y-rise | 20p | 16 | +0.3 | -0.9 | -11.2 | +4.3 | +4.3 | -38.5 | +1.3 | +1.3 | -6.0 |
| sky130A | sky130_fd_sc_hd__inv_2 | A-Y-rise | 200p | 5 | -5.3 | +0.7 | -9.9 | +1.1 | -0.6 | -38.5 | +1.6 | -1.2 | -6.0 |
| sky130A | sky130_fd_sc_hd__inv_2 | A-Y-rise | 500p | 5 | -9.5 | +0.6 | -8.1 | +1.2 | +1.4 | -36.7 | -1.2 | -1.2 | -6.0 |
| sky130A | sky130_fd_sc_hd__inv_2 | A-Y-rise | 1.5n | 5 | -12.3 | -1.3 | -2.2 | -4.0 | -1.9 | -27.3 | -1.2 | -3.2 | -5.2 |
| sky130A | sky130_fd_sc_hd__mux2_1 | A0-X-fall_A10_S0 | 20p | 16 | -6.9 | +0.9 | -12.9 | +1.2 | -1.3 | -43.8 | -0.8 | -1.4 | -7.2 |
| sky130A | sky130_fd_sc_hd__mux2_1 | A0-X-fall_A10_S0 | 200p | 5 | -6.3 | +0.9 | -11.7 | -2.5 | +1.1 | -43.8 | +0.9 | +0.9 | -7.2 |
| sky130A | sky130_fd_sc_hd__mux2_1 | A0-X-fall_A10_S0 | 500p | 5 | -6.1 | +0.8 | -38.5 | -2.0 | -0.8 | -82.4 | -1.0 | -1.0 | -32.4 |
| sky130A | sky130_fd_sc_hd__mux2_1 | A0-X-fall_A10_S0 | 1.5n | 5 | -6.6 | +0.8 | -7.2 | +0.2 | -0.8 | -41.7 | -1.0 | -1.0 | -6.4 |
| sky130A | sky130_fd_sc_hd__mux2_1 | A0-X-fall_A11_S0 | 20p | 16 | -5.4 | +1.1 | -13.0 | +1.6 | -1.3 | -44.7 | -1.1 | -1.5 | -7.3 |
| sky130A | sky130_fd_sc_hd__mux2_1 | A0-X-fall_A11_S0 | 200p | 5 | -4.9 | +0.8 | -11.8 | -2.1 | -0.6 | -44.7 | -1.1 | -1.1 | -7.3 |
| sky130A | sky130_fd_sc_hd__mux2_1 | A0-X-fall_A11_S0 | 500p | 5 | -4.6 | +0.7 | -39.9 | -1.7 | -0.7 | -84.6 | -1.3 | -1.3 | -32.8 |
| sky130A | sky130_fd_sc_hd__mux2_1 | A0-X-fall_A11_S0 | 1.5n | 5 | -4.9 | +0.8 | -7.4 | +0.9 | -0.8 | -43.2 | -1.2 | -1.2 | -6.6 |
| sky130A | sky130_fd_sc_hd__mux2_1 | A0-X-rise_A10_S0 | 20p | 16 | -0.7 | -0.1 | -2.2 | +0.8 | -0.3 | -17.9 | +1.9 | +1.2 | -2.1 |
| sky130A | sky130_fd_sc_hd__mux2_1 | A0-X-rise_A10_S0 | 200p | 5 | -2.4 | -1.9 | -2.3 | +0.8 | +0.6 | -17.9 | +1.9 | +1.0 | -2.1 |
| sky130A | sky130_fd_sc_hd__mux2_1 | A0-X-rise_A10_S0 | 500p | 5 | -1.2 | +1.0 | -8.5 | -1.4 | -1.0 | -34.1 | -2.3 | -1.4 | -4.7 |
| sky130A | sky130_fd_sc_hd__mux2_1 | A0-X-rise_A10_S0 | 1.5n | 5 | -1.8 | +1.4 | -2.0 | +0.5 | -1.2 | -17.8 | +1.2 | -1.6 | -2.0 |
| sky130A | sky130_fd_sc_hd__mux2_1 | A0-X-rise_A11_S0 | 20p | 16 | -0.8 | +0.1 | -2.2 | +0.8 | -0.3 | -17.9 | +1.9 | +1.2 | -2.1 |
| sky130A | sky130_fd_sc_hd__mux2_1 | A0-X-rise_A11_S0 | 200p | 5 | -2.7 | -1.9 | -2.3 | +0.7 | -0.7 | -17.9 | +1.8 | +1.0 | -2.1 |
| sky130A | sky130_fd_sc_hd__mux2_1 | A0-X-rise_A11_S0 | 500p | 5 | -1.6 | +1.2 | -8.5 | -1.3 | -1.0 | -34.1 | -2.1 | -1.3 | -4.7 |
| sky130A | sky130_fd_sc_hd__mux2_1 | A0-X-rise_A11_S0 | 1.5n | 5 | -2.4 | +1.2 | -2.0 | +0.3 | -1.3 | -17.8 | -1.3 | -1.7 | -2.1 |
| sky130A | sky130_fd_sc_hd__mux2_1 | A1-X-fall_A00_S1 | 20p | 16 | -6.9 | +0.9 | -12.9 | +1.2 | -1.3 | -43.8 | -0.8 | -1.4 | -7.2 |
| sky130A | sky130_fd_sc_hd__mux2_1 | A1-X-fall_A00_S1 | 200p | 5 | -6.3 | +0.9 | -11.7 | -2.5 | +1.1 | -43.8 | -0.8 | -0.8 | -7.2 |
| sky130A | sky130_fd_sc_hd__mux2_1 | A1-X-fall_A00_S1 | 500p | 5 | -6.1 | +0.8 | -38.5 | -2.0 | -0.8 | -82.4 | -1.0 | -1.0 | -32.4 |
| sky130A | sky130_fd_sc_hd__mux2_1 | A1-X-fall_A00_S1 | 1.5n | 5 | -6.6 | +0.8 | -7.2 | +0.2 | -0.8 | -41.7 | -1.0 | -1.0 | -6.4 |
| sky130A | sky130_fd_sc_hd__mux2_1 | A1-X-fall_A01_S1 | 20p | 16 | -5.4 | +1.1 | -13.0 | +1.6 | -1.3 | -44.7 | -1.1 | -1.5 | -7.3 |
| sky130A | sky130_fd_sc_hd__mux2_1 | A1-X-fall_A01_S1 | 200p | 5 | -4.9 | +0.8 | -11.8 | -2.1 | -0.6 | -44.7 | -1.1 | -1.1 | -7.3 |
| sky130A | sky130_fd_sc_hd__mux2_1 | A1-X-fall_A01_S1 | 500p | 5 | -4.6 | +0.7 | -39.9 | -1.7 | -0.7 | -84.6 | -1.3 | -1.3 | -32.8 |
| sky130A | sky130_fd_sc_hd__mux2_1 | A1-X-fall_A01_S1 | 1.5n | 5 | -4.9 | +0.8 | -7.4 | +0.9 | -0.8 | -43.2 | -1.2 | -1.2 | -6.6 |
| sky130A | sky130_fd_sc_hd__mux2_1 | A1-X-rise_A00_S1 | 20p | 16 | -0.7 | -0.1 | -2.2 | +0.8 | -0.3 | -17.9 | +1.9 | +1.2 | -2.1 |
| sky130A | sky130_fd_sc_hd__mux2_1 | A1-X-rise_A00_S1 | 200p | 5 | -2.4 | -1.9 | -2.3 | +0.8 | +0.6 | -17.9 | +1.9 | +1.0 | -2.1 |
| sky130A | sky130_fd_sc_hd__mux2_1 | A1-X-rise_A00_S1 | 500p | 5 | -1.2 | +1.0 | -8.5 | -1.4 | -1.0 | -34.1 | -2.3 | -1.4 | -4.7 |
| sky130A | sky130_fd_sc_hd__mux2_1 | A1-X-rise_A00_S1 | 1.5n | 5 | -1.8 | +1.4 | -2.0 | +0.5 | -1.2 | -17.8 | +1.2 | -1.6 | -2.0 |
| sky130A | sky130_fd_sc_hd__mux2_1 | A1-X-rise_A01_S1 | 20p | 16 | -0.8 | +0.1 | -2.2 | +0.8 | -0.3 | -17.9 | +1.9 | +1.2 | -2.1 |
| sky130A | sky130_fd_sc_hd__mux2_1 | A1-X-rise_A01_S1 | 200p | 5 | -2.7 | -1.9 | -2.3 | +0.7 | -0.7 | -17.9 | +1.8 | +1.0 | -2.1 |
| sky130A | sky130_fd_sc_hd__mux2_1 | A1-X-rise_A01_S1 | 500p | 5 | -1.6 | +1.2 | -8.5 | -1.3 | -1.0 | -34.1 | -2.1 | -1.3 | -4.7 |
| sky130A | sky130_fd_sc_hd__mux2_1 | A1-X-rise_A01_S1 | 1.5n | 5 | -2.4 | +1.2 | -2.0 | +0.3 | -1.3 | -17.8 | -1.3 | -1.7 | -2.1 |
| sky130A | sky130_fd_sc_hd__mux2_1 | S-X-fall_A00_A11 | 20p | 16 | -5.3 | +1.0 | -12.9 | +1.6 | -1.3 | -44.7 | -1.1 | -1.4 | -7.3 |
| sky130A | sky130_fd_sc_hd__mux2_1 | S-X-fall_A00_A11 | 200p | 5 | -4.9 | +0.7 | -11.8 | -2.1 | -0.6 | -44.7 | -1.1 | -1.1 | -7.3 |
| sky130A | sky130_fd_sc_hd__mux2_1 | S-X-fall_A00_A11 | 500p | 5 | -4.6 | +0.7 | -40.5 | -1.7 | -0.7 | -84.6 | -1.2 | -1.2 | -32.8 |
| sky130A | sky130_fd_sc_hd__mux2_1 | S-X-fall_A00_A11 | 1.5n | 5 | -4.9 | +0.8 | -7.7 | +1.0 | -0.8 | -43.4 | -1.3 | -1.3 | -7.0 |
| sky130A | sky130_fd_sc_hd__mux2_1 | S-X-fall_A01_A10 | 20p | 16 | -5.2 | +1.0 | -12.7 | +1.6 | -1.3 | -44.7 | -1.1 | -1.4 | -7.3 |
| sky130A | sky130_fd_sc_hd__mux2_1 | S-X-fall_A01_A10 | 200p | 5 | -5.2 | +0.7 | -12.4 | -2.1 | -0.6 | -44.7 | -1.1 | -1.1 | -7.3 |
| sky130A | sky130_fd_sc_hd__mux2_1 | S-X-fall_A01_A10 | 500p | 5 | -5.0 | +0.7 | -46.9 | -1.7 | -0.6 | -84.8 | -1.1 | -1.1 | -32.9 |
| sky130A | sky130_fd_sc_hd__mux2_1 | S-X-fall_A01_A10 | 1.5n | 5 | -5.2 | +0.8 | -12.6 | +1.6 | -0.6 | -44.7 | -1.1 | -1.1 | -7.3 |
| sky130A | sky130_fd_sc_hd__mux2_1 | S-X-rise_A00_A11 | 20p | 16 | -0.7 | -0.1 | -2.2 | +0.8 | -0.3 | -17.9 | +1.9 | +1.2 | -2.1 |
| sky130A | sky130_fd_sc_hd__mux2_1 | S-X-rise_A00_A11 | 200p | 5 | -2.2 | -1.6 | -2.3 | +0.8 | -0.4 | -17.9 | +1.9 | +1.0 | -2.1 |
| sky130A | sky130_fd_sc_hd__mux2_1 | S-X-rise_A00_A11 | 500p | 5 | -1.2 | +0.9 | -8.5 | -1.4 | -0.9 | -34.1 | -2.3 | -1.2 | -4.7 |
| sky130A | sky130_fd_sc_hd__mux2_1 | S-X-rise_A00_A11 | 1.5n | 5 | -1.8 | +1.3 | -2.0 | +0.5 | -1.2 | -17.8 | +1.3 | -1.5 | -2.1 |
| sky130A | sky130_fd_sc_hd__mux2_1 | S-X-rise_A01_A10 | 20p | 16 | -0.7 | +0.6 | -2.1 | +0.8 | -0.3 | -17.9 | +1.9 | +1.3 | -2.1 |
| sky130A | sky130_fd_sc_hd__mux2_1 | S-X-rise_A01_A10 | 200p | 5 | -1.7 | -1.2 | -2.2 | +0.8 | -0.3 | -17.9 | +1.9 | +1.0 | -2.1 |
| sky130A | sky130_fd_sc_hd__mux2_1 | S-X-rise_A01_A10 | 500p | 5 | -0.7 | +0.6 | -8.0 | -1.5 | -0.8 | -34.1 | -2.5 | -1.1 | -4.7 |
| sky130A | sky130_fd_sc_hd__mux2_1 | S-X-rise_A01_A10 | 1.5n | 5 | -0.7 | +0.6 | -1.7 | +0.8 | -0.5 | -17.9 | +1.9 | +1.0 | -2.0 |
| sky130A | sky130_fd_sc_hd__nand2_1 | A-Y-fall_B1 | 20p | 16 | +0.3 | -0.4 | -4.7 | +2.7 | +2.7 | -25.9 | +0.9 | +0.9 | -1.9 |
| sky130A | sky130_fd_sc_hd__nand2_1 | A-Y-fall_B1 | 200p | 5 | -4.1 | +1.1 | -4.4 | -1.0 | -1.3 | -25.9 | -3.1 | -3.1 | -1.9 |
| sky130A | sky130_fd_sc_hd__nand2_1 | A-Y-fall_B1 | 500p | 5 | -8.6 | +0.8 | -3.9 | +0.6 | -1.5 | -25.7 | +1.0 | -1.4 | -1.9 |
| sky130A | sky130_fd_sc_hd__nand2_1 | A-Y-fall_B1 | 1.5n | 5 | -12.0 | +1.8 | +1.8 | +1.1 | -1.5 | -20.2 | -1.5 | -1.5 | -1.8 |
| sky130A | sky130_fd_sc_hd__nand2_1 | A-Y-rise_B1 | 20p | 16 | +0.4 | -0.6 | -2.3 | +0.9 | +0.9 | -17.9 | +2.0 | +2.0 | -2.1 |
| sky130A | sky130_fd_sc_hd__nand2_1 | A-Y-rise_B1 | 200p | 5 | -2.7 | +1.3 | -2.2 | +0.5 | -1.3 | -17.9 | +1.3 | -1.7 | -2.1 |
| sky130A | sky130_fd_sc_hd__nand2_1 | A-Y-rise_B1 | 500p | 5 | -4.9 | +0.8 | -2.0 | -0.5 | -1.2 | -17.9 | -1.2 | -1.6 | -2.1 |
| sky130A | sky130_fd_sc_hd__nand2_1 | A-Y-rise_B1 | 1.5n | 5 | -7.7 | +0.3 | -1.4 | +0.2 | -1.5 | -16.6 | -1.4 | -1.5 | -2.1 |
| sky130A | sky130_fd_sc_hd__nand2_1 | B-Y-fall_A1 | 20p | 16 | -0.1 | -0.4 | -4.7 | +0.9 | +0.9 | -25.9 | +0.7 | +0.7 | -1.9 |
| sky130A | sky130_fd_sc_hd__nand2_1 | B-Y-fall_A1 | 200p | 5 | -3.4 | +0.9 | -4.3 | -0.8 | -1.3 | -25.9 | -1.0 | -1.5 | -1.9 |
| sky130A | sky130_fd_sc_hd__nand2_1 | B-Y-fall_A1 | 500p | 5 | -7.2 | +1.0 | -3.9 | +0.3 | -1.2 | -25.6 | +1.5 | +1.5 | -1.9 |
| sky130A | sky130_fd_sc_hd__nand2_1 | B-Y-fall_A1 | 1.5n | 5 | -11.7 | -1.1 | -2.0 | -0.6 | -1.6 | -21.9 | +3.2 | +3.2 | -1.8 |
| sky130A | sky130_fd_sc_hd__nand2_1 | B-Y-rise_A1 | 20p | 16 | -0.2 | -0.3 | -2.3 | +0.7 | +0.7 | -17.7 | -2.6 | -2.6 | -2.0 |
| sky130A | sky130_fd_sc_hd__nand2_1 | B-Y-rise_A1 | 200p | 5 | -2.4 | +1.2 | -2.2 | +0.4 | -1.2 | -17.7 | -6.6 | -6.6 | -2.0 |
| sky130A | sky130_fd_sc_hd__nand2_1 | B-Y-rise_A1 | 500p | 5 | -4.6 | +0.8 | -1.9 | -0.5 | -1.1 | -17.7 | -5.4 | -5.4 | -2.0 |
| sky130A | sky130_fd_sc_hd__nand2_1 | B-Y-rise_A1 | 1.5n | 5 | -7.4 | +0.3 | -1.3 | +0.2 | -1.4 | -16.5 | -5.4 | -5.4 | -2.0 |
| sky130A | sky130_fd_sc_hd__xor2_1 | A-X-fall_B0 | 20p | 16 | -2.9 | +1.8 | -16.1 | +1.8 | -1.2 | -46.1 | +0.8 | -1.4 | -7.6 |
| sky130A | sky130_fd_sc_hd__xor2_1 | A-X-fall_B0 | 200p | 5 | -2.9 | +0.5 | -14.4 | +1.8 | -0.3 | -46.1 | -0.8 | -0.8 | -7.6 |
| sky130A | sky130_fd_sc_hd__xor2_1 | A-X-fall_B0 | 500p | 5 | -3.5 | +0.6 | -12.5 | +1.8 | -0.5 | -45.6 | -1.0 | -1.0 | -7.5 |
| sky130A | sky130_fd_sc_hd__xor2_1 | A-X-fall_B0 | 1.5n | 5 | -4.5 | +0.7 | -9.5 | +1.4 | -0.8 | -44.4 | -1.1 | -1.1 | -7.3 |
| sky130A | sky130_fd_sc_hd__xor2_1 | A-X-fall_B1 | 20p | 16 | -0.2 | -0.2 | -4.5 | -0.4 | -0.5 | -25.5 | -0.8 | -0.8 | -1.7 |
| sky130A | sky130_fd_sc_hd__xor2_1 | A-X-fall_B1 | 200p | 5 | -2.4 | +0.9 | -4.2 | -0.7 | -1.2 | -25.5 | -2.2 | -2.2 | -1.7 |
| sky130A | sky130_fd_sc_hd__xor2_1 | A-X-fall_B1 | 500p | 5 | -6.5 | +1.1 | -3.7 | +0.3 | -1.3 | -25.1 | -1.9 | -1.9 | -1.7 |
| sky130A | sky130_fd_sc_hd__xor2_1 | A-X-fall_B1 | 1.5n | 5 | -12.1 | +0.6 | -2.6 | -1.0 | -0.7 | -20.8 | -1.9 | -1.9 | -1.7 |
| sky130A | sky130_fd_sc_hd__xor2_1 | A-X-rise_B0 | 20p | 16 | -0.0 | -0.1 | -0.3 | -0.5 | -0.4 | -8.5 | +1.3 | +1.3 | -0.7 |
| sky130A | sky130_fd_sc_hd__xor2_1 | A-X-rise_B0 | 200p | 5 | -0.3 | -0.3 | -0.3 | -0.5 | -0.4 | -8.5 | +1.3 | +1.3 | -0.7 |
| sky130A | sky130_fd_sc_hd__xor2_1 | A-X-rise_B0 | 500p | 5 | -0.2 | -0.2 | -0.3 | -0.5 | -0.5 | -8.5 | +1.0 | +1.0 | -0.7 |
| sky130A | sky130_fd_sc_hd__xor2_1 | A-X-rise_B0 | 1.5n | 5 | -0.2 | +0.7 | -0.3 | -0.4 | -0.6 | -8.5 | +0.9 | +0.9 | -0.7 |
| sky130A | sky130_fd_sc_hd__xor2_1 | A-X-rise_B1 | 20p | 16 | +0.1 | -0.3 | -0.4 | -0.4 | -0.4 | -8.4 | -3.0 | -3.0 | -0.7 |
| sky130A | sky130_fd_sc_hd__xor2_1 | A-X-rise_B1 | 200p | 5 | -0.2 | +0.5 | -0.4 | -0.4 | -0.6 | -8.4 | -3.8 | -3.8 | -0.7 |
| sky130A | sky130_fd_sc_hd__xor2_1 | A-X-rise_B1 | 500p | 5 | -1.0 | +1.0 | -0.3 | -0.3 | -0.6 | -8.4 | -4.6 | -4.6 | -0.7 |
| sky130A | sky130_fd_sc_hd__xor2_1 | A-X-rise_B1 | 1.5n | 5 | -3.1 | +0.6 | -0.3 | -0.2 | -0.7 | -8.4 | -4.8 | -4.8 | -0.7 |
| sky130A | sky130_fd_sc_hd__xor2_1 | B-X-fall_A0 | 20p | 16 | -3.4 | +1.7 | -16.5 | +1.9 | -1.2 | -46.1 | +0.8 | -1.3 | -7.6 |
| sky130A | sky130_fd_sc_hd__xor2_1 | B-X-fall_A0 | 200p | 5 | -3.0 | +0.4 | -14.7 | +1.9 | -0.4 | -46.1 | -1.0 | -1.0 | -7.6 |
| sky130A | sky130_fd_sc_hd__xor2_1 | B-X-fall_A0 | 500p | 5 | -3.7 | +0.5 | -12.7 | +1.6 | -0.5 | -45.7 | -1.2 | -1.2 | -7.5 |
| sky130A | sky130_fd_sc_hd__xor2_1 | B-X-fall_A0 | 1.5n | 5 | -4.2 | +0.7 | -9.7 | +1.4 | -0.8 | -44.7 | -1.2 | -1.2 | -7.3 |
| sky130A | sky130_fd_sc_hd__xor2_1 | B-X-fall_A1 | 20p | 16 | -0.2 | +0.1 | -4.5 | -0.4 | -0.5 | -25.5 | -0.6 | -0.6 | -1.7 |
| sky130A | sky130_fd_sc_hd__xor2_1 | B-X-fall_A1 | 200p | 5 | -3.2 | +1.2 | -4.2 | -0.9 | -1.2 | -25.5 | -5.0 | -5.0 | -1.7 |
| sky130A | sky130_fd_sc_hd__xor2_1 | B-X-fall_A1 | 500p | 5 | -7.9 | +1.2 | -3.8 | +0.5 | -1.4 | -25.4 | -4.1 | -4.1 | -1.7 |
| sky130A | sky130_fd_sc_hd__xor2_1 | B-X-fall_A1 | 1.5n | 5 | -11.9 | +1.0 | -1.6 | -1.4 | -1.7 | -20.4 | -4.8 | -4.8 | -1.6 |
| sky130A | sky130_fd_sc_hd__xor2_1 | B-X-rise_A0 | 20p | 16 | -0.2 | -0.2 | -0.5 | -0.4 | -0.4 | -8.4 | -3.0 | -3.0 | -0.7 |
| sky130A | sky130_fd_sc_hd__xor2_1 | B-X-rise_A0 | 200p | 5 | +0.3 | -0.3 | -0.4 | +0.5 | +0.5 | -8.4 | +0.8 | +0.7 | -0.7 |
| sky130A | sky130_fd_sc_hd__xor2_1 | B-X-rise_A0 | 500p | 5 | +0.3 | -0.2 | -0.4 | -0.4 | -0.4 | -8.4 | +0.9 | +0.9 | -0.7 |
| sky130A | sky130_fd_sc_hd__xor2_1 | B-X-rise_A0 | 1.5n | 5 | -0.1 | +0.6 | -0.4 | -0.4 | -0.5 | -8.5 | +0.9 | +0.9 | -0.7 |
| sky130A | sky130_fd_sc_hd__xor2_1 | B-X-rise_A1 | 20p | 16 | +0.3 | +0.3 | -0.3 | -0.5 | -0.4 | -8.5 | +1.2 | +1.2 | -0.7 |
| sky130A | sky130_fd_sc_hd__xor2_1 | B-X-rise_A1 | 200p | 5 | -0.4 | +0.9 | -0.3 | -0.4 | -0.6 | -8.5 | +0.8 | +0.8 | -0.7 |
| sky130A | sky130_fd_sc_hd__xor2_1 | B-X-rise_A1 | 500p | 5 | -1.2 | +1.0 | -0.3 | -0.3 | -0.7 | -8.5 | +0.8 | +0.8 | -0.7 |
| sky130A | sky130_fd_sc_hd__xor2_1 | B-X-rise_A1 | 1.5n | 5 | -3.3 | +0.3 | -0.3 | +0.3 | -0.7 | -8.5 | +0.8 | +0.8 | -0.7 |

## Output capacitance

C_o is fitted per arc and edge during characterisation on six points of its own (three pi loads at 50 ps and 800 ps), apart from the gate's loads. The ac determination is the output's charge per volt over the swing with the inputs in the arc's final state, and the two must agree within a factor of 2.

| kit | cell | arc | C_o fF | worst ratio on its own points | ac fF | C_o / ac |
|---|---|---|---|---|---|---|
| sky130A | sky130_fd_sc_hd__and2_4 | A-X-rise_B1 | 2.30 | 0.22 | 4.10 | 0.56 |
| sky130A | sky130_fd_sc_hd__and2_4 | A-X-fall_B1 | 3.11 | 0.23 | 6.75 | 0.46 |
| sky130A | sky130_fd_sc_hd__and2_4 | B-X-rise_A1 | 2.25 | 0.21 | 4.10 | 0.55 |
| sky130A | sky130_fd_sc_hd__and2_4 | B-X-fall_A1 | 3.12 | 0.22 | 6.75 | 0.46 |
| sky130A | sky130_fd_sc_hd__buf_8 | A-X-rise | 4.89 | 0.38 | 6.20 | 0.79 |
| sky130A | sky130_fd_sc_hd__buf_8 | A-X-fall | 5.55 | 0.28 | 10.59 | 0.52 |
| sky130A | sky130_fd_sc_hd__inv_2 | A-Y-rise | 1.39 | 0.41 | 1.31 | 1.06 |
| sky130A | sky130_fd_sc_hd__inv_2 | A-Y-fall | 1.09 | 0.32 | 1.20 | 0.91 |
| sky130A | sky130_fd_sc_hd__mux2_1 | A0-X-rise_A10_S0 | 1.22 | 0.26 | 0.82 | 1.49 |
| sky130A | sky130_fd_sc_hd__mux2_1 | A0-X-fall_A10_S0 | 1.05 | 0.15 | 1.97 | 0.53 |
| sky130A | sky130_fd_sc_hd__mux2_1 | A0-X-rise_A11_S0 | 1.36 | 0.28 | 0.82 | 1.65 |
| sky130A | sky130_fd_sc_hd__mux2_1 | A0-X-fall_A11_S0 | 0.80 | 0.13 | 1.96 | 0.41 |
| sky130A | sky130_fd_sc_hd__mux2_1 | A1-X-rise_A00_S1 | 1.22 | 0.26 | 0.82 | 1.49 |
| sky130A | sky130_fd_sc_hd__mux2_1 | A1-X-fall_A00_S1 | 1.05 | 0.15 | 1.97 | 0.53 |
| sky130A | sky130_fd_sc_hd__mux2_1 | A1-X-rise_A01_S1 | 1.36 | 0.28 | 0.82 | 1.65 |
| sky130A | sky130_fd_sc_hd__mux2_1 | A1-X-fall_A01_S1 | 0.80 | 0.13 | 1.96 | 0.41 |
| sky130A | sky130_fd_sc_hd__mux2_1 | S-X-rise_A00_A11 | 1.20 | 0.25 | 0.82 | 1.46 |
| sky130A | sky130_fd_sc_hd__mux2_1 | S-X-fall_A00_A11 | 0.93 | 0.11 | 1.96 | 0.48 |
| sky130A | sky130_fd_sc_hd__mux2_1 | S-X-rise_A01_A10 | 0.64 | 0.08 | 0.82 | 0.78 |
| sky130A | sky130_fd_sc_hd__mux2_1 | S-X-fall_A01_A10 | 0.92 | 0.11 | 1.96 | 0.47 |
| sky130A | sky130_fd_sc_hd__nand2_1 | A-Y-rise_B1 | 1.09 | 0.36 | 0.92 | 1.18 |
| sky130A | sky130_fd_sc_hd__nand2_1 | A-Y-fall_B1 | 1.27 | 0.31 | 1.01 | 1.26 |
| sky130A | sky130_fd_sc_hd__nand2_1 | B-Y-rise_A1 | 2.22 | 0.22 | 1.67 | 1.33 |
| sky130A | sky130_fd_sc_hd__nand2_1 | B-Y-fall_A1 | 1.31 | 0.33 | 1.01 | 1.29 |
| sky130A | sky130_fd_sc_hd__xor2_1 | A-X-rise_B0 | 1.03 | 0.11 | 1.24 | 0.83 |
| sky130A | sky130_fd_sc_hd__xor2_1 | A-X-fall_B0 | 0.76 | 0.09 | 1.40 | 0.54 |
| sky130A | sky130_fd_sc_hd__xor2_1 | A-X-rise_B1 | 2.90 | 0.18 | 2.01 | 1.44 |
| sky130A | sky130_fd_sc_hd__xor2_1 | A-X-fall_B1 | 2.83 | 0.24 | 2.18 | 1.30 |
| sky130A | sky130_fd_sc_hd__xor2_1 | B-X-rise_A0 | 2.32 | 0.11 | 2.01 | 1.16 |
| sky130A | sky130_fd_sc_hd__xor2_1 | B-X-fall_A0 | 0.95 | 0.08 | 1.40 | 0.68 |
| sky130A | sky130_fd_sc_hd__xor2_1 | B-X-rise_A1 | 1.09 | 0.13 | 1.24 | 0.88 |
| sky130A | sky130_fd_sc_hd__xor2_1 | B-X-fall_A1 | 2.66 | 0.26 | 2.18 | 1.22 |
| ihp-sg13g2 | sg13g2_and2_1 | A-X-rise_B1 | 1.84 | 0.11 | 2.46 | 0.75 |
| ihp-sg13g2 | sg13g2_and2_1 | A-X-fall_B1 | 1.85 | 0.21 | 2.74 | 0.68 |
| ihp-sg13g2 | sg13g2_and2_1 | B-X-rise_A1 | 1.79 | 0.12 | 2.46 | 0.73 |
| ihp-sg13g2 | sg13g2_and2_1 | B-X-fall_A1 | 1.78 | 0.22 | 2.74 | 0.65 |
| ihp-sg13g2 | sg13g2_buf_8 | A-X-rise | 12.80 | 0.58 | 15.01 | 0.85 |
| ihp-sg13g2 | sg13g2_buf_8 | A-X-fall | 15.07 | 0.80 | 22.72 | 0.66 |
| ihp-sg13g2 | sg13g2_inv_2 | A-Y-rise | 2.38 | 0.71 | 2.57 | 0.93 |
| ihp-sg13g2 | sg13g2_inv_2 | A-Y-fall | 2.62 | 0.47 | 2.50 | 1.05 |
| ihp-sg13g2 | sg13g2_mux2_1 | A0-X-rise_A10_S0 | 1.65 | 0.14 | 2.35 | 0.70 |
| ihp-sg13g2 | sg13g2_mux2_1 | A0-X-fall_A10_S0 | 1.68 | 0.21 | 3.48 | 0.48 |
| ihp-sg13g2 | sg13g2_mux2_1 | A0-X-rise_A11_S0 | 1.61 | 0.13 | 2.35 | 0.69 |
| ihp-sg13g2 | sg13g2_mux2_1 | A0-X-fall_A11_S0 | 1.87 | 0.21 | 3.48 | 0.54 |
| ihp-sg13g2 | sg13g2_mux2_1 | A1-X-rise_A00_S1 | 1.65 | 0.14 | 2.35 | 0.70 |
| ihp-sg13g2 | sg13g2_mux2_1 | A1-X-fall_A00_S1 | 1.68 | 0.21 | 3.48 | 0.48 |
| ihp-sg13g2 | sg13g2_mux2_1 | A1-X-rise_A01_S1 | 1.61 | 0.13 | 2.35 | 0.69 |
| ihp-sg13g2 | sg13g2_mux2_1 | A1-X-fall_A01_S1 | 1.87 | 0.21 | 3.48 | 0.54 |
| ihp-sg13g2 | sg13g2_mux2_1 | S-X-rise_A00_A11 | 1.61 | 0.14 | 2.35 | 0.68 |
| ihp-sg13g2 | sg13g2_mux2_1 | S-X-fall_A00_A11 | 1.82 | 0.20 | 3.48 | 0.52 |
| ihp-sg13g2 | sg13g2_mux2_1 | S-X-rise_A01_A10 | 1.63 | 0.11 | 2.35 | 0.69 |
| ihp-sg13g2 | sg13g2_mux2_1 | S-X-fall_A01_A10 | 1.97 | 0.16 | 3.48 | 0.57 |
| ihp-sg13g2 | sg13g2_nand2_1 | A-Y-rise_B1 | 2.23 | 0.21 | 2.53 | 0.88 |
| ihp-sg13g2 | sg13g2_nand2_1 | A-Y-fall_B1 | 2.80 | 0.27 | 2.68 | 1.04 |
| ihp-sg13g2 | sg13g2_nand2_1 | B-Y-rise_A1 | 3.63 | 0.22 | 3.80 | 0.96 |
| ihp-sg13g2 | sg13g2_nand2_1 | B-Y-fall_A1 | 2.70 | 0.22 | 2.68 | 1.01 |
| ihp-sg13g2 | sg13g2_xor2_1 | A-X-rise_B0 | 2.65 | 0.11 | 2.93 | 0.90 |
| ihp-sg13g2 | sg13g2_xor2_1 | A-X-fall_B0 | 3.02 | 0.16 | 4.16 | 0.73 |
| ihp-sg13g2 | sg13g2_xor2_1 | A-X-rise_B1 | 4.59 | 0.12 | 4.20 | 1.09 |
| ihp-sg13g2 | sg13g2_xor2_1 | A-X-fall_B1 | 4.91 | 0.17 | 4.75 | 1.03 |
| ihp-sg13g2 | sg13g2_xor2_1 | B-X-rise_A0 | 4.25 | 0.15 | 4.20 | 1.01 |
| ihp-sg13g2 | sg13g2_xor2_1 | B-X-fall_A0 | 3.34 | 0.16 | 4.16 | 0.80 |
| ihp-sg13g2 | sg13g2_xor2_1 | B-X-rise_A1 | 2.62 | 0.13 | 2.93 | 0.89 |
| ihp-sg13g2 | sg13g2_xor2_1 | B-X-fall_A1 | 5.00 | 0.23 | 4.75 | 1.05 |

## Split of the worst errors

At the worst point of each kit and figure, the current source's error is split as the MVTM risk run splits its own. The table part is the error of the table itself on a plain capacitor equal to the C' of the interval before the output threshold, the time step part is ngspice at its normal largest step less ngspice at a 4 times finer one, and the method part is the rest.

| kit | figure | point | error (ps) | table (ps) | time step (ps) | method (ps) | C' (fF) |
|---|---|---|---|---|---|---|---|
| sky130A | gate delay | sky130_fd_sc_hd__buf_8 A-X-rise, 20 ps, `pi:Cn=2f,R=1022,Cf=200f` | -2.39 | -0.07 | -0.002 | -2.31 | 13.5 |
| sky130A | near-end slew | sky130_fd_sc_hd__buf_8 A-X-fall, 200 ps, `pi:Cn=2f,R=1022,Cf=200f` | +1.65 | +0.50 | -0.000 | +1.15 | 14.8 |
| sky130A | wire delay | sky130_fd_sc_hd__inv_2 A-Y-rise, 1500 ps, `pi:Cn=2f,R=1022,Cf=200f` | -6.74 | +0.00 | +0.001 | -6.74 | 151.6 |
| ihp-sg13g2 | gate delay | sg13g2_inv_2 A-Y-fall, 20 ps, `pi:Cn=2f,R=1022,Cf=200f` | -4.84 | +0.02 | -0.001 | -4.86 | 12.4 |
| ihp-sg13g2 | near-end slew | sg13g2_buf_8 A-X-rise, 20 ps, `pi:Cn=2f,R=1022,Cf=200f` | -2.91 | -0.00 | -0.006 | -2.90 | 7.2 |
| ihp-sg13g2 | wire delay | sg13g2_nand2_1 A-Y-fall_B1, 1500 ps, `pi:Cn=2f,R=1022,Cf=200f` | -9.56 | +0.00 | -0.003 | -9.56 | 156.8 |

