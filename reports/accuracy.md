# Accuracy of MVTM and single Ceff against ngspice

Each point is one arc and side state of a cell, driven at one input slew into one RC load of the specification's grid (tests/cases/rc_grid.csv) or of the held-out loads (tests/cases/rc_heldout.csv), and solved by MVTM and single Ceff on the cell's T(V, C) table and by ngspice on the kit's transistor netlist. Errors are in percent of ngspice. The worst is the error of largest size, with its sign. MVTM is gated at 5 % or 2 ps for gate and wire delay and 10 % or 2 ps for the near-end slew, and the points of an arc and slew class on the pending list are listed misses. The same run solves the table current source, whose errors reports/current-source.md gives, and OpenSTA is not part of it.

Run: `numthreshwave sweep --grid tests/cases/rc_grid.csv,tests/cases/rc_heldout.csv --kits sky130A,ihp-sg13g2` at commit 0beca4e, 128 s, 36 ngspice sessions, 192 blocks sent and 0 taken from the cache. Tables: build/lib/sky130A from `numthreshwave characterise --kit sky130A --cells inv_2,nand2_1,xor2_1,and2_4,mux2_1,buf_8 --out build/lib/sky130A --jobs 6` at 0beca4e; build/lib/ihp-sg13g2 from `numthreshwave characterise --kit ihp-sg13g2 --cells inv_2,nand2_1,xor2_1,and2_1,mux2_1,buf_8 --out build/lib/ihp-sg13g2 --jobs 6` at 0beca4e.

## Errors by cell and slew class

