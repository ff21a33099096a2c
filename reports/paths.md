# Whole timed paths

## sky130A

Written by `numthreshwave paths --kit sky130A,ihp-sg13g2 --library build/lib --out build/paths-all --jobs 6 --report build/report/paths.md` at f385aaf, with the library file build/lib/sky130A/sky130_fd_sc_hd__tt_025C_1v80.lib and the T(V, C) tables in build/lib/sky130A from `numthreshwave characterise --kit sky130A --cells inv_2,nand2_1,xor2_1,and2_4,mux2_1,buf_8 --out build/lib/sky130A --jobs 8` at 915edf1. Each path ran once in ngspice on the kit's transistor netlists for each input edge at input slews of 20 ps and 500 ps, or at the slews that its path file gives. OpenSTA timed it with the library file and the path's SPEF, where its nets have wires, in a fresh process per calculator, and MVTM and the table current source timed it stage by stage. Arrivals are in ps from the input's crossing, with the error against ngspice.

Gate: the arrival at the end of each gated path by OpenSTA with dmp_ceff_elmore lies within 10 % of ngspice. Verdict: PASS, 8 gated paths, worst +8.46 % on sky130A_fanout_inv1 input fall at 5 ps.

### Arrival at the path's end

| path | gated | input | slew ps | ngspice | OpenSTA elmore | OpenSTA two pole | OpenSTA arnoldi | MVTM | current source |
|---|---|---|---|---|---|---|---|---|---|
| sky130A_ci | yes | rise | 20 | 3118.64 | 2966.96 (-4.86 %) | 2942.03 (-5.66 %) | 3070.36 (-1.55 %) | 3002.70 (-3.72 %) | 3090.40 (-0.91 %) |
| sky130A_ci | yes | fall | 20 | 3921.26 | 3731.58 (-4.84 %) | 3722.39 (-5.07 %) | 3782.33 (-3.54 %) | 3815.27 (-2.70 %) | 3897.41 (-0.61 %) |
| sky130A_ci | yes | rise | 500 | 3302.46 | 3168.39 (-4.06 %) | 3143.53 (-4.81 %) | 3270.02 (-0.98 %) | 3173.49 (-3.91 %) | 3272.29 (-0.91 %) |
| sky130A_ci | yes | fall | 500 | 4144.15 | 3955.36 (-4.56 %) | 3946.18 (-4.78 %) | 4006.93 (-3.31 %) | 4029.85 (-2.76 %) | 4119.23 (-0.60 %) |
| sky130A_fanout_chain | yes | rise | 20 | 92.98 | 90.36 (-2.81 %) | 90.36 (-2.81 %) | 90.36 (-2.81 %) | 90.34 (-2.84 %) | 90.34 (-2.84 %) |
| sky130A_fanout_chain | yes | fall | 20 | 78.71 | 76.85 (-2.36 %) | 76.85 (-2.36 %) | 76.85 (-2.36 %) | 78.13 (-0.74 %) | 78.13 (-0.74 %) |
| sky130A_fanout_chain | yes | rise | 1500 | 84.00 | 82.56 (-1.70 %) | 82.56 (-1.70 %) | 82.56 (-1.70 %) | 74.98 (-10.74 %) | 74.98 (-10.74 %) |
| sky130A_fanout_chain | yes | fall | 1500 | 361.17 | 364.10 (+0.81 %) | 364.10 (+0.81 %) | 364.10 (+0.81 %) | 355.85 (-1.47 %) | 355.85 (-1.47 %) |
| sky130A_fanout_inv1 | yes | rise | 5 | 12.26 | 12.73 (+3.87 %) | 12.73 (+3.87 %) | 12.73 (+3.87 %) | 12.73 (+3.88 %) | 12.73 (+3.88 %) |
| sky130A_fanout_inv1 | yes | fall | 5 | 25.55 | 27.71 (+8.46 %) | 27.71 (+8.46 %) | 27.71 (+8.46 %) | 27.71 (+8.46 %) | 27.71 (+8.46 %) |
| sky130A_fanout_inv1 | yes | rise | 20 | 17.55 | 17.93 (+2.18 %) | 17.93 (+2.18 %) | 17.93 (+2.18 %) | 17.93 (+2.18 %) | 17.93 (+2.18 %) |
| sky130A_fanout_inv1 | yes | fall | 20 | 31.29 | 33.43 (+6.86 %) | 33.43 (+6.86 %) | 33.43 (+6.86 %) | 33.43 (+6.85 %) | 33.43 (+6.85 %) |
| sky130A_fanout_inv1 | yes | rise | 300 | 40.47 | 40.76 (+0.70 %) | 40.76 (+0.70 %) | 40.76 (+0.70 %) | 40.76 (+0.70 %) | 40.76 (+0.70 %) |
| sky130A_fanout_inv1 | yes | fall | 300 | 124.06 | 123.83 (-0.19 %) | 123.83 (-0.19 %) | 123.83 (-0.19 %) | 123.83 (-0.19 %) | 123.83 (-0.19 %) |
| sky130A_fanout_inv1 | yes | rise | 1500 | -10.88 | -11.64 (+7.01 %) | -11.64 (+7.01 %) | -11.64 (+7.01 %) | -11.64 (+7.01 %) | -11.64 (+7.01 %) |
| sky130A_fanout_inv1 | yes | fall | 1500 | 333.02 | 321.78 (-3.38 %) | 321.78 (-3.38 %) | 321.78 (-3.38 %) | 321.78 (-3.38 %) | 321.78 (-3.38 %) |
| sky130A_fanout_inv16 | no | rise | 20 | 97.63 | 98.13 (+0.51 %) | 98.13 (+0.51 %) | 98.13 (+0.51 %) | 98.13 (+0.51 %) | 98.13 (+0.51 %) |
| sky130A_fanout_inv16 | no | fall | 20 | 306.25 | 252.89 (-17.42 %) | 252.89 (-17.42 %) | 252.89 (-17.42 %) | 252.89 (-17.42 %) | 252.89 (-17.42 %) |
| sky130A_fanout_inv4 | yes | rise | 5 | 28.22 | 28.90 (+2.41 %) | 28.90 (+2.41 %) | 28.90 (+2.41 %) | 28.90 (+2.41 %) | 28.90 (+2.41 %) |
| sky130A_fanout_inv4 | yes | fall | 5 | 73.12 | 72.15 (-1.33 %) | 72.15 (-1.33 %) | 72.15 (-1.33 %) | 72.15 (-1.33 %) | 72.15 (-1.33 %) |
| sky130A_fanout_inv4 | yes | rise | 20 | 33.73 | 34.42 (+2.05 %) | 34.42 (+2.05 %) | 34.42 (+2.05 %) | 34.42 (+2.05 %) | 34.42 (+2.05 %) |
| sky130A_fanout_inv4 | yes | fall | 20 | 79.21 | 78.31 (-1.14 %) | 78.31 (-1.14 %) | 78.31 (-1.14 %) | 78.31 (-1.14 %) | 78.31 (-1.14 %) |
| sky130A_fanout_inv4 | yes | rise | 300 | 93.91 | 94.16 (+0.27 %) | 94.16 (+0.27 %) | 94.16 (+0.27 %) | 94.16 (+0.27 %) | 94.16 (+0.27 %) |
| sky130A_fanout_inv4 | yes | fall | 300 | 205.41 | 201.26 (-2.02 %) | 201.26 (-2.02 %) | 201.26 (-2.02 %) | 201.26 (-2.02 %) | 201.26 (-2.02 %) |
| sky130A_fanout_inv4 | yes | rise | 1500 | 119.38 | 118.16 (-1.03 %) | 118.16 (-1.03 %) | 118.16 (-1.03 %) | 118.16 (-1.03 %) | 118.16 (-1.03 %) |
| sky130A_fanout_inv4 | yes | fall | 1500 | 548.36 | 507.84 (-7.39 %) | 507.84 (-7.39 %) | 507.84 (-7.39 %) | 507.84 (-7.39 %) | 507.84 (-7.39 %) |
| sky130A_fanout_mixed | yes | rise | 5 | 17.67 | 17.97 (+1.72 %) | 17.97 (+1.72 %) | 17.97 (+1.72 %) | 17.97 (+1.72 %) | 17.97 (+1.72 %) |
| sky130A_fanout_mixed | yes | fall | 5 | 37.50 | 39.59 (+5.59 %) | 39.59 (+5.59 %) | 39.59 (+5.59 %) | 39.59 (+5.59 %) | 39.59 (+5.59 %) |
| sky130A_fanout_mixed | yes | rise | 20 | 23.06 | 23.37 (+1.35 %) | 23.37 (+1.35 %) | 23.37 (+1.35 %) | 23.37 (+1.35 %) | 23.37 (+1.35 %) |
| sky130A_fanout_mixed | yes | fall | 20 | 43.23 | 45.40 (+5.00 %) | 45.40 (+5.00 %) | 45.40 (+5.00 %) | 45.40 (+5.00 %) | 45.40 (+5.00 %) |
| sky130A_fanout_mixed | yes | rise | 300 | 62.59 | 61.83 (-1.21 %) | 61.83 (-1.21 %) | 61.83 (-1.21 %) | 61.83 (-1.21 %) | 61.83 (-1.21 %) |
| sky130A_fanout_mixed | yes | fall | 300 | 148.64 | 149.68 (+0.70 %) | 149.68 (+0.70 %) | 149.68 (+0.70 %) | 149.68 (+0.70 %) | 149.68 (+0.70 %) |
| sky130A_fanout_mixed | yes | rise | 1500 | 42.40 | 39.28 (-7.37 %) | 39.28 (-7.37 %) | 39.28 (-7.37 %) | 39.28 (-7.37 %) | 39.28 (-7.37 %) |
| sky130A_fanout_mixed | yes | fall | 1500 | 386.48 | 382.08 (-1.14 %) | 382.08 (-1.14 %) | 382.08 (-1.14 %) | 382.08 (-1.14 %) | 382.08 (-1.14 %) |
| sky130A_fanout_nand2 | yes | rise | 5 | 47.59 | 48.28 (+1.45 %) | 48.28 (+1.45 %) | 48.28 (+1.45 %) | 48.28 (+1.45 %) | 48.28 (+1.45 %) |
| sky130A_fanout_nand2 | yes | fall | 5 | 76.00 | 74.88 (-1.47 %) | 74.88 (-1.47 %) | 74.88 (-1.47 %) | 74.88 (-1.47 %) | 74.88 (-1.47 %) |
| sky130A_fanout_nand2 | yes | rise | 20 | 52.47 | 53.16 (+1.31 %) | 53.16 (+1.31 %) | 53.16 (+1.31 %) | 53.16 (+1.31 %) | 53.16 (+1.31 %) |
| sky130A_fanout_nand2 | yes | fall | 20 | 82.26 | 81.17 (-1.33 %) | 81.17 (-1.33 %) | 81.17 (-1.33 %) | 81.17 (-1.33 %) | 81.17 (-1.33 %) |
| sky130A_fanout_nand2 | yes | rise | 300 | 122.78 | 122.47 (-0.25 %) | 122.47 (-0.25 %) | 122.47 (-0.25 %) | 122.47 (-0.25 %) | 122.47 (-0.25 %) |
| sky130A_fanout_nand2 | yes | fall | 300 | 207.92 | 202.27 (-2.72 %) | 202.27 (-2.72 %) | 202.27 (-2.72 %) | 202.27 (-2.72 %) | 202.27 (-2.72 %) |
| sky130A_fanout_nand2 | yes | rise | 1500 | 174.01 | 171.71 (-1.32 %) | 171.71 (-1.32 %) | 171.71 (-1.32 %) | 171.71 (-1.32 %) | 171.71 (-1.32 %) |
| sky130A_fanout_nand2 | yes | fall | 1500 | 552.52 | 508.92 (-7.89 %) | 508.92 (-7.89 %) | 508.92 (-7.89 %) | 508.92 (-7.89 %) | 508.92 (-7.89 %) |
| sky130A_fanout_xor2 | yes | rise | 5 | 37.44 | 37.85 (+1.10 %) | 37.85 (+1.10 %) | 37.85 (+1.10 %) | 37.85 (+1.10 %) | 37.85 (+1.10 %) |
| sky130A_fanout_xor2 | yes | fall | 5 | 106.61 | 105.40 (-1.14 %) | 105.40 (-1.14 %) | 105.40 (-1.14 %) | 105.40 (-1.14 %) | 105.40 (-1.14 %) |
| sky130A_fanout_xor2 | yes | rise | 20 | 42.13 | 42.58 (+1.06 %) | 42.58 (+1.06 %) | 42.58 (+1.06 %) | 42.58 (+1.06 %) | 42.58 (+1.06 %) |
| sky130A_fanout_xor2 | yes | fall | 20 | 111.77 | 110.60 (-1.05 %) | 110.60 (-1.05 %) | 110.60 (-1.05 %) | 110.60 (-1.05 %) | 110.60 (-1.05 %) |
| sky130A_fanout_xor2 | yes | rise | 300 | 105.15 | 104.82 (-0.31 %) | 104.82 (-0.31 %) | 104.82 (-0.31 %) | 104.82 (-0.31 %) | 104.82 (-0.31 %) |
| sky130A_fanout_xor2 | yes | fall | 300 | 215.27 | 212.24 (-1.41 %) | 212.24 (-1.41 %) | 212.24 (-1.41 %) | 212.24 (-1.41 %) | 212.24 (-1.41 %) |
| sky130A_fanout_xor2 | yes | rise | 1500 | 133.56 | 131.92 (-1.23 %) | 131.92 (-1.23 %) | 131.92 (-1.23 %) | 131.92 (-1.23 %) | 131.92 (-1.23 %) |
| sky130A_fanout_xor2 | yes | fall | 1500 | 507.25 | 484.71 (-4.44 %) | 484.71 (-4.44 %) | 484.71 (-4.44 %) | 484.71 (-4.44 %) | 484.71 (-4.44 %) |
| sky130A_merge | no | rise | 20 | 3502.26 | 3351.65 (-4.30 %) | 3343.19 (-4.54 %) | 3381.02 (-3.46 %) | 3458.11 (-1.26 %) | 3523.07 (+0.59 %) |
| sky130A_merge | no | fall | 20 | 3242.71 | 3172.49 (-2.17 %) | 3147.78 (-2.93 %) | 3285.49 (+1.32 %) | 3139.74 (-3.18 %) | 3222.00 (-0.64 %) |
| sky130A_merge | no | rise | 500 | 3686.14 | 3553.08 (-3.61 %) | 3544.69 (-3.84 %) | 3580.68 (-2.86 %) | 3628.87 (-1.55 %) | 3704.90 (+0.51 %) |
| sky130A_merge | no | fall | 500 | 3465.58 | 3396.23 (-2.00 %) | 3371.53 (-2.71 %) | 3509.98 (+1.28 %) | 3354.28 (-3.21 %) | 3443.77 (-0.63 %) |
| sky130A_mixed | yes | rise | 20 | 3958.58 | 3865.35 (-2.36 %) | 3864.38 (-2.38 %) | 3888.92 (-1.76 %) | 3976.20 (+0.45 %) | 4040.52 (+2.07 %) |
| sky130A_mixed | yes | fall | 20 | 3652.15 | 3562.05 (-2.47 %) | 3556.46 (-2.62 %) | 3661.55 (+0.26 %) | 3621.48 (-0.84 %) | 3686.03 (+0.93 %) |
| sky130A_mixed | yes | rise | 500 | 4080.05 | 3982.08 (-2.40 %) | 3981.10 (-2.43 %) | 4005.65 (-1.82 %) | 4089.96 (+0.24 %) | 4156.88 (+1.88 %) |
| sky130A_mixed | yes | fall | 500 | 3859.15 | 3764.69 (-2.45 %) | 3759.10 (-2.59 %) | 3863.91 (+0.12 %) | 3820.39 (-1.00 %) | 3887.79 (+0.74 %) |

