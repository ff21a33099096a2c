# OpenSTA beside the drive methods

Run: `numthreshwave sta-peer --net tests/cases/net_grid_01.spef tests/cases/net_grid_02.spef tests/cases/net_grid_03.spef tests/cases/net_grid_04.spef tests/cases/net_grid_05.spef tests/cases/net_grid_06.spef tests/cases/net_grid_07.spef tests/cases/net_grid_08.spef tests/cases/net_grid_09.spef tests/cases/net_grid_10.spef tests/cases/net_grid_11.spef tests/cases/net_grid_12.spef tests/cases/net_heldout_01.spef tests/cases/net_heldout_02.spef tests/cases/net_heldout_03.spef tests/cases/net_heldout_04.spef tests/cases/net_heldout_05.spef tests/cases/net_heldout_06.spef tests/cases/net_heldout_07.spef tests/cases/net_heldout_08.spef tests/cases/net_heldout_09.spef --kits sky130A,ihp-sg13g2` at commit 0a8fda7, 245 s, 8 OpenSTA timing processes and 42 read-back processes, 384 ngspice blocks sent and 0 taken from the cache. Tables: build/lib/sky130A from `numthreshwave characterise --kit sky130A --cells inv_2,nand2_1,xor2_1,and2_4,mux2_1,buf_8 --out build/lib/sky130A --jobs 8` at 0a8fda7; build/lib/ihp-sg13g2 from `numthreshwave characterise --kit ihp-sg13g2 --cells inv_2,nand2_1,xor2_1,and2_1,mux2_1,buf_8 --out build/lib/ihp-sg13g2 --jobs 8` at 0a8fda7.

Each error is taken against ngspice at the same point, over the same points for every source. OpenSTA's gate delay is the delay of the driver pin in `report_checks`, its slew the slew that it puts on the driver pin, and its wire delay the delay from the driver pin to the output port. That slew is the transition of OpenSTA's own ramp, and it is the largest over every timing group into the output pin, the held side input's included, whatever side state `set_case_analysis` holds. The near-end slew of MVTM, the current source, Ceff and ngspice is the time between the waveform's two slew-threshold crossings. `arnoldi` prints the table value at the total capacitance as its `report_dcalc` delay, not the delay that it times with. `lumped_cap` gives no wire delay. Nothing here is gated.

Not run: `prima` gave exactly dmp_ceff_elmore's gate delay, slew and wire delay on the NLDM tables written here; `ccs_ceff` needs CCS tables, which the project does not write; on NLDM tables it gave dmp_ceff_elmore's gate delay and wire delay, and a slew at the driver pin within 0.06 ps of it.

## sky130A

672 points: sky130_fd_sc_hd__and2_4, sky130_fd_sc_hd__buf_8, sky130_fd_sc_hd__inv_2, sky130_fd_sc_hd__mux2_1, sky130_fd_sc_hd__nand2_1, sky130_fd_sc_hd__xor2_1, every arc and side state, on 21 nets.

### Gate delay

| source | worst (ps) | median of size (ps) | worst (%) | median of size (%) |
|---|---|---|---|---|
| OpenSTA dmp_ceff_elmore | -21.63 ps (-14.1 %) | 1.20 ps | -14.1 % (-21.63 ps) | 0.1 % |
| OpenSTA dmp_ceff_two_pole | -21.63 ps (-14.1 %) | 1.20 ps | -14.1 % (-21.63 ps) | 0.1 % |
| OpenSTA arnoldi | +124.44 ps (+5.0 %) | 12.43 ps | +57.2 % (+70.19 ps) | 1.1 % |
| OpenSTA lumped_cap | +208.19 ps (+8.4 %) | 29.36 ps | +236.0 % (+168.21 ps) | 2.7 % |
| MVTM | -87.32 ps (-20.7 %) | 0.66 ps | -20.7 % (-87.32 ps) | 0.1 % |
| current source | +21.79 ps (+1.2 %) | 0.43 ps | -3.3 % (-2.39 ps) | 0.0 % |
| Ceff | -113.75 ps (-74.3 %) | 2.23 ps | -74.3 % (-113.75 ps) | 0.2 % |

### Slew at the driver pin