| kit | cell | slew class | points | gate delay MVTM worst / median | gate delay Ceff worst / median | near-end slew MVTM worst / median | near-end slew Ceff worst / median | wire delay MVTM worst / median | wire delay Ceff worst / median |
|---|---|---|---|---|---|---|---|---|---|
| ihp-sg13g2 | sg13g2_and2_1 | 20p | 64 | -3.9 / -0.0 | -36.3 / -0.2 | +1.0 / -0.0 | -68.5 / -6.5 | +1.4 / +0.3 | -23.8 / -1.4 |
| ihp-sg13g2 | sg13g2_and2_1 | 200p | 20 | -6.1 / -2.0 | -30.7 / -3.1 | -2.0 / -0.2 | -68.1 / -25.3 | +1.7 / +0.2 | -23.6 / -3.2 |
| ihp-sg13g2 | sg13g2_and2_1 | 500p | 20 | -5.4 / -1.4 | -26.4 / -2.0 | -1.6 / -0.0 | -66.8 / -1.6 | +1.3 / +0.3 | -22.9 / -0.1 |
| ihp-sg13g2 | sg13g2_and2_1 | 1.5n | 20 | -7.1 / -2.0 | -35.0 / -3.8 | +0.7 / -0.0 | -73.1 / -25.3 | +1.2 / +0.2 | -28.9 / -3.1 |
| ihp-sg13g2 | sg13g2_buf_8 | 20p | 32 | -13.8 / -0.9 | -14.4 / -0.3 | -30.7 / -0.3 | -86.0 / -15.7 | +4.3 / +0.2 | -37.0 / -7.7 |
| ihp-sg13g2 | sg13g2_buf_8 | 200p | 10 | -9.6 / -5.7 | -19.5 / -4.9 | -30.8 / -1.7 | -83.4 / -43.2 | +3.4 / +0.2 | -33.2 / -14.7 |
| ihp-sg13g2 | sg13g2_buf_8 | 500p | 10 | -8.8 / -5.2 | -6.9 / -5.1 | -31.0 / -5.3 | -77.1 / -36.1 | +1.5 / -0.2 | -30.9 / -10.6 |
| ihp-sg13g2 | sg13g2_buf_8 | 1.5n | 10 | -8.8 / -6.3 | -6.2 / -4.3 | -27.6 / -5.5 | -63.3 / -33.6 | +2.1 / -0.2 | -25.5 / -10.7 |
| ihp-sg13g2 | sg13g2_inv_2 | 20p | 34 | -10.8 / -0.0 | -66.9 / -1.8 | +4.6 / -0.0 | -94.0 / -15.7 | +1.4 / +0.2 | -42.8 / -3.0 |
| ihp-sg13g2 | sg13g2_inv_2 | 200p | 10 | -34.7 / -5.6 | -27.0 / -18.0 | -2.3 / -0.4 | -84.3 / -53.5 | +6.5 / +0.3 | -38.3 / -14.9 |
| ihp-sg13g2 | sg13g2_inv_2 | 500p | 10 | -27.0 / -1.6 | -16.5 / -0.9 | -7.2 / -0.6 | -53.3 / -1.3 | +8.2 / -1.0 | -16.4 / +0.0 |
| ihp-sg13g2 | sg13g2_inv_2 | 1.5n | 10 | -18.5 / -15.4 | -8.3 / -4.1 | -14.0 / -2.9 | -28.4 / -20.0 | +4.0 / -1.5 | +5.4 / +1.7 |
| ihp-sg13g2 | sg13g2_mux2_1 | 20p | 192 | -6.7 / -0.1 | -28.9 / -0.1 | +1.2 / -0.0 | -66.2 / -4.8 | -2.2 / +0.5 | -22.4 / -0.8 |
| ihp-sg13g2 | sg13g2_mux2_1 | 200p | 60 | -6.9 / -1.3 | -25.2 / -1.8 | +1.1 / -0.2 | -66.1 / -13.5 | -1.1 / +0.2 | -22.4 / -1.6 |
| ihp-sg13g2 | sg13g2_mux2_1 | 500p | 60 | -8.4 / -1.9 | -21.7 / -3.0 | -1.7 / -0.2 | -66.1 / -21.7 | -1.2 / +0.1 | -22.4 / -2.9 |
| ihp-sg13g2 | sg13g2_mux2_1 | 1.5n | 60 | -9.0 / -1.2 | -17.5 / -0.3 | -1.1 / -0.1 | -66.0 / -3.5 | -1.5 / +0.2 | -22.3 / -0.4 |
| ihp-sg13g2 | sg13g2_nand2_1 | 20p | 64 | -0.5 / -0.0 | -20.7 / -0.1 | +3.3 / -0.0 | -52.3 / -3.9 | +1.4 / +0.4 | -12.3 / -0.7 |
| ihp-sg13g2 | sg13g2_nand2_1 | 200p | 20 | -7.4 / -1.2 | -17.2 / -0.4 | +1.1 / -0.1 | -50.4 / -5.6 | -3.0 / +0.4 | -12.3 / -0.7 |
| ihp-sg13g2 | sg13g2_nand2_1 | 500p | 20 | -14.3 / -2.3 | -11.6 / -1.2 | -2.0 / -0.2 | -46.1 / -2.2 | -3.4 / -0.7 | -11.6 / +0.0 |
| ihp-sg13g2 | sg13g2_nand2_1 | 1.5n | 20 | -16.3 / -1.2 | -3.6 / -1.0 | -3.5 / -0.5 | -25.6 / -1.2 | +3.8 / -1.3 | -3.3 / +0.0 |
| ihp-sg13g2 | sg13g2_xor2_1 | 20p | 128 | -4.9 / -0.0 | -31.2 / -0.0 | -0.8 / -0.0 | -66.0 / -2.4 | +1.4 / +0.5 | -22.3 / -0.4 |
| ihp-sg13g2 | sg13g2_xor2_1 | 200p | 40 | -4.1 / -0.8 | -26.7 / -0.5 | +0.9 / -0.0 | -65.8 / -2.4 | -3.4 / +0.3 | -22.2 / -0.4 |
| ihp-sg13g2 | sg13g2_xor2_1 | 500p | 40 | -8.8 / -1.4 | -23.2 / -0.9 | +1.3 / -0.1 | -64.5 / -2.4 | -3.1 / +0.3 | -21.5 / -0.3 |
| ihp-sg13g2 | sg13g2_xor2_1 | 1.5n | 40 | -14.1 / -1.6 | -25.4 / -0.6 | -2.3 / -0.1 | -76.1 / -11.8 | -4.4 / +0.3 | -33.3 / -1.2 |
| sky130A | sky130_fd_sc_hd__and2_4 | 20p | 64 | -17.4 / -0.3 | -35.1 / -0.3 | -9.4 / -0.1 | -78.7 / -8.8 | +2.7 / +0.3 | -31.1 / -1.6 |
| sky130A | sky130_fd_sc_hd__and2_4 | 200p | 20 | -11.2 / -0.5 | -29.9 / -0.3 | -9.3 / +0.1 | -78.3 / -1.1 | +2.6 / +0.2 | -31.1 / -0.2 |
| sky130A | sky130_fd_sc_hd__and2_4 | 500p | 20 | -10.4 / -2.7 | -26.0 / -6.1 | -9.6 / -0.5 | -73.7 / -30.9 | +2.4 / +0.2 | -30.4 / -4.3 |
| sky130A | sky130_fd_sc_hd__and2_4 | 1.5n | 20 | -8.1 / -3.6 | -18.7 / -3.9 | -17.5 / -0.4 | -69.4 / -31.8 | +4.2 / +0.2 | -28.1 / -5.2 |
| sky130A | sky130_fd_sc_hd__buf_8 | 20p | 32 | -16.1 / -0.4 | -34.5 / -0.8 | -41.1 / -0.1 | -91.0 / -16.1 | +6.6 / +0.2 | -39.9 / -4.7 |
| sky130A | sky130_fd_sc_hd__buf_8 | 200p | 10 | -12.3 / -5.0 | -30.4 / -4.9 | -36.4 / -1.7 | -88.9 / -52.8 | +3.0 / +0.1 | -38.7 / -16.0 |
| sky130A | sky130_fd_sc_hd__buf_8 | 500p | 10 | -12.3 / -4.0 | -27.1 / -4.2 | -34.3 / -0.7 | -84.7 / -52.1 | +3.7 / +0.3 | -37.8 / -16.6 |
| sky130A | sky130_fd_sc_hd__buf_8 | 1.5n | 10 | -15.9 / -3.6 | -24.3 / -1.1 | -29.5 / -0.8 | -74.1 / -16.3 | +4.4 / +0.1 | -31.5 / -1.3 |
| sky130A | sky130_fd_sc_hd__inv_2 | 20p | 34 | +5.1 / -0.0 | -76.9 / -0.3 | +4.3 / -0.1 | -97.4 / -5.5 | -1.5 / +0.3 | -38.1 / -0.8 |
| sky130A | sky130_fd_sc_hd__inv_2 | 200p | 10 | -18.3 / -1.5 | -34.7 / -1.4 | +1.1 / -0.1 | -74.3 / -12.2 | +1.6 / +0.5 | -32.0 / -1.1 |
| sky130A | sky130_fd_sc_hd__inv_2 | 500p | 10 | -31.5 / -3.2 | -18.3 / -2.0 | -4.7 / -0.2 | -50.5 / -3.5 | +10.4 / -0.4 | -12.2 / -0.2 |
| sky130A | sky130_fd_sc_hd__inv_2 | 1.5n | 10 | -24.1 / -5.4 | -10.1 / -1.8 | -12.6 / -1.6 | -27.3 / -6.7 | +2.9 / -0.8 | -5.2 / +0.2 |
| sky130A | sky130_fd_sc_hd__mux2_1 | 20p | 192 | -6.9 / -0.0 | -13.0 / -0.1 | +1.6 / -0.0 | -44.7 / -2.3 | +1.9 / +0.5 | -7.3 / -0.4 |
| sky130A | sky130_fd_sc_hd__mux2_1 | 200p | 60 | -6.3 / -1.2 | -12.4 / -0.8 | -2.5 / -0.0 | -44.7 / -7.6 | +1.9 / +0.4 | -7.3 / -0.5 |
| sky130A | sky130_fd_sc_hd__mux2_1 | 500p | 60 | -6.1 / -1.2 | -46.9 / -1.2 | -2.0 / -0.1 | -84.8 / -13.5 | -2.5 / +0.1 | -32.9 / -1.1 |
| sky130A | sky130_fd_sc_hd__mux2_1 | 1.5n | 60 | -6.6 / -0.1 | -12.6 / -0.2 | +1.6 / -0.0 | -44.7 / -5.0 | +1.9 / +0.3 | -7.3 / -0.4 |
| sky130A | sky130_fd_sc_hd__nand2_1 | 20p | 64 | +0.4 / -0.0 | -4.7 / -0.0 | +2.7 / -0.0 | -25.9 / -1.2 | -2.6 / +0.6 | -2.1 / -0.2 |
| sky130A | sky130_fd_sc_hd__nand2_1 | 200p | 20 | -4.1 / -0.6 | -4.4 / -0.4 | -1.0 / -0.1 | -25.9 / -7.7 | -6.6 / +0.3 | -2.1 / -0.7 |
| sky130A | sky130_fd_sc_hd__nand2_1 | 500p | 20 | -8.6 / -0.8 | -3.9 / -0.3 | +0.6 / +0.0 | -25.7 / -1.7 | -5.4 / +0.3 | -2.1 / -0.2 |
| sky130A | sky130_fd_sc_hd__nand2_1 | 1.5n | 20 | -12.0 / -0.4 | -2.0 / -0.0 | +1.1 / -0.1 | -21.9 / -0.3 | -5.4 / +0.3 | -2.1 / -0.0 |
| sky130A | sky130_fd_sc_hd__xor2_1 | 20p | 128 | -3.4 / -0.0 | -16.5 / -0.0 | +1.9 / -0.0 | -46.1 / -1.3 | -3.0 / +0.5 | -7.6 / -0.2 |
| sky130A | sky130_fd_sc_hd__xor2_1 | 200p | 40 | -3.2 / -0.2 | -14.7 / -0.2 | +1.9 / -0.1 | -46.1 / -3.0 | -5.0 / +0.3 | -7.6 / -0.2 |
| sky130A | sky130_fd_sc_hd__xor2_1 | 500p | 40 | -7.9 / -0.4 | -12.7 / -0.2 | +1.8 / -0.1 | -45.7 / -4.5 | -4.6 / +0.4 | -7.5 / -0.4 |
| sky130A | sky130_fd_sc_hd__xor2_1 | 1.5n | 40 | -12.1 / -0.1 | -9.7 / -0.1 | +1.4 / -0.0 | -44.7 / -0.8 | -4.8 / +0.2 | -7.3 / -0.1 |