### The stage where the error grows most

Each entry is the stage whose gate and wire add most to the error at the path's end, with the error that it adds in ps.

| path | input | slew ps | OpenSTA elmore | OpenSTA two pole | OpenSTA arnoldi | MVTM | current source |
|---|---|---|---|---|---|---|---|
| sky130A_ci | rise | 20 | u5 inv_2 -46.91 | u5 inv_2 -73.00 | u2 nand2_1 -38.57 | u2 nand2_1 -45.51 | u5 inv_2 -30.77 |
| sky130A_ci | fall | 20 | u5 inv_2 -47.92 | u5 inv_2 -57.81 | u6 nand2_1 -44.77 | u6 nand2_1 -57.44 | u4 buf_8 +64.17 |
| sky130A_ci | rise | 500 | u5 inv_2 -46.91 | u5 inv_2 -73.00 | u5 inv_2 -31.03 | u2 nand2_1 -44.94 | u5 inv_2 -30.78 |
| sky130A_ci | fall | 500 | u5 inv_2 -47.91 | u5 inv_2 -57.80 | u6 nand2_1 -44.77 | u6 nand2_1 -57.44 | u4 buf_8 +64.09 |
| sky130A_fanout_chain | rise | 20 | u2 nand2_1 -2.50 | u2 nand2_1 -2.50 | u2 nand2_1 -2.50 | u2 nand2_1 -2.52 | u2 nand2_1 -2.52 |
| sky130A_fanout_chain | fall | 20 | u2 nand2_1 -2.01 | u2 nand2_1 -2.01 | u2 nand2_1 -2.01 | u2 nand2_1 -0.73 | u2 nand2_1 -0.73 |
| sky130A_fanout_chain | rise | 1500 | u1 inv_2 -1.20 | u1 inv_2 -1.20 | u1 inv_2 -1.20 | u2 nand2_1 -7.82 | u2 nand2_1 -7.82 |
| sky130A_fanout_chain | fall | 1500 | u2 nand2_1 +5.48 | u2 nand2_1 +5.48 | u2 nand2_1 +5.48 | u2 nand2_1 -2.77 | u2 nand2_1 -2.77 |
| sky130A_fanout_inv1 | rise | 5 | u1 inv_2 +0.47 | u1 inv_2 +0.47 | u1 inv_2 +0.47 | u1 inv_2 +0.48 | u1 inv_2 +0.48 |
| sky130A_fanout_inv1 | fall | 5 | u1 inv_2 +2.16 | u1 inv_2 +2.16 | u1 inv_2 +2.16 | u1 inv_2 +2.16 | u1 inv_2 +2.16 |
| sky130A_fanout_inv1 | rise | 20 | u1 inv_2 +0.38 | u1 inv_2 +0.38 | u1 inv_2 +0.38 | u1 inv_2 +0.38 | u1 inv_2 +0.38 |
| sky130A_fanout_inv1 | fall | 20 | u1 inv_2 +2.14 | u1 inv_2 +2.14 | u1 inv_2 +2.14 | u1 inv_2 +2.14 | u1 inv_2 +2.14 |
| sky130A_fanout_inv1 | rise | 300 | u1 inv_2 +0.28 | u1 inv_2 +0.28 | u1 inv_2 +0.28 | u1 inv_2 +0.28 | u1 inv_2 +0.28 |
| sky130A_fanout_inv1 | fall | 300 | u1 inv_2 -0.23 | u1 inv_2 -0.23 | u1 inv_2 -0.23 | u1 inv_2 -0.23 | u1 inv_2 -0.23 |
| sky130A_fanout_inv1 | rise | 1500 | u1 inv_2 -0.76 | u1 inv_2 -0.76 | u1 inv_2 -0.76 | u1 inv_2 -0.76 | u1 inv_2 -0.76 |
| sky130A_fanout_inv1 | fall | 1500 | u1 inv_2 -11.24 | u1 inv_2 -11.24 | u1 inv_2 -11.24 | u1 inv_2 -11.24 | u1 inv_2 -11.24 |
| sky130A_fanout_inv16 | rise | 20 | u1 inv_2 +0.50 | u1 inv_2 +0.50 | u1 inv_2 +0.50 | u1 inv_2 +0.50 | u1 inv_2 +0.50 |
| sky130A_fanout_inv16 | fall | 20 | u1 inv_2 -53.36 | u1 inv_2 -53.36 | u1 inv_2 -53.36 | u1 inv_2 -53.36 | u1 inv_2 -53.36 |
| sky130A_fanout_inv4 | rise | 5 | u1 inv_2 +0.68 | u1 inv_2 +0.68 | u1 inv_2 +0.68 | u1 inv_2 +0.68 | u1 inv_2 +0.68 |
| sky130A_fanout_inv4 | fall | 5 | u1 inv_2 -0.97 | u1 inv_2 -0.97 | u1 inv_2 -0.97 | u1 inv_2 -0.97 | u1 inv_2 -0.97 |
| sky130A_fanout_inv4 | rise | 20 | u1 inv_2 +0.69 | u1 inv_2 +0.69 | u1 inv_2 +0.69 | u1 inv_2 +0.69 | u1 inv_2 +0.69 |
| sky130A_fanout_inv4 | fall | 20 | u1 inv_2 -0.90 | u1 inv_2 -0.90 | u1 inv_2 -0.90 | u1 inv_2 -0.90 | u1 inv_2 -0.90 |
| sky130A_fanout_inv4 | rise | 300 | u1 inv_2 +0.25 | u1 inv_2 +0.25 | u1 inv_2 +0.25 | u1 inv_2 +0.25 | u1 inv_2 +0.25 |
| sky130A_fanout_inv4 | fall | 300 | u1 inv_2 -4.15 | u1 inv_2 -4.15 | u1 inv_2 -4.15 | u1 inv_2 -4.15 | u1 inv_2 -4.15 |
| sky130A_fanout_inv4 | rise | 1500 | u1 inv_2 -1.23 | u1 inv_2 -1.23 | u1 inv_2 -1.23 | u1 inv_2 -1.23 | u1 inv_2 -1.23 |
| sky130A_fanout_inv4 | fall | 1500 | u1 inv_2 -40.53 | u1 inv_2 -40.53 | u1 inv_2 -40.53 | u1 inv_2 -40.53 | u1 inv_2 -40.53 |
| sky130A_fanout_mixed | rise | 5 | u1 inv_2 +0.30 | u1 inv_2 +0.30 | u1 inv_2 +0.30 | u1 inv_2 +0.30 | u1 inv_2 +0.30 |
| sky130A_fanout_mixed | fall | 5 | u1 inv_2 +2.10 | u1 inv_2 +2.10 | u1 inv_2 +2.10 | u1 inv_2 +2.10 | u1 inv_2 +2.10 |
| sky130A_fanout_mixed | rise | 20 | u1 inv_2 +0.31 | u1 inv_2 +0.31 | u1 inv_2 +0.31 | u1 inv_2 +0.31 | u1 inv_2 +0.31 |
| sky130A_fanout_mixed | fall | 20 | u1 inv_2 +2.16 | u1 inv_2 +2.16 | u1 inv_2 +2.16 | u1 inv_2 +2.16 | u1 inv_2 +2.16 |
| sky130A_fanout_mixed | rise | 300 | u1 inv_2 -0.76 | u1 inv_2 -0.76 | u1 inv_2 -0.76 | u1 inv_2 -0.76 | u1 inv_2 -0.76 |
| sky130A_fanout_mixed | fall | 300 | u1 inv_2 +1.04 | u1 inv_2 +1.04 | u1 inv_2 +1.04 | u1 inv_2 +1.04 | u1 inv_2 +1.04 |
| sky130A_fanout_mixed | rise | 1500 | u1 inv_2 -3.13 | u1 inv_2 -3.13 | u1 inv_2 -3.13 | u1 inv_2 -3.13 | u1 inv_2 -3.13 |
| sky130A_fanout_mixed | fall | 1500 | u1 inv_2 -4.40 | u1 inv_2 -4.40 | u1 inv_2 -4.40 | u1 inv_2 -4.40 | u1 inv_2 -4.40 |
| sky130A_fanout_nand2 | rise | 5 | u1 nand2_1 +0.69 | u1 nand2_1 +0.69 | u1 nand2_1 +0.69 | u1 nand2_1 +0.69 | u1 nand2_1 +0.69 |
| sky130A_fanout_nand2 | fall | 5 | u1 nand2_1 -1.11 | u1 nand2_1 -1.11 | u1 nand2_1 -1.11 | u1 nand2_1 -1.11 | u1 nand2_1 -1.11 |
| sky130A_fanout_nand2 | rise | 20 | u1 nand2_1 +0.69 | u1 nand2_1 +0.69 | u1 nand2_1 +0.69 | u1 nand2_1 +0.69 | u1 nand2_1 +0.69 |
| sky130A_fanout_nand2 | fall | 20 | u1 nand2_1 -1.09 | u1 nand2_1 -1.09 | u1 nand2_1 -1.09 | u1 nand2_1 -1.09 | u1 nand2_1 -1.09 |
| sky130A_fanout_nand2 | rise | 300 | u1 nand2_1 -0.31 | u1 nand2_1 -0.31 | u1 nand2_1 -0.31 | u1 nand2_1 -0.31 | u1 nand2_1 -0.31 |
| sky130A_fanout_nand2 | fall | 300 | u1 nand2_1 -5.65 | u1 nand2_1 -5.65 | u1 nand2_1 -5.65 | u1 nand2_1 -5.65 | u1 nand2_1 -5.65 |
| sky130A_fanout_nand2 | rise | 1500 | u1 nand2_1 -2.30 | u1 nand2_1 -2.30 | u1 nand2_1 -2.30 | u1 nand2_1 -2.30 | u1 nand2_1 -2.30 |
| sky130A_fanout_nand2 | fall | 1500 | u1 nand2_1 -43.61 | u1 nand2_1 -43.61 | u1 nand2_1 -43.61 | u1 nand2_1 -43.61 | u1 nand2_1 -43.61 |
| sky130A_fanout_xor2 | rise | 5 | u1 xor2_1 +0.41 | u1 xor2_1 +0.41 | u1 xor2_1 +0.41 | u1 xor2_1 +0.41 | u1 xor2_1 +0.41 |
| sky130A_fanout_xor2 | fall | 5 | u1 xor2_1 -1.22 | u1 xor2_1 -1.22 | u1 xor2_1 -1.22 | u1 xor2_1 -1.21 | u1 xor2_1 -1.21 |
| sky130A_fanout_xor2 | rise | 20 | u1 xor2_1 +0.45 | u1 xor2_1 +0.45 | u1 xor2_1 +0.45 | u1 xor2_1 +0.45 | u1 xor2_1 +0.45 |
| sky130A_fanout_xor2 | fall | 20 | u1 xor2_1 -1.17 | u1 xor2_1 -1.17 | u1 xor2_1 -1.17 | u1 xor2_1 -1.17 | u1 xor2_1 -1.17 |
| sky130A_fanout_xor2 | rise | 300 | u1 xor2_1 -0.33 | u1 xor2_1 -0.33 | u1 xor2_1 -0.33 | u1 xor2_1 -0.33 | u1 xor2_1 -0.33 |
| sky130A_fanout_xor2 | fall | 300 | u1 xor2_1 -3.04 | u1 xor2_1 -3.04 | u1 xor2_1 -3.04 | u1 xor2_1 -3.04 | u1 xor2_1 -3.04 |
| sky130A_fanout_xor2 | rise | 1500 | u1 xor2_1 -1.64 | u1 xor2_1 -1.64 | u1 xor2_1 -1.64 | u1 xor2_1 -1.64 | u1 xor2_1 -1.64 |
| sky130A_fanout_xor2 | fall | 1500 | u1 xor2_1 -22.54 | u1 xor2_1 -22.54 | u1 xor2_1 -22.54 | u1 xor2_1 -22.54 | u1 xor2_1 -22.54 |
| sky130A_merge | rise | 20 | u5 inv_2 -47.92 | u5 inv_2 -57.80 | u6 nand2_1 -44.77 | u6 nand2_1 -57.44 | u4 buf_8 +68.01 |
| sky130A_merge | fall | 20 | u4 buf_8 +54.35 | u5 inv_2 -72.80 | u4 buf_8 +97.62 | u5 inv_2 -34.52 | u5 inv_2 -30.69 |
| sky130A_merge | rise | 500 | u5 inv_2 -47.91 | u5 inv_2 -57.80 | u6 nand2_1 -44.77 | u6 nand2_1 -57.44 | u4 buf_8 +67.93 |
| sky130A_merge | fall | 500 | u4 buf_8 +54.39 | u5 inv_2 -72.81 | u4 buf_8 +97.66 | u5 inv_2 -34.52 | u5 inv_2 -30.70 |
| sky130A_mixed | rise | 20 | u5 xor2_1 -36.32 | u5 xor2_1 -37.61 | u5 xor2_1 -36.60 | u4 mux2_1 -57.43 | u6 buf_8 +67.33 |
| sky130A_mixed | fall | 20 | u3 inv_2 -34.91 | u3 inv_2 -37.42 | u3 inv_2 -26.76 | u4 mux2_1 +41.31 | u4 mux2_1 +45.73 |
| sky130A_mixed | rise | 500 | u5 xor2_1 -36.28 | u5 xor2_1 -37.57 | u5 xor2_1 -36.56 | u4 mux2_1 -57.46 | u6 buf_8 +67.25 |
| sky130A_mixed | fall | 500 | u3 inv_2 -34.91 | u3 inv_2 -37.42 | u3 inv_2 -26.76 | u4 mux2_1 +41.31 | u4 mux2_1 +45.72 |