| source | worst (ps) | median of size (ps) | worst (%) | median of size (%) |
|---|---|---|---|---|
| OpenSTA dmp_ceff_elmore | +1819.87 ps (+71.6 %) | 17.06 ps | +71.6 % (+1819.87 ps) | 1.2 % |
| OpenSTA dmp_ceff_two_pole | +1819.87 ps (+71.6 %) | 17.06 ps | +71.6 % (+1819.87 ps) | 1.2 % |
| OpenSTA arnoldi | +1831.51 ps (+71.5 %) | 25.24 ps | +156.3 % (+68.28 ps) | 1.7 % |
| OpenSTA lumped_cap | +1765.09 ps (+69.5 %) | 15.31 ps | +162.4 % (+70.94 ps) | 1.3 % |
| MVTM | -28.34 ps (-32.6 %) | 1.00 ps | -41.1 % (-17.98 ps) | 0.1 % |
| current source | -28.65 ps (-1.1 %) | 0.84 ps | +4.3 % (+0.47 ps) | 0.1 % |
| Ceff | -509.69 ps (-69.0 %) | 58.39 ps | -91.4 % (-391.37 ps) | 4.1 % |

### Wire delay

| source | worst (ps) | median of size (ps) | worst (%) | median of size (%) |
|---|---|---|---|---|
| OpenSTA dmp_ceff_elmore | -29.20 ps (-13.5 %) | 0.65 ps | -13.5 % (-29.20 ps) | 1.0 % |
| OpenSTA dmp_ceff_two_pole | +34.10 ps (+20.0 %) | 0.28 ps | +20.0 % (+34.10 ps) | 0.5 % |
| OpenSTA arnoldi | +49.71 ps (+19.6 %) | 1.23 ps | -100.0 % (-0.01 ps) | 2.3 % |
| OpenSTA lumped_cap | -261.21 ps (-100.0 %) | 68.51 ps | -100.0 % (-223.53 ps) | 100.0 % |
| MVTM | +11.17 ps (+6.7 %) | 0.17 ps | +6.7 % (+11.17 ps) | 0.5 % |
| current source | +4.17 ps (+2.0 %) | 0.17 ps | -3.0 % (-0.00 ps) | 0.5 % |
| Ceff | -94.37 ps (-39.9 %) | 0.30 ps | -39.9 % (-94.37 ps) | 0.5 % |

### Slews from another group

216 of 672 points under `dmp_ceff_elmore`. By arc, with the point where the taken slew lies furthest above the arc's own:

| cell | arc | side state | points | from | net | OpenSTA slew (ps) | own group (ps) | ngspice (ps) |
|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__and2_4 | A-X-fall_B1 | B=1 | 18 | B (held) no when | net_heldout_02 | 18.73 | 18.00 | 18.05 |
| sky130_fd_sc_hd__and2_4 | A-X-rise_B1 | B=1 | 2 | B (held) no when | net_grid_12 | 1579.38 | 1579.22 | 1616.16 |
| sky130_fd_sc_hd__and2_4 | B-X-fall_A1 | A=1 | 3 | A (held) no when | net_grid_09 | 412.55 | 412.31 | 403.46 |
| sky130_fd_sc_hd__and2_4 | B-X-rise_A1 | A=1 | 2 | A (held) no when | net_heldout_09 | 630.78 | 630.35 | 697.36 |
| sky130_fd_sc_hd__mux2_1 | A0-X-fall_A10_S0 | A1=0,S=0 | 6 | S (held) when A0*!A1 | net_heldout_09 | 1046.93 | 1045.46 | 1051.15 |
| sky130_fd_sc_hd__mux2_1 | A0-X-rise_A10_S0 | A1=0,S=0 | 1 | A0 when A1*!S | net_heldout_02 | 22.31 | 20.44 | 21.02 |
| sky130_fd_sc_hd__mux2_1 | A0-X-fall_A11_S0 | A1=1,S=0 | 12 | A1 (held) when !A0*S | net_heldout_07 | 245.65 | 238.16 | 237.59 |
| sky130_fd_sc_hd__mux2_1 | A0-X-rise_A11_S0 | A1=1,S=0 | 4 | A0 when !A1*!S | net_heldout_03 | 1312.51 | 1312.30 | 1320.51 |
| sky130_fd_sc_hd__mux2_1 | A1-X-fall_A00_S1 | A0=0,S=1 | 6 | S (held) when A0*!A1 | net_heldout_09 | 1046.93 | 1045.46 | 1051.15 |
| sky130_fd_sc_hd__mux2_1 | A1-X-rise_A00_S1 | A0=0,S=1 | 1 | A0 (held) when A1*!S | net_heldout_02 | 22.31 | 20.42 | 21.00 |
| sky130_fd_sc_hd__mux2_1 | A1-X-fall_A01_S1 | A0=1,S=1 | 11 | A1 when !A0*S | net_heldout_07 | 245.65 | 238.18 | 237.61 |
| sky130_fd_sc_hd__mux2_1 | A1-X-rise_A01_S1 | A0=1,S=1 | 5 | A0 (held) when !A1*!S | net_heldout_03 | 1312.51 | 1312.30 | 1320.51 |
| sky130_fd_sc_hd__mux2_1 | S-X-fall_A00_A11 | A0=0,A1=1 | 14 | A1 (held) when !A0*S | net_heldout_07 | 245.65 | 238.13 | 237.56 |
| sky130_fd_sc_hd__mux2_1 | S-X-rise_A00_A11 | A0=0,A1=1 | 1 | A0 (held) when A1*!S | net_heldout_02 | 22.31 | 20.42 | 20.99 |
| sky130_fd_sc_hd__mux2_1 | S-X-fall_A01_A10 | A0=1,A1=0 | 13 | A1 (held) when !A0*S | net_heldout_07 | 245.65 | 238.17 | 237.59 |
| sky130_fd_sc_hd__mux2_1 | S-X-rise_A01_A10 | A0=1,A1=0 | 2 | A0 (held) when A1*!S | net_heldout_02 | 22.31 | 20.56 | 21.14 |
| sky130_fd_sc_hd__nand2_1 | A-Y-rise_B1 | B=1 | 21 | B (held) no when | net_heldout_02 | 24.50 | 17.68 | 18.16 |
| sky130_fd_sc_hd__nand2_1 | A-Y-fall_B1 | B=1 | 2 | B (held) no when | net_heldout_09 | 1742.01 | 1741.42 | 1760.98 |
| sky130_fd_sc_hd__nand2_1 | B-Y-fall_A1 | A=1 | 1 | A (held) no when | net_heldout_02 | 13.38 | 13.08 | 13.29 |
| sky130_fd_sc_hd__xor2_1 | A-X-rise_B0 | B=0 | 21 | B (held) when !A | net_heldout_02 | 54.47 | 40.56 | 41.46 |
| sky130_fd_sc_hd__xor2_1 | A-X-fall_B0 | B=0 | 21 | A when B | net_grid_12 | 4374.08 | 2598.37 | 2562.44 |
| sky130_fd_sc_hd__xor2_1 | B-X-fall_A0 | A=0 | 21 | A (held) when B | net_grid_12 | 4374.08 | 2598.40 | 2562.48 |
| sky130_fd_sc_hd__xor2_1 | B-X-rise_A0 | A=0 | 4 | A (held) when B | net_heldout_07 | 1084.87 | 1084.12 | 1099.38 |
| sky130_fd_sc_hd__xor2_1 | B-X-rise_A1 | A=1 | 21 | B when !A | net_heldout_02 | 54.47 | 40.68 | 41.58 |
| sky130_fd_sc_hd__xor2_1 | B-X-fall_A1 | A=1 | 3 | A (held) when B | net_heldout_07 | 381.90 | 381.61 | 384.55 |

## ihp-sg13g2

672 points: sg13g2_and2_1, sg13g2_buf_8, sg13g2_inv_2, sg13g2_mux2_1, sg13g2_nand2_1, sg13g2_xor2_1, every arc and side state, on 21 nets.

### Gate delay