## The source paper's grid

The source paper ("Driver Waveform Computation for Timing Analysis with Multiple Voltage Threshold Driver Models", slide 12) gives MVTM and Ceff against SPICE on the same RC grid at a 20 ps ramp, for its own gates. Beside each of its rows are the worst errors here over every arc of every swept cell of each kit at that load and 20 ps.

| load | figure | paper MVTM | paper Ceff | ihp-sg13g2 MVTM | ihp-sg13g2 Ceff | sky130A MVTM | sky130A Ceff |
|---|---|---|---|---|---|---|---|
| `pi:Cn=2f,R=342,Cf=200f` | gate delay | -9.2 | -9.6 | -13.8 | -15.2 | -16.1 | -15.8 |
| `pi:Cn=2f,R=342,Cf=200f` | near-end slew | -16.4 | +109.6 | -8.8 | -79.0 | -7.2 | -70.7 |
| `pi:Cn=2f,R=342,Cf=200f` | wire delay | +0.0 | +22.2 | +4.3 | -37.0 | +6.6 | -27.8 |
| `pi:Cn=100f,R=342,Cf=200f` | gate delay | +0.0 | +0.0 | -1.9 | -2.4 | -2.5 | -3.4 |
| `pi:Cn=100f,R=342,Cf=200f` | near-end slew | +1.5 | +35.3 | -1.5 | -37.8 | -1.2 | -32.7 |
| `pi:Cn=100f,R=342,Cf=200f` | wire delay | +1.6 | +9.0 | +0.7 | -18.0 | +0.9 | -11.7 |
| `pi:Cn=200f,R=342,Cf=200f` | gate delay | -0.2 | +1.8 | -1.0 | -1.0 | -0.8 | -1.4 |
| `pi:Cn=200f,R=342,Cf=200f` | near-end slew | +4.2 | +24.6 | -0.5 | -22.7 | -0.2 | -19.0 |
| `pi:Cn=200f,R=342,Cf=200f` | wire delay | +0.0 | +6.2 | +0.7 | -10.1 | +0.9 | -5.9 |
| `pi:Cn=400f,R=342,Cf=200f` | gate delay | +0.0 | +2.3 | -0.2 | -0.3 | -0.3 | -0.4 |
| `pi:Cn=400f,R=342,Cf=200f` | near-end slew | +3.4 | +17.1 | -0.1 | -11.5 | -0.0 | -9.3 |
| `pi:Cn=400f,R=342,Cf=200f` | wire delay | +0.0 | +6.9 | +0.8 | -5.3 | +1.0 | -2.6 |
| `pi:Cn=400f,R=1022,Cf=200f` | gate delay | +0.0 | +1.3 | -0.1 | +0.5 | -0.3 | -0.5 |
| `pi:Cn=400f,R=1022,Cf=200f` | near-end slew | +4.7 | +22.3 | -0.1 | -15.1 | -0.1 | -12.9 |
| `pi:Cn=400f,R=1022,Cf=200f` | wire delay | +1.2 | +6.0 | +0.5 | -12.2 | +0.7 | -8.3 |
| `pi:Cn=200f,R=1022,Cf=200f` | gate delay | +0.0 | +0.0 | -0.5 | -1.8 | -0.7 | -1.9 |
| `pi:Cn=200f,R=1022,Cf=200f` | near-end slew | +4.9 | +29.6 | -0.5 | -23.2 | -0.4 | -24.6 |
| `pi:Cn=200f,R=1022,Cf=200f` | wire delay | +1.9 | +5.0 | +0.4 | -18.4 | +0.6 | -14.3 |
| `pi:Cn=100f,R=1022,Cf=200f` | gate delay | +0.0 | +0.0 | -1.0 | -5.3 | -1.7 | -6.4 |
| `pi:Cn=100f,R=1022,Cf=200f` | near-end slew | +0.0 | +57.4 | -2.0 | -38.2 | -2.5 | -41.4 |
| `pi:Cn=100f,R=1022,Cf=200f` | wire delay | -0.6 | +2.5 | +0.2 | -19.4 | +0.5 | -21.3 |
| `pi:Cn=2f,R=1022,Cf=200f` | gate delay | -5.0 | -5.0 | -6.7 | -66.9 | -17.4 | -74.3 |
| `pi:Cn=2f,R=1022,Cf=200f` | near-end slew | -14.3 | +1657.1 | -30.7 | -94.0 | -41.1 | -91.4 |
| `pi:Cn=2f,R=1022,Cf=200f` | wire delay | +2.6 | +21.6 | +0.9 | -39.7 | +2.7 | -39.9 |
| `pi:Cn=2f,R=20,Cf=200f` | gate delay | +0.0 | +0.0 | -2.7 | -0.4 | -1.8 | -0.1 |
| `pi:Cn=2f,R=20,Cf=200f` | near-end slew | -1.5 | +4.5 | -0.1 | -6.5 | -0.4 | -5.0 |
| `pi:Cn=2f,R=20,Cf=200f` | wire delay | +0.0 | +0.0 | +1.3 | -0.9 | +1.2 | -0.5 |
| `pi:Cn=100f,R=20,Cf=200f` | gate delay | +0.0 | +0.0 | -0.9 | -0.1 | -0.5 | -0.1 |
| `pi:Cn=100f,R=20,Cf=200f` | near-end slew | +0.0 | +4.3 | -0.1 | -3.3 | +0.1 | -2.1 |
| `pi:Cn=100f,R=20,Cf=200f` | wire delay | +0.0 | +0.0 | +1.4 | -0.6 | +1.2 | -0.2 |
| `pi:Cn=200f,R=20,Cf=200f` | gate delay | +1.4 | +0.0 | -0.2 | -0.0 | -0.3 | -0.0 |
| `pi:Cn=200f,R=20,Cf=200f` | near-end slew | +2.5 | +3.3 | -0.0 | -1.9 | +0.1 | -1.3 |
| `pi:Cn=200f,R=20,Cf=200f` | wire delay | +0.0 | +0.0 | +1.4 | -0.5 | +1.2 | -0.2 |
| `pi:Cn=400f,R=20,Cf=200f` | gate delay | +1.0 | +0.0 | -0.1 | -0.0 | -0.0 | -0.0 |
| `pi:Cn=400f,R=20,Cf=200f` | near-end slew | +3.4 | +4.5 | +0.0 | -0.9 | +0.0 | -0.6 |
| `pi:Cn=400f,R=20,Cf=200f` | wire delay | +0.0 | +0.0 | +1.4 | -0.3 | +1.3 | -0.1 |