### SDF read-back

OpenSTA wrote each path's SDF under dmp_ceff_elmore (`write_sdf -digits 6`), and a fresh OpenSTA read the netlist with the SDF and no SPEF.

| path | slew ps | input | arrival ps | read back ps | difference ps |
|---|---|---|---|---|---|
| sky130A_ci | 20 | rise | 2966.9630 | 2966.9620 | -0.0010 |
| sky130A_ci | 20 | fall | 3731.5800 | 3731.5800 | +0.0000 |
| sky130A_ci | 500 | rise | 3168.3890 | 3168.3880 | -0.0010 |
| sky130A_ci | 500 | fall | 3955.3640 | 3955.3630 | -0.0010 |
| sky130A_fanout_chain | 20 | rise | 90.3590 | 90.3590 | +0.0000 |
| sky130A_fanout_chain | 20 | fall | 76.8490 | 76.8490 | +0.0000 |
| sky130A_fanout_chain | 1500 | rise | 82.5650 | 82.5650 | +0.0000 |
| sky130A_fanout_chain | 1500 | fall | 364.1000 | 364.1000 | +0.0000 |
| sky130A_fanout_inv1 | 5 | rise | 12.7330 | 12.7330 | +0.0000 |
| sky130A_fanout_inv1 | 5 | fall | 27.7100 | 27.7100 | +0.0000 |
| sky130A_fanout_inv1 | 20 | rise | 17.9310 | 17.9310 | +0.0000 |
| sky130A_fanout_inv1 | 20 | fall | 33.4300 | 33.4300 | +0.0000 |
| sky130A_fanout_inv1 | 300 | rise | 40.7550 | 40.7550 | +0.0000 |
| sky130A_fanout_inv1 | 300 | fall | 123.8250 | 123.8250 | +0.0000 |
| sky130A_fanout_inv1 | 1500 | rise | -11.6390 | -11.6390 | +0.0000 |
| sky130A_fanout_inv1 | 1500 | fall | 321.7810 | 321.7810 | +0.0000 |
| sky130A_fanout_inv16 | 20 | rise | 98.1260 | 98.1260 | +0.0000 |
| sky130A_fanout_inv16 | 20 | fall | 252.8880 | 252.8880 | +0.0000 |
| sky130A_fanout_inv4 | 5 | rise | 28.9020 | 28.9020 | +0.0000 |
| sky130A_fanout_inv4 | 5 | fall | 72.1460 | 72.1460 | +0.0000 |
| sky130A_fanout_inv4 | 20 | rise | 34.4200 | 34.4200 | +0.0000 |
| sky130A_fanout_inv4 | 20 | fall | 78.3090 | 78.3090 | +0.0000 |
| sky130A_fanout_inv4 | 300 | rise | 94.1630 | 94.1630 | +0.0000 |
| sky130A_fanout_inv4 | 300 | fall | 201.2620 | 201.2620 | +0.0000 |
| sky130A_fanout_inv4 | 1500 | rise | 118.1580 | 118.1580 | +0.0000 |
| sky130A_fanout_inv4 | 1500 | fall | 507.8350 | 507.8350 | +0.0000 |
| sky130A_fanout_mixed | 5 | rise | 17.9720 | 17.9720 | +0.0000 |
| sky130A_fanout_mixed | 5 | fall | 39.5930 | 39.5930 | +0.0000 |
| sky130A_fanout_mixed | 20 | rise | 23.3670 | 23.3670 | +0.0000 |
| sky130A_fanout_mixed | 20 | fall | 45.3980 | 45.3980 | +0.0000 |
| sky130A_fanout_mixed | 300 | rise | 61.8330 | 61.8330 | +0.0000 |
| sky130A_fanout_mixed | 300 | fall | 149.6770 | 149.6770 | +0.0000 |
| sky130A_fanout_mixed | 1500 | rise | 39.2780 | 39.2780 | +0.0000 |
| sky130A_fanout_mixed | 1500 | fall | 382.0830 | 382.0830 | +0.0000 |
| sky130A_fanout_nand2 | 5 | rise | 48.2810 | 48.2810 | +0.0000 |
| sky130A_fanout_nand2 | 5 | fall | 74.8840 | 74.8840 | +0.0000 |
| sky130A_fanout_nand2 | 20 | rise | 53.1570 | 53.1570 | +0.0000 |
| sky130A_fanout_nand2 | 20 | fall | 81.1720 | 81.1720 | +0.0000 |
| sky130A_fanout_nand2 | 300 | rise | 122.4680 | 122.4680 | +0.0000 |
| sky130A_fanout_nand2 | 300 | fall | 202.2740 | 202.2740 | +0.0000 |
| sky130A_fanout_nand2 | 1500 | rise | 171.7120 | 171.7120 | +0.0000 |
| sky130A_fanout_nand2 | 1500 | fall | 508.9160 | 508.9160 | +0.0000 |
| sky130A_fanout_xor2 | 5 | rise | 37.8530 | 37.8530 | +0.0000 |
| sky130A_fanout_xor2 | 5 | fall | 105.3990 | 105.3990 | +0.0000 |
| sky130A_fanout_xor2 | 20 | rise | 42.5780 | 42.5780 | +0.0000 |
| sky130A_fanout_xor2 | 20 | fall | 110.6020 | 110.6020 | +0.0000 |
| sky130A_fanout_xor2 | 300 | rise | 104.8160 | 104.8160 | +0.0000 |
| sky130A_fanout_xor2 | 300 | fall | 212.2380 | 212.2380 | +0.0000 |
| sky130A_fanout_xor2 | 1500 | rise | 131.9230 | 131.9230 | +0.0000 |
| sky130A_fanout_xor2 | 1500 | fall | 484.7050 | 484.7050 | +0.0000 |
| sky130A_merge | 20 | rise | 3351.6520 | 3351.6510 | -0.0010 |
| sky130A_merge | 20 | fall | 3172.4880 | 3172.4880 | +0.0000 |
| sky130A_merge | 500 | rise | 3553.0770 | 3553.0770 | +0.0000 |
| sky130A_merge | 500 | fall | 3396.2340 | 3396.2320 | -0.0020 |
| sky130A_mixed | 20 | rise | 3865.3510 | 3865.3500 | -0.0010 |
| sky130A_mixed | 20 | fall | 3562.0540 | 3562.0540 | +0.0000 |
| sky130A_mixed | 500 | rise | 3982.0780 | 3982.0780 | +0.0000 |
| sky130A_mixed | 500 | fall | 3764.6930 | 3764.6940 | +0.0010 |