| source | worst (ps) | median of size (ps) | worst (%) | median of size (%) |
|---|---|---|---|---|
| OpenSTA dmp_ceff_elmore | +15.52 ps (+5.0 %) | 1.67 ps | +11.7 % (+8.02 ps) | 0.3 % |
| OpenSTA dmp_ceff_two_pole | +15.52 ps (+5.0 %) | 1.67 ps | +11.7 % (+8.02 ps) | 0.3 % |
| OpenSTA arnoldi | +121.89 ps (+6.6 %) | 6.50 ps | +142.0 % (+76.04 ps) | 1.2 % |
| OpenSTA lumped_cap | +208.99 ps (+11.3 %) | 29.31 ps | +344.3 % (+184.33 ps) | 4.7 % |
| MVTM | -88.31 ps (-24.2 %) | 0.50 ps | -24.2 % (-88.31 ps) | 0.1 % |
| current source | +15.95 ps (+1.2 %) | 0.30 ps | -9.0 % (-4.84 ps) | 0.1 % |
| Ceff | -117.89 ps (-32.8 %) | 2.18 ps | -66.9 % (-82.42 ps) | 0.3 % |

### Slew at the driver pin

| source | worst (ps) | median of size (ps) | worst (%) | median of size (%) |
|---|---|---|---|---|
| OpenSTA dmp_ceff_elmore | +1518.24 ps (+84.6 %) | 13.53 ps | +84.6 % (+1518.24 ps) | 1.8 % |
| OpenSTA dmp_ceff_two_pole | +1518.24 ps (+84.6 %) | 13.53 ps | +84.6 % (+1518.24 ps) | 1.8 % |
| OpenSTA arnoldi | +1539.41 ps (+84.7 %) | 20.21 ps | +122.8 % (+126.01 ps) | 2.0 % |
| OpenSTA lumped_cap | +1477.59 ps (+82.4 %) | 17.25 ps | +219.0 % (+58.35 ps) | 2.4 % |
| MVTM | -18.20 ps (-27.7 %) | 0.57 ps | -30.7 % (-10.62 ps) | 0.1 % |
| current source | -21.77 ps (-1.1 %) | 0.54 ps | -8.4 % (-2.91 ps) | 0.1 % |
| Ceff | -551.58 ps (-47.8 %) | 57.09 ps | -94.0 % (-258.92 ps) | 7.0 % |

### Wire delay

| source | worst (ps) | median of size (ps) | worst (%) | median of size (%) |
|---|---|---|---|---|
| OpenSTA dmp_ceff_elmore | -31.20 ps (-14.1 %) | 1.16 ps | -15.1 % (-11.04 ps) | 2.0 % |
| OpenSTA dmp_ceff_two_pole | +42.59 ps (+26.3 %) | 0.64 ps | +26.3 % (+42.59 ps) | 1.1 % |
| OpenSTA arnoldi | +36.69 ps (+17.5 %) | 1.89 ps | -100.0 % (-0.01 ps) | 3.8 % |
| OpenSTA lumped_cap | -255.78 ps (-100.0 %) | 68.67 ps | -100.0 % (-211.50 ps) | 100.0 % |
| MVTM | +12.02 ps (+7.6 %) | 0.16 ps | +7.6 % (+12.02 ps) | 0.4 % |
| current source | +3.69 ps (+1.6 %) | 0.16 ps | -2.2 % (-0.00 ps) | 0.4 % |
| Ceff | -93.29 ps (-39.7 %) | 0.70 ps | -39.7 % (-93.29 ps) | 1.1 % |

### Slews from another group

281 of 672 points under `dmp_ceff_elmore`. By arc, with the point where the taken slew lies furthest above the arc's own:

| cell | arc | side state | points | from | net | OpenSTA slew (ps) | own group (ps) | ngspice (ps) |
|---|---|---|---|---|---|---|---|---|
| sg13g2_and2_1 | A-X-fall_B1 | B=1 | 20 | B (held) no when | net_heldout_02 | 14.62 | 13.93 | 14.04 |
| sg13g2_and2_1 | B-X-rise_A1 | A=1 | 2 | A (held) no when | net_heldout_09 | 948.25 | 948.01 | 1052.76 |
| sg13g2_and2_1 | B-X-fall_A1 | A=1 | 1 | A (held) no when | net_heldout_09 | 729.80 | 729.40 | 767.37 |
| sg13g2_mux2_1 | A0-X-fall_A10_S0 | A1=0,S=0 | 17 | A1 (held) when A0*S | net_grid_09 | 1217.05 | 1216.45 | 1228.15 |
| sg13g2_mux2_1 | A0-X-rise_A10_S0 | A1=0,S=0 | 3 | A0 when A1*!S | net_heldout_02 | 22.26 | 18.81 | 18.91 |
| sg13g2_mux2_1 | A0-X-rise_A11_S0 | A1=1,S=0 | 19 | S (held) when A0*!A1 | net_heldout_08 | 873.21 | 872.51 | 892.73 |
| sg13g2_mux2_1 | A0-X-fall_A11_S0 | A1=1,S=0 | 5 | A1 (held) when !A0*S | net_heldout_02 | 27.51 | 22.13 | 22.25 |
| sg13g2_mux2_1 | A1-X-fall_A00_S1 | A0=0,S=1 | 16 | A1 when A0*S | net_grid_06 | 916.98 | 916.38 | 934.75 |
| sg13g2_mux2_1 | A1-X-rise_A00_S1 | A0=0,S=1 | 3 | A0 (held) when A1*!S | net_heldout_02 | 22.26 | 18.70 | 18.80 |
| sg13g2_mux2_1 | A1-X-rise_A01_S1 | A0=1,S=1 | 20 | S (held) when A0*!A1 | net_heldout_08 | 873.21 | 872.50 | 892.73 |
| sg13g2_mux2_1 | A1-X-fall_A01_S1 | A0=1,S=1 | 5 | A1 when !A0*S | net_heldout_02 | 27.51 | 22.18 | 22.30 |
| sg13g2_mux2_1 | S-X-fall_A00_A11 | A0=0,A1=1 | 20 | A1 (held) when !A0*S | net_heldout_02 | 27.51 | 22.12 | 22.23 |
| sg13g2_mux2_1 | S-X-rise_A00_A11 | A0=0,A1=1 | 5 | A0 (held) when A1*!S | net_heldout_02 | 22.26 | 18.70 | 18.80 |
| sg13g2_mux2_1 | S-X-fall_A01_A10 | A0=1,A1=0 | 15 | A1 (held) when !A0*S | net_heldout_02 | 27.51 | 22.17 | 22.29 |
| sg13g2_mux2_1 | S-X-rise_A01_A10 | A0=1,A1=0 | 4 | A0 (held) when A1*!S | net_heldout_02 | 22.26 | 18.83 | 18.94 |
| sg13g2_nand2_1 | A-Y-rise_B1 | B=1 | 21 | B (held) no when | net_grid_10 | 2395.06 | 2391.07 | 2408.72 |
| sg13g2_nand2_1 | A-Y-fall_B1 | B=1 | 2 | B (held) no when | net_heldout_09 | 1327.85 | 1327.25 | 1352.01 |
| sg13g2_nand2_1 | B-Y-fall_A1 | A=1 | 1 | A (held) no when | net_heldout_07 | 293.40 | 293.36 | 295.45 |
| sg13g2_xor2_1 | A-X-rise_B0 | B=0 | 21 | A when B | net_grid_10 | 4841.35 | 4833.44 | 4828.19 |
| sg13g2_xor2_1 | A-X-fall_B0 | B=0 | 21 | A when B | net_grid_12 | 3325.09 | 1816.24 | 1817.96 |
| sg13g2_xor2_1 | A-X-rise_B1 | B=1 | 1 | B (held) when !A | net_heldout_02 | 38.30 | 38.27 | 38.32 |
| sg13g2_xor2_1 | B-X-rise_A0 | A=0 | 12 | A (held) when B | net_heldout_04 | 734.22 | 733.13 | 754.52 |
| sg13g2_xor2_1 | B-X-fall_A0 | A=0 | 21 | A (held) when B | net_grid_12 | 3325.09 | 1816.15 | 1818.03 |
| sg13g2_xor2_1 | B-X-rise_A1 | A=1 | 21 | A (held) when B | net_grid_10 | 4841.35 | 4833.19 | 4828.19 |
| sg13g2_xor2_1 | B-X-fall_A1 | A=1 | 5 | A (held) when B | net_heldout_07 | 301.76 | 300.86 | 304.51 |