### What OpenSTA's merging of slews costs

These paths put a stage in the side state of the smaller transition. OpenSTA hands on the largest slew over the pin pair's timing groups, so its slew at that stage's output is the other state's, against ngspice's slew of the state that runs. The last column is the path's end error less that of its gated twin. Every stage after the changed one switches on the other edge in the twin, so that column holds those stages' own differences as well, and the two slews measure the merging alone.

| path | stage | input | slew ps | OpenSTA slew at the output pin ps | ngspice ps | end error | gated twin | cost |
|---|---|---|---|---|---|---|---|---|
| sky130A_merge | u3 xor2_1 B=0 | rise | 20 | 1205.4 | 1227.6 | -4.30 % | sky130A_ci -4.86 % | +0.56 % |
| sky130A_merge | u3 xor2_1 B=0 | fall | 20 | 439.8 | 254.1 | -2.17 % | sky130A_ci -4.84 % | +2.67 % |
| sky130A_merge | u3 xor2_1 B=0 | rise | 500 | 1205.4 | 1227.6 | -3.61 % | sky130A_ci -4.06 % | +0.45 % |
| sky130A_merge | u3 xor2_1 B=0 | fall | 500 | 439.8 | 254.1 | -2.00 % | sky130A_ci -4.56 % | +2.55 % |

## ihp-sg13g2

Written by `numthreshwave paths --kit sky130A,ihp-sg13g2 --library build/lib --out build/paths-all --jobs 6 --report build/report/paths.md` at f385aaf, with the library file build/lib/ihp-sg13g2/sg13g2_stdcell_typ_1p20V_25C.lib and the T(V, C) tables in build/lib/ihp-sg13g2 from `numthreshwave characterise --kit ihp-sg13g2 --cells inv_2,nand2_1,xor2_1,and2_1,mux2_1,buf_8 --out build/lib/ihp-sg13g2 --jobs 8` at f385aaf. Each path ran once in ngspice on the kit's transistor netlists for each input edge at input slews of 20 ps and 500 ps, or at the slews that its path file gives. OpenSTA timed it with the library file and the path's SPEF, where its nets have wires, in a fresh process per calculator, and MVTM and the table current source timed it stage by stage. Arrivals are in ps from the input's crossing, with the error against ngspice.

Gate: the arrival at the end of each gated path by OpenSTA with dmp_ceff_elmore lies within 10 % of ngspice. Verdict: PASS, 10 gated paths, worst -8.57 % on sg13g2_ci input fall at 20 ps.

### Arrival at the path's end

| path | gated | input | slew ps | ngspice | OpenSTA elmore | OpenSTA two pole | OpenSTA arnoldi | MVTM | current source |
|---|---|---|---|---|---|---|---|---|---|
| sg13g2_ci | yes | rise | 20 | 3486.39 | 3194.77 (-8.36 %) | 3109.27 (-10.82 %) | 3431.26 (-1.58 %) | 3280.05 (-5.92 %) | 3408.69 (-2.23 %) |
| sg13g2_ci | yes | fall | 20 | 3705.69 | 3388.29 (-8.57 %) | 3269.18 (-11.78 %) | 3587.64 (-3.19 %) | 3461.15 (-6.60 %) | 3593.58 (-3.03 %) |
| sg13g2_ci | yes | rise | 500 | 3704.90 | 3415.48 (-7.81 %) | 3329.99 (-10.12 %) | 3652.58 (-1.41 %) | 3450.69 (-6.86 %) | 3626.61 (-2.11 %) |
| sg13g2_ci | yes | fall | 500 | 3913.74 | 3597.71 (-8.07 %) | 3478.62 (-11.12 %) | 3800.34 (-2.90 %) | 3621.09 (-7.48 %) | 3801.52 (-2.87 %) |
| sg13g2_fanout_buf8 | yes | rise | 5 | 24.34 | 24.95 (+2.50 %) | 24.95 (+2.50 %) | 24.95 (+2.50 %) | 24.95 (+2.51 %) | 24.95 (+2.51 %) |
| sg13g2_fanout_buf8 | yes | fall | 5 | 29.88 | 30.74 (+2.87 %) | 30.74 (+2.87 %) | 30.74 (+2.87 %) | 30.74 (+2.87 %) | 30.74 (+2.87 %) |
| sg13g2_fanout_buf8 | yes | rise | 20 | 30.73 | 31.35 (+2.03 %) | 31.35 (+2.03 %) | 31.35 (+2.03 %) | 31.35 (+2.03 %) | 31.35 (+2.03 %) |
| sg13g2_fanout_buf8 | yes | fall | 20 | 35.88 | 36.75 (+2.42 %) | 36.75 (+2.42 %) | 36.75 (+2.42 %) | 36.75 (+2.42 %) | 36.75 (+2.42 %) |
| sg13g2_fanout_buf8 | yes | rise | 300 | 110.13 | 109.41 (-0.65 %) | 109.41 (-0.65 %) | 109.41 (-0.65 %) | 109.41 (-0.65 %) | 109.41 (-0.65 %) |
| sg13g2_fanout_buf8 | yes | fall | 300 | 114.11 | 113.05 (-0.92 %) | 113.05 (-0.92 %) | 113.05 (-0.92 %) | 113.05 (-0.92 %) | 113.05 (-0.92 %) |
| sg13g2_fanout_buf8 | yes | rise | 1500 | 231.44 | 226.06 (-2.32 %) | 226.06 (-2.32 %) | 226.06 (-2.32 %) | 226.06 (-2.32 %) | 226.06 (-2.32 %) |
| sg13g2_fanout_buf8 | yes | fall | 1500 | 218.06 | 211.90 (-2.82 %) | 211.90 (-2.82 %) | 211.90 (-2.82 %) | 211.90 (-2.82 %) | 211.90 (-2.82 %) |
| sg13g2_fanout_chain | yes | rise | 20 | 62.92 | 62.91 (-0.02 %) | 62.91 (-0.02 %) | 62.91 (-0.02 %) | 62.82 (-0.17 %) | 62.82 (-0.17 %) |
| sg13g2_fanout_chain | yes | fall | 20 | 85.26 | 84.23 (-1.21 %) | 84.23 (-1.21 %) | 84.23 (-1.21 %) | 84.54 (-0.84 %) | 84.54 (-0.84 %) |
| sg13g2_fanout_chain | yes | rise | 1500 | 216.39 | 216.67 (+0.13 %) | 216.67 (+0.13 %) | 216.67 (+0.13 %) | 204.46 (-5.51 %) | 204.46 (-5.51 %) |
| sg13g2_fanout_chain | yes | fall | 1500 | 210.71 | 211.73 (+0.48 %) | 211.73 (+0.48 %) | 211.73 (+0.48 %) | 201.08 (-4.57 %) | 201.08 (-4.57 %) |
| sg13g2_fanout_inv1 | yes | rise | 5 | 13.81 | 14.68 (+6.32 %) | 14.68 (+6.32 %) | 14.68 (+6.32 %) | 14.68 (+6.32 %) | 14.68 (+6.32 %) |
| sg13g2_fanout_inv1 | yes | fall | 5 | 15.98 | 17.20 (+7.61 %) | 17.20 (+7.61 %) | 17.20 (+7.61 %) | 17.20 (+7.62 %) | 17.20 (+7.62 %) |
| sg13g2_fanout_inv1 | yes | rise | 20 | 20.04 | 20.90 (+4.34 %) | 20.90 (+4.34 %) | 20.90 (+4.34 %) | 20.90 (+4.34 %) | 20.90 (+4.34 %) |
| sg13g2_fanout_inv1 | yes | fall | 20 | 21.90 | 23.10 (+5.47 %) | 23.10 (+5.47 %) | 23.10 (+5.47 %) | 23.10 (+5.47 %) | 23.10 (+5.47 %) |
| sg13g2_fanout_inv1 | yes | rise | 300 | 73.72 | 73.94 (+0.29 %) | 73.94 (+0.29 %) | 73.94 (+0.29 %) | 73.94 (+0.29 %) | 73.94 (+0.29 %) |
| sg13g2_fanout_inv1 | yes | fall | 300 | 72.66 | 72.89 (+0.32 %) | 72.89 (+0.32 %) | 72.89 (+0.32 %) | 72.89 (+0.32 %) | 72.89 (+0.32 %) |
| sg13g2_fanout_inv1 | yes | rise | 1500 | 148.63 | 144.22 (-2.97 %) | 144.22 (-2.97 %) | 144.22 (-2.97 %) | 144.22 (-2.97 %) | 144.22 (-2.97 %) |
| sg13g2_fanout_inv1 | yes | fall | 1500 | 127.59 | 123.32 (-3.35 %) | 123.32 (-3.35 %) | 123.32 (-3.35 %) | 123.32 (-3.35 %) | 123.32 (-3.35 %) |
| sg13g2_fanout_inv4 | yes | rise | 5 | 29.96 | 31.42 (+4.87 %) | 31.42 (+4.87 %) | 31.42 (+4.87 %) | 31.42 (+4.87 %) | 31.42 (+4.87 %) |
| sg13g2_fanout_inv4 | yes | fall | 5 | 37.41 | 38.94 (+4.10 %) | 38.94 (+4.10 %) | 38.94 (+4.10 %) | 38.94 (+4.10 %) | 38.94 (+4.10 %) |
| sg13g2_fanout_inv4 | yes | rise | 20 | 36.44 | 37.90 (+4.01 %) | 37.90 (+4.01 %) | 37.90 (+4.01 %) | 37.90 (+4.01 %) | 37.90 (+4.01 %) |
| sg13g2_fanout_inv4 | yes | fall | 20 | 43.49 | 45.02 (+3.51 %) | 45.02 (+3.51 %) | 45.02 (+3.51 %) | 45.02 (+3.51 %) | 45.02 (+3.51 %) |
| sg13g2_fanout_inv4 | yes | rise | 300 | 127.39 | 125.18 (-1.74 %) | 125.18 (-1.74 %) | 125.18 (-1.74 %) | 125.18 (-1.74 %) | 125.18 (-1.74 %) |
| sg13g2_fanout_inv4 | yes | fall | 300 | 133.88 | 130.87 (-2.24 %) | 130.87 (-2.24 %) | 130.87 (-2.24 %) | 130.87 (-2.24 %) | 130.87 (-2.24 %) |
| sg13g2_fanout_inv4 | yes | rise | 1500 | 281.64 | 264.57 (-6.06 %) | 264.57 (-6.06 %) | 264.57 (-6.06 %) | 264.57 (-6.06 %) | 264.57 (-6.06 %) |
| sg13g2_fanout_inv4 | yes | fall | 1500 | 270.24 | 253.43 (-6.22 %) | 253.43 (-6.22 %) | 253.43 (-6.22 %) | 253.43 (-6.22 %) | 253.43 (-6.22 %) |
| sg13g2_fanout_mixed | yes | rise | 5 | 21.46 | 22.25 (+3.65 %) | 22.25 (+3.65 %) | 22.25 (+3.65 %) | 22.25 (+3.66 %) | 22.25 (+3.66 %) |
| sg13g2_fanout_mixed | yes | fall | 5 | 25.70 | 27.16 (+5.68 %) | 27.16 (+5.68 %) | 27.16 (+5.68 %) | 27.16 (+5.68 %) | 27.16 (+5.68 %) |
| sg13g2_fanout_mixed | yes | rise | 20 | 27.82 | 28.62 (+2.88 %) | 28.62 (+2.88 %) | 28.62 (+2.88 %) | 28.62 (+2.88 %) | 28.62 (+2.88 %) |
| sg13g2_fanout_mixed | yes | fall | 20 | 31.64 | 33.12 (+4.69 %) | 33.12 (+4.69 %) | 33.12 (+4.69 %) | 33.12 (+4.69 %) | 33.12 (+4.69 %) |
| sg13g2_fanout_mixed | yes | rise | 300 | 102.28 | 101.80 (-0.46 %) | 101.80 (-0.46 %) | 101.80 (-0.46 %) | 101.80 (-0.46 %) | 101.80 (-0.46 %) |
| sg13g2_fanout_mixed | yes | fall | 300 | 103.39 | 104.60 (+1.18 %) | 104.60 (+1.18 %) | 104.60 (+1.18 %) | 104.60 (+1.18 %) | 104.60 (+1.18 %) |
| sg13g2_fanout_mixed | yes | rise | 1500 | 214.90 | 207.91 (-3.25 %) | 207.91 (-3.25 %) | 207.91 (-3.25 %) | 207.91 (-3.25 %) | 207.91 (-3.25 %) |
| sg13g2_fanout_mixed | yes | fall | 1500 | 194.92 | 192.50 (-1.24 %) | 192.50 (-1.24 %) | 192.50 (-1.24 %) | 192.50 (-1.24 %) | 192.50 (-1.24 %) |
| sg13g2_fanout_mux16 | yes | rise | 20 | 354.06 | 325.24 (-8.14 %) | 325.24 (-8.14 %) | 325.24 (-8.14 %) | 325.24 (-8.14 %) | 325.24 (-8.14 %) |
| sg13g2_fanout_mux16 | yes | fall | 20 | 242.65 | 227.69 (-6.17 %) | 227.69 (-6.17 %) | 227.69 (-6.17 %) | 227.68 (-6.17 %) | 227.68 (-6.17 %) |
| sg13g2_fanout_mux16 | yes | rise | 300 | 465.05 | 436.29 (-6.18 %) | 436.29 (-6.18 %) | 436.29 (-6.18 %) | 436.29 (-6.18 %) | 436.29 (-6.18 %) |
| sg13g2_fanout_mux16 | yes | fall | 300 | 364.13 | 349.18 (-4.11 %) | 349.18 (-4.11 %) | 349.18 (-4.11 %) | 349.18 (-4.11 %) | 349.18 (-4.11 %) |
| sg13g2_fanout_nand2 | yes | rise | 5 | 61.56 | 62.58 (+1.66 %) | 62.58 (+1.66 %) | 62.58 (+1.66 %) | 62.58 (+1.66 %) | 62.58 (+1.66 %) |
| sg13g2_fanout_nand2 | yes | fall | 5 | 41.99 | 43.33 (+3.18 %) | 43.33 (+3.18 %) | 43.33 (+3.18 %) | 43.33 (+3.17 %) | 43.33 (+3.17 %) |
| sg13g2_fanout_nand2 | yes | rise | 20 | 66.62 | 67.67 (+1.57 %) | 67.67 (+1.57 %) | 67.67 (+1.57 %) | 67.67 (+1.57 %) | 67.67 (+1.57 %) |
| sg13g2_fanout_nand2 | yes | fall | 20 | 48.19 | 49.51 (+2.74 %) | 49.51 (+2.74 %) | 49.51 (+2.74 %) | 49.51 (+2.74 %) | 49.51 (+2.74 %) |
| sg13g2_fanout_nand2 | yes | rise | 300 | 163.13 | 161.04 (-1.28 %) | 161.04 (-1.28 %) | 161.04 (-1.28 %) | 161.04 (-1.28 %) | 161.04 (-1.28 %) |
| sg13g2_fanout_nand2 | yes | fall | 300 | 141.47 | 139.41 (-1.46 %) | 139.41 (-1.46 %) | 139.41 (-1.46 %) | 139.41 (-1.46 %) | 139.41 (-1.46 %) |
| sg13g2_fanout_nand2 | yes | rise | 1500 | 349.98 | 332.48 (-5.00 %) | 332.48 (-5.00 %) | 332.48 (-5.00 %) | 332.48 (-5.00 %) | 332.48 (-5.00 %) |
| sg13g2_fanout_nand2 | yes | fall | 1500 | 282.54 | 267.90 (-5.18 %) | 267.90 (-5.18 %) | 267.90 (-5.18 %) | 267.90 (-5.18 %) | 267.90 (-5.18 %) |
| sg13g2_fanout_xor2 | yes | rise | 5 | 50.51 | 51.23 (+1.43 %) | 51.23 (+1.43 %) | 51.23 (+1.43 %) | 51.23 (+1.43 %) | 51.23 (+1.43 %) |
| sg13g2_fanout_xor2 | yes | fall | 5 | 68.78 | 69.78 (+1.45 %) | 69.78 (+1.45 %) | 69.78 (+1.45 %) | 69.78 (+1.45 %) | 69.78 (+1.45 %) |
| sg13g2_fanout_xor2 | yes | rise | 20 | 55.42 | 56.19 (+1.38 %) | 56.19 (+1.38 %) | 56.19 (+1.38 %) | 56.19 (+1.38 %) | 56.19 (+1.38 %) |
| sg13g2_fanout_xor2 | yes | fall | 20 | 74.57 | 75.51 (+1.26 %) | 75.51 (+1.26 %) | 75.51 (+1.26 %) | 75.51 (+1.26 %) | 75.51 (+1.26 %) |
| sg13g2_fanout_xor2 | yes | rise | 300 | 145.85 | 145.01 (-0.58 %) | 145.01 (-0.58 %) | 145.01 (-0.58 %) | 145.01 (-0.58 %) | 145.01 (-0.58 %) |
| sg13g2_fanout_xor2 | yes | fall | 300 | 148.65 | 148.24 (-0.28 %) | 148.24 (-0.28 %) | 148.24 (-0.28 %) | 148.24 (-0.28 %) | 148.24 (-0.28 %) |
| sg13g2_fanout_xor2 | yes | rise | 1500 | 305.46 | 297.31 (-2.67 %) | 297.31 (-2.67 %) | 297.31 (-2.67 %) | 297.31 (-2.67 %) | 297.31 (-2.67 %) |
| sg13g2_fanout_xor2 | yes | fall | 1500 | 257.08 | 249.87 (-2.80 %) | 249.87 (-2.80 %) | 249.87 (-2.80 %) | 249.87 (-2.80 %) | 249.87 (-2.80 %) |
| sg13g2_merge | no | rise | 20 | 3269.94 | 3022.87 (-7.56 %) | 2902.07 (-11.25 %) | 3259.42 (-0.32 %) | 3079.51 (-5.82 %) | 3198.58 (-2.18 %) |
| sg13g2_merge | no | fall | 20 | 3666.69 | 3411.40 (-6.96 %) | 3330.16 (-9.18 %) | 3591.09 (-2.06 %) | 3506.23 (-4.38 %) | 3622.11 (-1.22 %) |
| sg13g2_merge | no | rise | 500 | 3488.35 | 3243.57 (-7.02 %) | 3122.78 (-10.48 %) | 3480.55 (-0.22 %) | 3250.14 (-6.83 %) | 3416.38 (-2.06 %) |
| sg13g2_merge | no | fall | 500 | 3874.88 | 3620.83 (-6.56 %) | 3539.59 (-8.65 %) | 3803.66 (-1.84 %) | 3666.17 (-5.39 %) | 3829.99 (-1.16 %) |
| sg13g2_mixed | yes | rise | 20 | 2897.51 | 2774.26 (-4.25 %) | 2775.99 (-4.19 %) | 2811.83 (-2.96 %) | 2882.94 (-0.50 %) | 2962.77 (+2.25 %) |
| sg13g2_mixed | yes | fall | 20 | 2653.78 | 2519.58 (-5.06 %) | 2520.30 (-5.03 %) | 2607.82 (-1.73 %) | 2589.48 (-2.42 %) | 2660.54 (+0.25 %) |
| sg13g2_mixed | yes | rise | 500 | 3019.53 | 2892.64 (-4.20 %) | 2894.37 (-4.15 %) | 2930.29 (-2.96 %) | 2991.46 (-0.93 %) | 3082.14 (+2.07 %) |
| sg13g2_mixed | yes | fall | 500 | 2776.58 | 2639.05 (-4.95 %) | 2639.78 (-4.93 %) | 2726.77 (-1.79 %) | 2696.16 (-2.90 %) | 2781.01 (+0.16 %) |

### The stage where the error grows most

Each entry is the stage whose gate and wire add most to the error at the path's end, with the error that it adds in ps.

| path | input | slew ps | OpenSTA elmore | OpenSTA two pole | OpenSTA arnoldi | MVTM | current source |
|---|---|---|---|---|---|---|---|
| sg13g2_ci | rise | 20 | u6 nand2_1 -114.76 | u6 nand2_1 -175.68 | u1 inv_2 +44.12 | u6 nand2_1 -68.36 | u3 xor2_1 -21.81 |
| sg13g2_ci | fall | 20 | u6 nand2_1 -114.57 | u6 nand2_1 -205.30 | u6 nand2_1 -78.70 | u6 nand2_1 -113.60 | u6 nand2_1 -61.25 |
| sg13g2_ci | rise | 500 | u6 nand2_1 -114.76 | u6 nand2_1 -175.68 | u1 inv_2 +44.94 | u6 nand2_1 -68.36 | u3 xor2_1 -21.86 |
| sg13g2_ci | fall | 500 | u6 nand2_1 -114.56 | u6 nand2_1 -205.29 | u6 nand2_1 -78.70 | u6 nand2_1 -113.60 | u6 nand2_1 -61.25 |
| sg13g2_fanout_buf8 | rise | 5 | u1 inv_2 +0.61 | u1 inv_2 +0.61 | u1 inv_2 +0.61 | u1 inv_2 +0.61 | u1 inv_2 +0.61 |
| sg13g2_fanout_buf8 | fall | 5 | u1 inv_2 +0.86 | u1 inv_2 +0.86 | u1 inv_2 +0.86 | u1 inv_2 +0.86 | u1 inv_2 +0.86 |
| sg13g2_fanout_buf8 | rise | 20 | u1 inv_2 +0.62 | u1 inv_2 +0.62 | u1 inv_2 +0.62 | u1 inv_2 +0.62 | u1 inv_2 +0.62 |
| sg13g2_fanout_buf8 | fall | 20 | u1 inv_2 +0.87 | u1 inv_2 +0.87 | u1 inv_2 +0.87 | u1 inv_2 +0.87 | u1 inv_2 +0.87 |
| sg13g2_fanout_buf8 | rise | 300 | u1 inv_2 -0.72 | u1 inv_2 -0.72 | u1 inv_2 -0.72 | u1 inv_2 -0.72 | u1 inv_2 -0.72 |
| sg13g2_fanout_buf8 | fall | 300 | u1 inv_2 -1.05 | u1 inv_2 -1.05 | u1 inv_2 -1.05 | u1 inv_2 -1.05 | u1 inv_2 -1.05 |
| sg13g2_fanout_buf8 | rise | 1500 | u1 inv_2 -5.37 | u1 inv_2 -5.37 | u1 inv_2 -5.37 | u1 inv_2 -5.37 | u1 inv_2 -5.37 |
| sg13g2_fanout_buf8 | fall | 1500 | u1 inv_2 -6.16 | u1 inv_2 -6.16 | u1 inv_2 -6.16 | u1 inv_2 -6.16 | u1 inv_2 -6.16 |
| sg13g2_fanout_chain | rise | 20 | u2 nand2_1 -0.22 | u2 nand2_1 -0.22 | u2 nand2_1 -0.22 | u2 nand2_1 -0.31 | u2 nand2_1 -0.31 |
| sg13g2_fanout_chain | fall | 20 | u2 nand2_1 -1.28 | u2 nand2_1 -1.28 | u2 nand2_1 -1.28 | u2 nand2_1 -0.96 | u2 nand2_1 -0.96 |
| sg13g2_fanout_chain | rise | 1500 | u2 nand2_1 +1.55 | u2 nand2_1 +1.55 | u2 nand2_1 +1.55 | u2 nand2_1 -10.66 | u2 nand2_1 -10.66 |
| sg13g2_fanout_chain | fall | 1500 | u2 nand2_1 +2.13 | u2 nand2_1 +2.13 | u2 nand2_1 +2.13 | u2 nand2_1 -8.52 | u2 nand2_1 -8.52 |
| sg13g2_fanout_inv1 | rise | 5 | u1 inv_2 +0.87 | u1 inv_2 +0.87 | u1 inv_2 +0.87 | u1 inv_2 +0.87 | u1 inv_2 +0.87 |
| sg13g2_fanout_inv1 | fall | 5 | u1 inv_2 +1.22 | u1 inv_2 +1.22 | u1 inv_2 +1.22 | u1 inv_2 +1.22 | u1 inv_2 +1.22 |
| sg13g2_fanout_inv1 | rise | 20 | u1 inv_2 +0.87 | u1 inv_2 +0.87 | u1 inv_2 +0.87 | u1 inv_2 +0.87 | u1 inv_2 +0.87 |
| sg13g2_fanout_inv1 | fall | 20 | u1 inv_2 +1.20 | u1 inv_2 +1.20 | u1 inv_2 +1.20 | u1 inv_2 +1.20 | u1 inv_2 +1.20 |
| sg13g2_fanout_inv1 | rise | 300 | u1 inv_2 +0.21 | u1 inv_2 +0.21 | u1 inv_2 +0.21 | u1 inv_2 +0.21 | u1 inv_2 +0.21 |
| sg13g2_fanout_inv1 | fall | 300 | u1 inv_2 +0.23 | u1 inv_2 +0.23 | u1 inv_2 +0.23 | u1 inv_2 +0.23 | u1 inv_2 +0.23 |
| sg13g2_fanout_inv1 | rise | 1500 | u1 inv_2 -4.41 | u1 inv_2 -4.41 | u1 inv_2 -4.41 | u1 inv_2 -4.41 | u1 inv_2 -4.41 |
| sg13g2_fanout_inv1 | fall | 1500 | u1 inv_2 -4.27 | u1 inv_2 -4.27 | u1 inv_2 -4.27 | u1 inv_2 -4.27 | u1 inv_2 -4.27 |
| sg13g2_fanout_inv4 | rise | 5 | u1 inv_2 +1.46 | u1 inv_2 +1.46 | u1 inv_2 +1.46 | u1 inv_2 +1.46 | u1 inv_2 +1.46 |
| sg13g2_fanout_inv4 | fall | 5 | u1 inv_2 +1.53 | u1 inv_2 +1.53 | u1 inv_2 +1.53 | u1 inv_2 +1.53 | u1 inv_2 +1.53 |
| sg13g2_fanout_inv4 | rise | 20 | u1 inv_2 +1.46 | u1 inv_2 +1.46 | u1 inv_2 +1.46 | u1 inv_2 +1.46 | u1 inv_2 +1.46 |
| sg13g2_fanout_inv4 | fall | 20 | u1 inv_2 +1.53 | u1 inv_2 +1.53 | u1 inv_2 +1.53 | u1 inv_2 +1.53 | u1 inv_2 +1.53 |
| sg13g2_fanout_inv4 | rise | 300 | u1 inv_2 -2.21 | u1 inv_2 -2.21 | u1 inv_2 -2.21 | u1 inv_2 -2.21 | u1 inv_2 -2.21 |
| sg13g2_fanout_inv4 | fall | 300 | u1 inv_2 -3.00 | u1 inv_2 -3.00 | u1 inv_2 -3.00 | u1 inv_2 -3.00 | u1 inv_2 -3.00 |
| sg13g2_fanout_inv4 | rise | 1500 | u1 inv_2 -17.07 | u1 inv_2 -17.07 | u1 inv_2 -17.07 | u1 inv_2 -17.07 | u1 inv_2 -17.07 |
| sg13g2_fanout_inv4 | fall | 1500 | u1 inv_2 -16.82 | u1 inv_2 -16.82 | u1 inv_2 -16.82 | u1 inv_2 -16.82 | u1 inv_2 -16.82 |
| sg13g2_fanout_mixed | rise | 5 | u1 inv_2 +0.78 | u1 inv_2 +0.78 | u1 inv_2 +0.78 | u1 inv_2 +0.78 | u1 inv_2 +0.78 |
| sg13g2_fanout_mixed | fall | 5 | u1 inv_2 +1.46 | u1 inv_2 +1.46 | u1 inv_2 +1.46 | u1 inv_2 +1.46 | u1 inv_2 +1.46 |
| sg13g2_fanout_mixed | rise | 20 | u1 inv_2 +0.80 | u1 inv_2 +0.80 | u1 inv_2 +0.80 | u1 inv_2 +0.80 | u1 inv_2 +0.80 |
| sg13g2_fanout_mixed | fall | 20 | u1 inv_2 +1.48 | u1 inv_2 +1.48 | u1 inv_2 +1.48 | u1 inv_2 +1.48 | u1 inv_2 +1.48 |
| sg13g2_fanout_mixed | rise | 300 | u1 inv_2 -0.47 | u1 inv_2 -0.47 | u1 inv_2 -0.47 | u1 inv_2 -0.47 | u1 inv_2 -0.47 |
| sg13g2_fanout_mixed | fall | 300 | u1 inv_2 +1.22 | u1 inv_2 +1.22 | u1 inv_2 +1.22 | u1 inv_2 +1.22 | u1 inv_2 +1.22 |
| sg13g2_fanout_mixed | rise | 1500 | u1 inv_2 -6.98 | u1 inv_2 -6.98 | u1 inv_2 -6.98 | u1 inv_2 -6.98 | u1 inv_2 -6.98 |
| sg13g2_fanout_mixed | fall | 1500 | u1 inv_2 -2.41 | u1 inv_2 -2.41 | u1 inv_2 -2.41 | u1 inv_2 -2.41 | u1 inv_2 -2.41 |
| sg13g2_fanout_mux16 | rise | 20 | u1 nand2_1 -28.82 | u1 nand2_1 -28.82 | u1 nand2_1 -28.82 | u1 nand2_1 -28.82 | u1 nand2_1 -28.82 |
| sg13g2_fanout_mux16 | fall | 20 | u1 nand2_1 -14.96 | u1 nand2_1 -14.96 | u1 nand2_1 -14.96 | u1 nand2_1 -14.96 | u1 nand2_1 -14.96 |
| sg13g2_fanout_mux16 | rise | 300 | u1 nand2_1 -28.76 | u1 nand2_1 -28.76 | u1 nand2_1 -28.76 | u1 nand2_1 -28.76 | u1 nand2_1 -28.76 |
| sg13g2_fanout_mux16 | fall | 300 | u1 nand2_1 -14.96 | u1 nand2_1 -14.96 | u1 nand2_1 -14.96 | u1 nand2_1 -14.96 | u1 nand2_1 -14.96 |
| sg13g2_fanout_nand2 | rise | 5 | u1 nand2_1 +1.02 | u1 nand2_1 +1.02 | u1 nand2_1 +1.02 | u1 nand2_1 +1.02 | u1 nand2_1 +1.02 |
| sg13g2_fanout_nand2 | fall | 5 | u1 nand2_1 +1.33 | u1 nand2_1 +1.33 | u1 nand2_1 +1.33 | u1 nand2_1 +1.33 | u1 nand2_1 +1.33 |
| sg13g2_fanout_nand2 | rise | 20 | u1 nand2_1 +1.04 | u1 nand2_1 +1.04 | u1 nand2_1 +1.04 | u1 nand2_1 +1.04 | u1 nand2_1 +1.04 |
| sg13g2_fanout_nand2 | fall | 20 | u1 nand2_1 +1.32 | u1 nand2_1 +1.32 | u1 nand2_1 +1.32 | u1 nand2_1 +1.32 | u1 nand2_1 +1.32 |
| sg13g2_fanout_nand2 | rise | 300 | u1 nand2_1 -2.09 | u1 nand2_1 -2.09 | u1 nand2_1 -2.09 | u1 nand2_1 -2.09 | u1 nand2_1 -2.09 |
| sg13g2_fanout_nand2 | fall | 300 | u1 nand2_1 -2.07 | u1 nand2_1 -2.07 | u1 nand2_1 -2.07 | u1 nand2_1 -2.07 | u1 nand2_1 -2.07 |
| sg13g2_fanout_nand2 | rise | 1500 | u1 nand2_1 -17.50 | u1 nand2_1 -17.50 | u1 nand2_1 -17.50 | u1 nand2_1 -17.50 | u1 nand2_1 -17.50 |
| sg13g2_fanout_nand2 | fall | 1500 | u1 nand2_1 -14.64 | u1 nand2_1 -14.64 | u1 nand2_1 -14.64 | u1 nand2_1 -14.64 | u1 nand2_1 -14.64 |
| sg13g2_fanout_xor2 | rise | 5 | u1 xor2_1 +0.72 | u1 xor2_1 +0.72 | u1 xor2_1 +0.72 | u1 xor2_1 +0.72 | u1 xor2_1 +0.72 |
| sg13g2_fanout_xor2 | fall | 5 | u1 xor2_1 +1.00 | u1 xor2_1 +1.00 | u1 xor2_1 +1.00 | u1 xor2_1 +1.00 | u1 xor2_1 +1.00 |
| sg13g2_fanout_xor2 | rise | 20 | u1 xor2_1 +0.77 | u1 xor2_1 +0.77 | u1 xor2_1 +0.77 | u1 xor2_1 +0.77 | u1 xor2_1 +0.77 |
| sg13g2_fanout_xor2 | fall | 20 | u1 xor2_1 +0.94 | u1 xor2_1 +0.94 | u1 xor2_1 +0.94 | u1 xor2_1 +0.94 | u1 xor2_1 +0.94 |
| sg13g2_fanout_xor2 | rise | 300 | u1 xor2_1 -0.84 | u1 xor2_1 -0.84 | u1 xor2_1 -0.84 | u1 xor2_1 -0.84 | u1 xor2_1 -0.84 |
| sg13g2_fanout_xor2 | fall | 300 | u1 xor2_1 -0.42 | u1 xor2_1 -0.42 | u1 xor2_1 -0.42 | u1 xor2_1 -0.42 | u1 xor2_1 -0.42 |
| sg13g2_fanout_xor2 | rise | 1500 | u1 xor2_1 -8.16 | u1 xor2_1 -8.16 | u1 xor2_1 -8.16 | u1 xor2_1 -8.16 | u1 xor2_1 -8.16 |
| sg13g2_fanout_xor2 | fall | 1500 | u1 xor2_1 -7.20 | u1 xor2_1 -7.20 | u1 xor2_1 -7.20 | u1 xor2_1 -7.20 | u1 xor2_1 -7.20 |
| sg13g2_merge | rise | 20 | u6 nand2_1 -114.57 | u6 nand2_1 -205.30 | u6 nand2_1 -78.70 | u6 nand2_1 -113.60 | u6 nand2_1 -61.25 |
| sg13g2_merge | fall | 20 | u6 nand2_1 -114.76 | u6 nand2_1 -175.68 | u2 nand2_1 -63.54 | u6 nand2_1 -68.36 | u6 nand2_1 -16.98 |
| sg13g2_merge | rise | 500 | u6 nand2_1 -114.56 | u6 nand2_1 -205.30 | u6 nand2_1 -78.70 | u6 nand2_1 -113.60 | u6 nand2_1 -61.25 |
| sg13g2_merge | fall | 500 | u6 nand2_1 -114.76 | u6 nand2_1 -175.68 | u2 nand2_1 -61.55 | u6 nand2_1 -68.36 | u6 nand2_1 -16.98 |
| sg13g2_mixed | rise | 20 | u3 inv_2 -45.32 | u3 inv_2 -47.04 | u3 inv_2 -28.41 | u2 mux2_1 +50.37 | u2 mux2_1 +68.44 |
| sg13g2_mixed | fall | 20 | u5 xor2_1 -59.06 | u5 xor2_1 -62.26 | u5 xor2_1 -45.35 | u5 xor2_1 -37.65 | u2 mux2_1 +36.71 |
| sg13g2_mixed | rise | 500 | u3 inv_2 -45.32 | u3 inv_2 -47.03 | u3 inv_2 -28.41 | u2 mux2_1 +50.18 | u2 mux2_1 +68.08 |
| sg13g2_mixed | fall | 500 | u5 xor2_1 -59.05 | u5 xor2_1 -62.25 | u5 xor2_1 -45.34 | u5 xor2_1 -37.64 | u2 mux2_1 +36.36 |

### SDF read-back

OpenSTA wrote each path's SDF under dmp_ceff_elmore (`write_sdf -digits 6`), and a fresh OpenSTA read the netlist with the SDF and no SPEF.

| path | slew ps | input | arrival ps | read back ps | difference ps |
|---|---|---|---|---|---|
| sg13g2_ci | 20 | rise | 3194.7660 | 3194.7670 | +0.0010 |
| sg13g2_ci | 20 | fall | 3388.2870 | 3388.2880 | +0.0010 |
| sg13g2_ci | 500 | rise | 3415.4800 | 3415.4800 | +0.0000 |
| sg13g2_ci | 500 | fall | 3597.7140 | 3597.7150 | +0.0010 |
| sg13g2_fanout_buf8 | 5 | rise | 24.9450 | 24.9450 | +0.0000 |
| sg13g2_fanout_buf8 | 5 | fall | 30.7420 | 30.7420 | +0.0000 |
| sg13g2_fanout_buf8 | 20 | rise | 31.3540 | 31.3540 | +0.0000 |
| sg13g2_fanout_buf8 | 20 | fall | 36.7450 | 36.7450 | +0.0000 |
| sg13g2_fanout_buf8 | 300 | rise | 109.4130 | 109.4130 | +0.0000 |
| sg13g2_fanout_buf8 | 300 | fall | 113.0540 | 113.0540 | +0.0000 |
| sg13g2_fanout_buf8 | 1500 | rise | 226.0650 | 226.0650 | +0.0000 |
| sg13g2_fanout_buf8 | 1500 | fall | 211.9010 | 211.9010 | +0.0000 |
| sg13g2_fanout_chain | 20 | rise | 62.9050 | 62.9040 | -0.0010 |
| sg13g2_fanout_chain | 20 | fall | 84.2300 | 84.2310 | +0.0010 |
| sg13g2_fanout_chain | 1500 | rise | 216.6710 | 216.6710 | +0.0000 |
| sg13g2_fanout_chain | 1500 | fall | 211.7250 | 211.7250 | +0.0000 |
| sg13g2_fanout_inv1 | 5 | rise | 14.6800 | 14.6800 | +0.0000 |
| sg13g2_fanout_inv1 | 5 | fall | 17.1990 | 17.1990 | +0.0000 |
| sg13g2_fanout_inv1 | 20 | rise | 20.9040 | 20.9040 | +0.0000 |
| sg13g2_fanout_inv1 | 20 | fall | 23.0990 | 23.0990 | +0.0000 |
| sg13g2_fanout_inv1 | 300 | rise | 73.9390 | 73.9390 | +0.0000 |
| sg13g2_fanout_inv1 | 300 | fall | 72.8890 | 72.8890 | +0.0000 |
| sg13g2_fanout_inv1 | 1500 | rise | 144.2240 | 144.2240 | +0.0000 |
| sg13g2_fanout_inv1 | 1500 | fall | 123.3180 | 123.3180 | +0.0000 |
| sg13g2_fanout_inv4 | 5 | rise | 31.4210 | 31.4210 | +0.0000 |
| sg13g2_fanout_inv4 | 5 | fall | 38.9390 | 38.9390 | +0.0000 |
| sg13g2_fanout_inv4 | 20 | rise | 37.8990 | 37.8990 | +0.0000 |
| sg13g2_fanout_inv4 | 20 | fall | 45.0170 | 45.0170 | +0.0000 |
| sg13g2_fanout_inv4 | 300 | rise | 125.1770 | 125.1770 | +0.0000 |
| sg13g2_fanout_inv4 | 300 | fall | 130.8740 | 130.8740 | +0.0000 |
| sg13g2_fanout_inv4 | 1500 | rise | 264.5710 | 264.5710 | +0.0000 |
| sg13g2_fanout_inv4 | 1500 | fall | 253.4260 | 253.4260 | +0.0000 |
| sg13g2_fanout_mixed | 5 | rise | 22.2480 | 22.2480 | +0.0000 |
| sg13g2_fanout_mixed | 5 | fall | 27.1570 | 27.1570 | +0.0000 |
| sg13g2_fanout_mixed | 20 | rise | 28.6190 | 28.6190 | +0.0000 |
| sg13g2_fanout_mixed | 20 | fall | 33.1250 | 33.1250 | +0.0000 |
| sg13g2_fanout_mixed | 300 | rise | 101.8020 | 101.8020 | +0.0000 |
| sg13g2_fanout_mixed | 300 | fall | 104.6030 | 104.6030 | +0.0000 |
| sg13g2_fanout_mixed | 1500 | rise | 207.9140 | 207.9140 | +0.0000 |
| sg13g2_fanout_mixed | 1500 | fall | 192.5010 | 192.5010 | +0.0000 |
| sg13g2_fanout_mux16 | 20 | rise | 325.2380 | 325.2380 | +0.0000 |
| sg13g2_fanout_mux16 | 20 | fall | 227.6850 | 227.6850 | +0.0000 |
| sg13g2_fanout_mux16 | 300 | rise | 436.2910 | 436.2910 | +0.0000 |
| sg13g2_fanout_mux16 | 300 | fall | 349.1780 | 349.1780 | +0.0000 |
| sg13g2_fanout_nand2 | 5 | rise | 62.5800 | 62.5800 | +0.0000 |
| sg13g2_fanout_nand2 | 5 | fall | 43.3270 | 43.3270 | +0.0000 |
| sg13g2_fanout_nand2 | 20 | rise | 67.6680 | 67.6680 | +0.0000 |
| sg13g2_fanout_nand2 | 20 | fall | 49.5070 | 49.5070 | +0.0000 |
| sg13g2_fanout_nand2 | 300 | rise | 161.0370 | 161.0370 | +0.0000 |
| sg13g2_fanout_nand2 | 300 | fall | 139.4050 | 139.4050 | +0.0000 |
| sg13g2_fanout_nand2 | 1500 | rise | 332.4820 | 332.4820 | +0.0000 |
| sg13g2_fanout_nand2 | 1500 | fall | 267.8960 | 267.8960 | +0.0000 |
| sg13g2_fanout_xor2 | 5 | rise | 51.2330 | 51.2330 | +0.0000 |
| sg13g2_fanout_xor2 | 5 | fall | 69.7820 | 69.7820 | +0.0000 |
| sg13g2_fanout_xor2 | 20 | rise | 56.1900 | 56.1900 | +0.0000 |
| sg13g2_fanout_xor2 | 20 | fall | 75.5100 | 75.5100 | +0.0000 |
| sg13g2_fanout_xor2 | 300 | rise | 145.0070 | 145.0070 | +0.0000 |
| sg13g2_fanout_xor2 | 300 | fall | 148.2380 | 148.2380 | +0.0000 |
| sg13g2_fanout_xor2 | 1500 | rise | 297.3060 | 297.3060 | +0.0000 |
| sg13g2_fanout_xor2 | 1500 | fall | 249.8720 | 249.8720 | +0.0000 |
| sg13g2_merge | 20 | rise | 3022.8670 | 3022.8680 | +0.0010 |
| sg13g2_merge | 20 | fall | 3411.3960 | 3411.3970 | +0.0010 |
| sg13g2_merge | 500 | rise | 3243.5670 | 3243.5670 | +0.0000 |
| sg13g2_merge | 500 | fall | 3620.8260 | 3620.8260 | +0.0000 |
| sg13g2_mixed | 20 | rise | 2774.2640 | 2774.2640 | +0.0000 |
| sg13g2_mixed | 20 | fall | 2519.5760 | 2519.5750 | -0.0010 |
| sg13g2_mixed | 500 | rise | 2892.6450 | 2892.6450 | +0.0000 |
| sg13g2_mixed | 500 | fall | 2639.0500 | 2639.0490 | -0.0010 |

### What OpenSTA's merging of slews costs

These paths put a stage in the side state of the smaller transition. OpenSTA hands on the largest slew over the pin pair's timing groups, so its slew at that stage's output is the other state's, against ngspice's slew of the state that runs. The last column is the path's end error less that of its gated twin. Every stage after the changed one switches on the other edge in the twin, so that column holds those stages' own differences as well, and the two slews measure the merging alone.

| path | stage | input | slew ps | OpenSTA slew at the output pin ps | ngspice ps | end error | gated twin | cost |
|---|---|---|---|---|---|---|---|---|
| sg13g2_merge | u3 xor2_1 B=0 | rise | 20 | 514.4 | 540.1 | -7.56 % | sg13g2_ci -8.36 % | +0.81 % |
| sg13g2_merge | u3 xor2_1 B=0 | fall | 20 | 357.0 | 202.5 | -6.96 % | sg13g2_ci -8.57 % | +1.60 % |
| sg13g2_merge | u3 xor2_1 B=0 | rise | 500 | 514.4 | 540.1 | -7.02 % | sg13g2_ci -7.81 % | +0.79 % |
| sg13g2_merge | u3 xor2_1 B=0 | fall | 500 | 357.0 | 202.5 | -6.56 % | sg13g2_ci -8.07 % | +1.52 % |
