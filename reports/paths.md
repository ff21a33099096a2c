# Whole timed paths

## sky130A

Written by `numthreshwave paths --kit sky130A,ihp-sg13g2 --library build/lib --out build/paths-all --jobs 8 --report build/report/paths.md` at 4f17d7f, with the library file build/lib/sky130A/sky130_fd_sc_hd__tt_025C_1v80.lib and the T(V, C) tables in build/lib/sky130A from `numthreshwave characterise --kit sky130A --cells inv_2,nand2_1,xor2_1,and2_4,mux2_1,buf_8 --out build/lib/sky130A --jobs 8` at f5bd3f6. Each path ran once in ngspice on the kit's transistor netlists for each input edge at input slews of 20 ps and 500 ps, or at the slews that its path file gives. OpenSTA timed it with the library file and the path's SPEF, where its nets have wires, in a fresh process per calculator, and MVTM and the table current source timed it stage by stage. Arrivals are in ps from the input's crossing, with the error against ngspice.

Gate: the arrival at the end of each gated path by OpenSTA with dmp_ceff_elmore lies within 10 % of ngspice. Verdict: PASS, 8 gated paths, worst -9.82 % on sky130A_fanout_xor2_inv4 input rise at 5 ps.

### Arrival at the path's end

| path | gated | input | slew ps | ngspice | OpenSTA elmore | OpenSTA two pole | OpenSTA arnoldi | MVTM | current source |
|---|---|---|---|---|---|---|---|---|---|
| sky130A_ci | yes | rise | 20 | 3118.64 | 2968.86 (-4.80 %) | 2943.93 (-5.60 %) | 3072.28 (-1.49 %) | 3004.63 (-3.66 %) | 3092.40 (-0.84 %) |
| sky130A_ci | yes | fall | 20 | 3921.26 | 3740.66 (-4.61 %) | 3731.45 (-4.84 %) | 3791.35 (-3.31 %) | 3824.74 (-2.46 %) | 3907.17 (-0.36 %) |
| sky130A_ci | yes | rise | 500 | 3302.46 | 3170.29 (-4.00 %) | 3145.43 (-4.76 %) | 3271.93 (-0.92 %) | 3175.42 (-3.85 %) | 3274.30 (-0.85 %) |
| sky130A_ci | yes | fall | 500 | 4144.15 | 3964.44 (-4.34 %) | 3955.22 (-4.56 %) | 4015.93 (-3.09 %) | 4039.28 (-2.53 %) | 4128.99 (-0.37 %) |
| sky130A_fanout_chain | yes | rise | 20 | 92.98 | 95.43 (+2.64 %) | 95.43 (+2.64 %) | 95.43 (+2.64 %) | 95.41 (+2.62 %) | 95.41 (+2.62 %) |
| sky130A_fanout_chain | yes | fall | 20 | 78.71 | 78.17 (-0.68 %) | 78.17 (-0.68 %) | 78.17 (-0.68 %) | 79.57 (+1.09 %) | 79.57 (+1.09 %) |
| sky130A_fanout_chain | yes | rise | 1500 | 84.00 | 87.53 (+4.20 %) | 87.53 (+4.20 %) | 87.53 (+4.20 %) | 79.95 (-4.82 %) | 79.95 (-4.82 %) |
| sky130A_fanout_chain | yes | fall | 1500 | 361.17 | 371.89 (+2.97 %) | 371.89 (+2.97 %) | 371.89 (+2.97 %) | 363.29 (+0.59 %) | 363.29 (+0.59 %) |
| sky130A_fanout_inv1 | no | rise | 5 | 12.26 | 12.73 (+3.89 %) | 12.73 (+3.89 %) | 12.73 (+3.89 %) | 12.74 (+3.89 %) | 12.74 (+3.89 %) |
| sky130A_fanout_inv1 | no | fall | 5 | 25.55 | 29.06 (+13.73 %) | 29.06 (+13.73 %) | 29.06 (+13.73 %) | 29.06 (+13.73 %) | 29.06 (+13.73 %) |
| sky130A_fanout_inv1 | no | rise | 20 | 17.55 | 17.93 (+2.19 %) | 17.93 (+2.19 %) | 17.93 (+2.19 %) | 17.93 (+2.19 %) | 17.93 (+2.19 %) |
| sky130A_fanout_inv1 | no | fall | 20 | 31.29 | 34.77 (+11.15 %) | 34.77 (+11.15 %) | 34.77 (+11.15 %) | 34.77 (+11.15 %) | 34.77 (+11.15 %) |
| sky130A_fanout_inv1 | no | rise | 300 | 40.47 | 40.76 (+0.72 %) | 40.76 (+0.72 %) | 40.76 (+0.72 %) | 40.76 (+0.72 %) | 40.76 (+0.72 %) |
| sky130A_fanout_inv1 | no | fall | 300 | 124.06 | 127.08 (+2.44 %) | 127.08 (+2.44 %) | 127.08 (+2.44 %) | 127.08 (+2.43 %) | 127.08 (+2.43 %) |
| sky130A_fanout_inv1 | no | rise | 1500 | -10.88 | -11.62 (+6.81 %) | -11.62 (+6.81 %) | -11.62 (+6.81 %) | -11.62 (+6.81 %) | -11.62 (+6.81 %) |
| sky130A_fanout_inv1 | no | fall | 1500 | 333.00 | 329.20 (-1.14 %) | 329.20 (-1.14 %) | 329.20 (-1.14 %) | 329.20 (-1.14 %) | 329.20 (-1.14 %) |
| sky130A_fanout_inv16 | no | rise | 20 | 97.63 | 98.16 (+0.54 %) | 98.16 (+0.54 %) | 98.16 (+0.54 %) | 98.16 (+0.54 %) | 98.16 (+0.54 %) |
| sky130A_fanout_inv16 | no | fall | 20 | 306.25 | 273.11 (-10.82 %) | 273.11 (-10.82 %) | 273.11 (-10.82 %) | 273.11 (-10.82 %) | 273.11 (-10.82 %) |
| sky130A_fanout_inv4 | yes | rise | 5 | 28.22 | 28.91 (+2.44 %) | 28.91 (+2.44 %) | 28.91 (+2.44 %) | 28.91 (+2.43 %) | 28.91 (+2.43 %) |
| sky130A_fanout_inv4 | yes | fall | 5 | 73.12 | 77.23 (+5.62 %) | 77.23 (+5.62 %) | 77.23 (+5.62 %) | 77.23 (+5.62 %) | 77.23 (+5.62 %) |
| sky130A_fanout_inv4 | yes | rise | 20 | 33.73 | 34.43 (+2.07 %) | 34.43 (+2.07 %) | 34.43 (+2.07 %) | 34.43 (+2.07 %) | 34.43 (+2.07 %) |
| sky130A_fanout_inv4 | yes | fall | 20 | 79.21 | 83.43 (+5.33 %) | 83.43 (+5.33 %) | 83.43 (+5.33 %) | 83.43 (+5.33 %) | 83.43 (+5.33 %) |
| sky130A_fanout_inv4 | yes | rise | 300 | 93.91 | 94.18 (+0.29 %) | 94.18 (+0.29 %) | 94.18 (+0.29 %) | 94.18 (+0.29 %) | 94.18 (+0.29 %) |
| sky130A_fanout_inv4 | yes | fall | 300 | 205.41 | 208.03 (+1.27 %) | 208.03 (+1.27 %) | 208.03 (+1.27 %) | 208.03 (+1.27 %) | 208.03 (+1.27 %) |
| sky130A_fanout_inv4 | yes | rise | 1500 | 119.38 | 118.20 (-0.99 %) | 118.20 (-0.99 %) | 118.20 (-0.99 %) | 118.20 (-0.99 %) | 118.20 (-0.99 %) |
| sky130A_fanout_inv4 | yes | fall | 1500 | 548.32 | 524.48 (-4.35 %) | 524.48 (-4.35 %) | 524.48 (-4.35 %) | 524.48 (-4.35 %) | 524.48 (-4.35 %) |
| sky130A_fanout_inv_xor8 | yes | rise | 5 | 42.57 | 46.00 (+8.05 %) | 46.00 (+8.05 %) | 46.00 (+8.05 %) | 46.00 (+8.05 %) | 46.00 (+8.05 %) |
| sky130A_fanout_inv_xor8 | yes | fall | 5 | 129.07 | 118.88 (-7.89 %) | 118.88 (-7.89 %) | 118.88 (-7.89 %) | 118.88 (-7.89 %) | 118.88 (-7.89 %) |
| sky130A_fanout_mixed | no | rise | 5 | 17.67 | 17.95 (+1.59 %) | 17.95 (+1.59 %) | 17.95 (+1.59 %) | 17.95 (+1.59 %) | 17.95 (+1.59 %) |
| sky130A_fanout_mixed | no | fall | 5 | 37.50 | 41.80 (+11.47 %) | 41.80 (+11.47 %) | 41.80 (+11.47 %) | 41.80 (+11.47 %) | 41.80 (+11.47 %) |
| sky130A_fanout_mixed | no | rise | 20 | 23.06 | 23.34 (+1.25 %) | 23.34 (+1.25 %) | 23.34 (+1.25 %) | 23.34 (+1.25 %) | 23.34 (+1.25 %) |
| sky130A_fanout_mixed | no | fall | 20 | 43.23 | 47.63 (+10.17 %) | 47.63 (+10.17 %) | 47.63 (+10.17 %) | 47.63 (+10.17 %) | 47.63 (+10.17 %) |
| sky130A_fanout_mixed | no | rise | 300 | 62.59 | 61.76 (-1.33 %) | 61.76 (-1.33 %) | 61.76 (-1.33 %) | 61.76 (-1.33 %) | 61.76 (-1.33 %) |
| sky130A_fanout_mixed | no | fall | 300 | 148.64 | 153.92 (+3.55 %) | 153.92 (+3.55 %) | 153.92 (+3.55 %) | 153.92 (+3.55 %) | 153.92 (+3.55 %) |
| sky130A_fanout_mixed | no | rise | 1500 | 42.40 | 39.09 (-7.81 %) | 39.09 (-7.81 %) | 39.09 (-7.81 %) | 39.09 (-7.81 %) | 39.09 (-7.81 %) |
| sky130A_fanout_mixed | no | fall | 1500 | 386.48 | 392.22 (+1.48 %) | 392.22 (+1.48 %) | 392.22 (+1.48 %) | 392.22 (+1.48 %) | 392.22 (+1.48 %) |
| sky130A_fanout_nand2 | yes | rise | 5 | 47.59 | 48.29 (+1.47 %) | 48.29 (+1.47 %) | 48.29 (+1.47 %) | 48.29 (+1.47 %) | 48.29 (+1.47 %) |
| sky130A_fanout_nand2 | yes | fall | 5 | 76.00 | 79.96 (+5.21 %) | 79.96 (+5.21 %) | 79.96 (+5.21 %) | 79.96 (+5.21 %) | 79.96 (+5.21 %) |
| sky130A_fanout_nand2 | yes | rise | 20 | 52.47 | 53.17 (+1.33 %) | 53.17 (+1.33 %) | 53.17 (+1.33 %) | 53.17 (+1.33 %) | 53.17 (+1.33 %) |
| sky130A_fanout_nand2 | yes | fall | 20 | 82.26 | 86.29 (+4.90 %) | 86.29 (+4.90 %) | 86.29 (+4.90 %) | 86.29 (+4.90 %) | 86.29 (+4.90 %) |
| sky130A_fanout_nand2 | yes | rise | 300 | 122.78 | 122.49 (-0.24 %) | 122.49 (-0.24 %) | 122.49 (-0.24 %) | 122.49 (-0.24 %) | 122.49 (-0.24 %) |
| sky130A_fanout_nand2 | yes | fall | 300 | 207.92 | 208.64 (+0.34 %) | 208.64 (+0.34 %) | 208.64 (+0.34 %) | 208.64 (+0.34 %) | 208.64 (+0.34 %) |
| sky130A_fanout_nand2 | yes | rise | 1500 | 174.01 | 171.76 (-1.29 %) | 171.76 (-1.29 %) | 171.76 (-1.29 %) | 171.76 (-1.29 %) | 171.76 (-1.29 %) |
| sky130A_fanout_nand2 | yes | fall | 1500 | 552.50 | 524.62 (-5.05 %) | 524.62 (-5.05 %) | 524.62 (-5.05 %) | 524.62 (-5.05 %) | 524.62 (-5.05 %) |
| sky130A_fanout_nand2_inv16 | no | rise | 20 | 301.21 | 300.51 (-0.23 %) | 300.51 (-0.23 %) | 300.51 (-0.23 %) | 300.51 (-0.23 %) | 300.51 (-0.23 %) |
| sky130A_fanout_nand2_inv16 | no | fall | 20 | 610.33 | 527.97 (-13.49 %) | 527.97 (-13.49 %) | 527.97 (-13.49 %) | 527.97 (-13.49 %) | 527.97 (-13.49 %) |
| sky130A_fanout_nand2_inv16 | no | rise | 1500 | 746.20 | 732.83 (-1.79 %) | 732.83 (-1.79 %) | 732.83 (-1.79 %) | 732.83 (-1.79 %) | 732.83 (-1.79 %) |
| sky130A_fanout_nand2_inv16 | no | fall | 1500 | 1303.23 | 1213.60 (-6.88 %) | 1213.60 (-6.88 %) | 1213.60 (-6.88 %) | 1213.60 (-6.88 %) | 1213.60 (-6.88 %) |
| sky130A_fanout_nand2_inv8 | no | rise | 20 | 159.09 | 159.36 (+0.17 %) | 159.36 (+0.17 %) | 159.36 (+0.17 %) | 159.36 (+0.17 %) | 159.36 (+0.17 %) |
| sky130A_fanout_nand2_inv8 | no | fall | 20 | 309.29 | 276.03 (-10.75 %) | 276.03 (-10.75 %) | 276.03 (-10.75 %) | 276.03 (-10.75 %) | 276.03 (-10.75 %) |
| sky130A_fanout_nand2_inv8 | no | rise | 1500 | 487.40 | 478.81 (-1.76 %) | 478.81 (-1.76 %) | 478.81 (-1.76 %) | 478.81 (-1.76 %) | 478.81 (-1.76 %) |
| sky130A_fanout_nand2_inv8 | no | fall | 1500 | 971.54 | 906.71 (-6.67 %) | 906.71 (-6.67 %) | 906.71 (-6.67 %) | 906.71 (-6.67 %) | 906.71 (-6.67 %) |
| sky130A_fanout_nand2_xor16 | no | rise | 5 | 250.81 | 267.83 (+6.79 %) | 267.83 (+6.79 %) | 267.83 (+6.79 %) | 267.84 (+6.79 %) | 267.84 (+6.79 %) |
| sky130A_fanout_nand2_xor16 | no | fall | 5 | 504.46 | 435.21 (-13.73 %) | 435.21 (-13.73 %) | 435.21 (-13.73 %) | 435.21 (-13.73 %) | 435.21 (-13.73 %) |
| sky130A_fanout_nand2_xor16 | no | rise | 1500 | 673.12 | 691.60 (+2.75 %) | 691.60 (+2.75 %) | 691.60 (+2.75 %) | 691.60 (+2.75 %) | 691.60 (+2.75 %) |
| sky130A_fanout_nand2_xor16 | no | fall | 1500 | 1205.81 | 1116.24 (-7.43 %) | 1116.24 (-7.43 %) | 1116.24 (-7.43 %) | 1116.24 (-7.43 %) | 1116.24 (-7.43 %) |
| sky130A_fanout_xor2 | yes | rise | 5 | 37.44 | 37.86 (+1.12 %) | 37.86 (+1.12 %) | 37.86 (+1.12 %) | 37.86 (+1.12 %) | 37.86 (+1.12 %) |
| sky130A_fanout_xor2 | yes | fall | 5 | 106.61 | 110.71 (+3.85 %) | 110.71 (+3.85 %) | 110.71 (+3.85 %) | 110.71 (+3.85 %) | 110.71 (+3.85 %) |
| sky130A_fanout_xor2 | yes | rise | 20 | 42.13 | 42.59 (+1.08 %) | 42.59 (+1.08 %) | 42.59 (+1.08 %) | 42.59 (+1.08 %) | 42.59 (+1.08 %) |
| sky130A_fanout_xor2 | yes | fall | 20 | 111.77 | 116.02 (+3.80 %) | 116.02 (+3.80 %) | 116.02 (+3.80 %) | 116.02 (+3.80 %) | 116.02 (+3.80 %) |
| sky130A_fanout_xor2 | yes | rise | 300 | 105.15 | 104.83 (-0.30 %) | 104.83 (-0.30 %) | 104.83 (-0.30 %) | 104.83 (-0.30 %) | 104.83 (-0.30 %) |
| sky130A_fanout_xor2 | yes | fall | 300 | 215.27 | 218.52 (+1.51 %) | 218.52 (+1.51 %) | 218.52 (+1.51 %) | 218.52 (+1.51 %) | 218.52 (+1.51 %) |
| sky130A_fanout_xor2 | yes | rise | 1500 | 133.56 | 131.95 (-1.20 %) | 131.95 (-1.20 %) | 131.95 (-1.20 %) | 131.95 (-1.20 %) | 131.95 (-1.20 %) |
| sky130A_fanout_xor2 | yes | fall | 1500 | 507.24 | 498.19 (-1.78 %) | 498.19 (-1.78 %) | 498.19 (-1.78 %) | 498.19 (-1.78 %) | 498.19 (-1.78 %) |
| sky130A_fanout_xor2_inv4 | yes | rise | 5 | 343.56 | 309.81 (-9.82 %) | 309.81 (-9.82 %) | 309.81 (-9.82 %) | 309.81 (-9.82 %) | 309.81 (-9.82 %) |
| sky130A_fanout_xor2_inv4 | yes | fall | 5 | 135.51 | 136.03 (+0.39 %) | 136.03 (+0.39 %) | 136.03 (+0.39 %) | 136.03 (+0.39 %) | 136.03 (+0.39 %) |
| sky130A_fanout_xor2_inv4 | yes | rise | 20 | 349.53 | 315.86 (-9.63 %) | 315.86 (-9.63 %) | 315.86 (-9.63 %) | 315.86 (-9.63 %) | 315.86 (-9.63 %) |
| sky130A_fanout_xor2_inv4 | yes | fall | 20 | 138.22 | 138.98 (+0.55 %) | 138.98 (+0.55 %) | 138.98 (+0.55 %) | 138.98 (+0.55 %) | 138.98 (+0.55 %) |
| sky130A_fanout_xor2_inv4 | yes | rise | 300 | 385.71 | 352.75 (-8.55 %) | 352.75 (-8.55 %) | 352.75 (-8.55 %) | 352.75 (-8.55 %) | 352.75 (-8.55 %) |
| sky130A_fanout_xor2_inv4 | yes | fall | 300 | 246.47 | 246.78 (+0.12 %) | 246.78 (+0.12 %) | 246.78 (+0.12 %) | 246.78 (+0.12 %) | 246.78 (+0.12 %) |
| sky130A_fanout_xor2_inv4 | yes | rise | 1500 | 370.84 | 338.35 (-8.76 %) | 338.35 (-8.76 %) | 338.35 (-8.76 %) | 338.35 (-8.76 %) | 338.35 (-8.76 %) |
| sky130A_fanout_xor2_inv4 | yes | fall | 1500 | 510.90 | 511.04 (+0.03 %) | 511.04 (+0.03 %) | 511.04 (+0.03 %) | 511.04 (+0.03 %) | 511.04 (+0.03 %) |
| sky130A_merge | no | rise | 20 | 3502.26 | 3360.30 (-4.05 %) | 3351.81 (-4.30 %) | 3389.53 (-3.22 %) | 3467.28 (-1.00 %) | 3532.44 (+0.86 %) |
| sky130A_merge | no | fall | 20 | 3242.71 | 3174.45 (-2.11 %) | 3149.75 (-2.87 %) | 3287.45 (+1.38 %) | 3141.70 (-3.12 %) | 3223.98 (-0.58 %) |
| sky130A_merge | no | rise | 500 | 3686.14 | 3561.72 (-3.38 %) | 3553.32 (-3.60 %) | 3589.19 (-2.63 %) | 3638.03 (-1.31 %) | 3714.26 (+0.76 %) |
| sky130A_merge | no | fall | 500 | 3465.58 | 3398.18 (-1.94 %) | 3373.48 (-2.66 %) | 3511.94 (+1.34 %) | 3356.20 (-3.16 %) | 3445.74 (-0.57 %) |
| sky130A_mixed | yes | rise | 20 | 3958.58 | 3876.86 (-2.06 %) | 3875.87 (-2.09 %) | 3900.24 (-1.47 %) | 3988.13 (+0.75 %) | 4052.67 (+2.38 %) |
| sky130A_mixed | yes | fall | 20 | 3652.15 | 3565.04 (-2.39 %) | 3559.44 (-2.54 %) | 3664.37 (+0.33 %) | 3624.38 (-0.76 %) | 3688.96 (+1.01 %) |
| sky130A_mixed | yes | rise | 500 | 4080.05 | 3993.58 (-2.12 %) | 3992.60 (-2.14 %) | 4016.96 (-1.55 %) | 4101.89 (+0.54 %) | 4169.03 (+2.18 %) |
| sky130A_mixed | yes | fall | 500 | 3859.15 | 3767.67 (-2.37 %) | 3762.08 (-2.52 %) | 3866.72 (+0.20 %) | 3823.29 (-0.93 %) | 3890.71 (+0.82 %) |

### The stage where the error grows most

Each entry is the stage whose gate and wire add most to the error at the path's end, with the error that it adds in ps.

| path | input | slew ps | OpenSTA elmore | OpenSTA two pole | OpenSTA arnoldi | MVTM | current source |
|---|---|---|---|---|---|---|---|
| sky130A_ci | rise | 20 | u5 inv_2 -46.54 | u5 inv_2 -72.63 | u2 nand2_1 -37.67 | u2 nand2_1 -44.63 | u5 inv_2 -30.41 |
| sky130A_ci | fall | 20 | u5 inv_2 -47.72 | u5 inv_2 -57.62 | u6 nand2_1 -44.74 | u6 nand2_1 -57.45 | u4 buf_8 +65.24 |
| sky130A_ci | rise | 500 | u5 inv_2 -46.55 | u5 inv_2 -72.64 | u5 inv_2 -30.66 | u2 nand2_1 -44.07 | u5 inv_2 -30.42 |
| sky130A_ci | fall | 500 | u5 inv_2 -47.71 | u5 inv_2 -57.61 | u6 nand2_1 -44.75 | u6 nand2_1 -57.45 | u4 buf_8 +65.15 |
| sky130A_fanout_chain | rise | 20 | u2 nand2_1 +2.58 | u2 nand2_1 +2.58 | u2 nand2_1 +2.58 | u2 nand2_1 +2.56 | u2 nand2_1 +2.56 |
| sky130A_fanout_chain | fall | 20 | u2 nand2_1 -1.63 | u2 nand2_1 -1.63 | u2 nand2_1 -1.63 | u1 inv_2 +1.09 | u1 inv_2 +1.09 |
| sky130A_fanout_chain | rise | 1500 | u2 nand2_1 +4.85 | u2 nand2_1 +4.85 | u2 nand2_1 +4.85 | u2 nand2_1 -2.73 | u2 nand2_1 -2.73 |
| sky130A_fanout_chain | fall | 1500 | u2 nand2_1 +6.57 | u2 nand2_1 +6.57 | u2 nand2_1 +6.57 | u1 inv_2 +4.15 | u1 inv_2 +4.15 |
| sky130A_fanout_inv1 | rise | 5 | u1 inv_2 +0.48 | u1 inv_2 +0.48 | u1 inv_2 +0.48 | u1 inv_2 +0.48 | u1 inv_2 +0.48 |
| sky130A_fanout_inv1 | fall | 5 | u1 inv_2 +3.51 | u1 inv_2 +3.51 | u1 inv_2 +3.51 | u1 inv_2 +3.51 | u1 inv_2 +3.51 |
| sky130A_fanout_inv1 | rise | 20 | u1 inv_2 +0.38 | u1 inv_2 +0.38 | u1 inv_2 +0.38 | u1 inv_2 +0.38 | u1 inv_2 +0.38 |
| sky130A_fanout_inv1 | fall | 20 | u1 inv_2 +3.49 | u1 inv_2 +3.49 | u1 inv_2 +3.49 | u1 inv_2 +3.49 | u1 inv_2 +3.49 |
| sky130A_fanout_inv1 | rise | 300 | u1 inv_2 +0.29 | u1 inv_2 +0.29 | u1 inv_2 +0.29 | u1 inv_2 +0.29 | u1 inv_2 +0.29 |
| sky130A_fanout_inv1 | fall | 300 | u1 inv_2 +3.02 | u1 inv_2 +3.02 | u1 inv_2 +3.02 | u1 inv_2 +3.02 | u1 inv_2 +3.02 |
| sky130A_fanout_inv1 | rise | 1500 | u1 inv_2 -0.74 | u1 inv_2 -0.74 | u1 inv_2 -0.74 | u1 inv_2 -0.74 | u1 inv_2 -0.74 |
| sky130A_fanout_inv1 | fall | 1500 | u1 inv_2 -3.80 | u1 inv_2 -3.80 | u1 inv_2 -3.80 | u1 inv_2 -3.80 | u1 inv_2 -3.80 |
| sky130A_fanout_inv16 | rise | 20 | u1 inv_2 +0.53 | u1 inv_2 +0.53 | u1 inv_2 +0.53 | u1 inv_2 +0.53 | u1 inv_2 +0.53 |
| sky130A_fanout_inv16 | fall | 20 | u1 inv_2 -33.14 | u1 inv_2 -33.14 | u1 inv_2 -33.14 | u1 inv_2 -33.14 | u1 inv_2 -33.14 |
| sky130A_fanout_inv4 | rise | 5 | u1 inv_2 +0.69 | u1 inv_2 +0.69 | u1 inv_2 +0.69 | u1 inv_2 +0.69 | u1 inv_2 +0.69 |
| sky130A_fanout_inv4 | fall | 5 | u1 inv_2 +4.11 | u1 inv_2 +4.11 | u1 inv_2 +4.11 | u1 inv_2 +4.11 | u1 inv_2 +4.11 |
| sky130A_fanout_inv4 | rise | 20 | u1 inv_2 +0.70 | u1 inv_2 +0.70 | u1 inv_2 +0.70 | u1 inv_2 +0.70 | u1 inv_2 +0.70 |
| sky130A_fanout_inv4 | fall | 20 | u1 inv_2 +4.22 | u1 inv_2 +4.22 | u1 inv_2 +4.22 | u1 inv_2 +4.22 | u1 inv_2 +4.22 |
| sky130A_fanout_inv4 | rise | 300 | u1 inv_2 +0.27 | u1 inv_2 +0.27 | u1 inv_2 +0.27 | u1 inv_2 +0.27 | u1 inv_2 +0.27 |
| sky130A_fanout_inv4 | fall | 300 | u1 inv_2 +2.62 | u1 inv_2 +2.62 | u1 inv_2 +2.62 | u1 inv_2 +2.62 | u1 inv_2 +2.62 |
| sky130A_fanout_inv4 | rise | 1500 | u1 inv_2 -1.18 | u1 inv_2 -1.18 | u1 inv_2 -1.18 | u1 inv_2 -1.18 | u1 inv_2 -1.18 |
| sky130A_fanout_inv4 | fall | 1500 | u1 inv_2 -23.85 | u1 inv_2 -23.85 | u1 inv_2 -23.85 | u1 inv_2 -23.85 | u1 inv_2 -23.85 |
| sky130A_fanout_inv_xor8 | rise | 5 | u1 inv_2 +3.43 | u1 inv_2 +3.43 | u1 inv_2 +3.43 | u1 inv_2 +3.43 | u1 inv_2 +3.43 |
| sky130A_fanout_inv_xor8 | fall | 5 | u1 inv_2 -10.18 | u1 inv_2 -10.18 | u1 inv_2 -10.18 | u1 inv_2 -10.18 | u1 inv_2 -10.18 |
| sky130A_fanout_mixed | rise | 5 | u1 inv_2 +0.28 | u1 inv_2 +0.28 | u1 inv_2 +0.28 | u1 inv_2 +0.28 | u1 inv_2 +0.28 |
| sky130A_fanout_mixed | fall | 5 | u1 inv_2 +4.30 | u1 inv_2 +4.30 | u1 inv_2 +4.30 | u1 inv_2 +4.30 | u1 inv_2 +4.30 |
| sky130A_fanout_mixed | rise | 20 | u1 inv_2 +0.29 | u1 inv_2 +0.29 | u1 inv_2 +0.29 | u1 inv_2 +0.29 | u1 inv_2 +0.29 |
| sky130A_fanout_mixed | fall | 20 | u1 inv_2 +4.40 | u1 inv_2 +4.40 | u1 inv_2 +4.40 | u1 inv_2 +4.40 | u1 inv_2 +4.40 |
| sky130A_fanout_mixed | rise | 300 | u1 inv_2 -0.83 | u1 inv_2 -0.83 | u1 inv_2 -0.83 | u1 inv_2 -0.83 | u1 inv_2 -0.83 |
| sky130A_fanout_mixed | fall | 300 | u1 inv_2 +5.28 | u1 inv_2 +5.28 | u1 inv_2 +5.28 | u1 inv_2 +5.28 | u1 inv_2 +5.28 |
| sky130A_fanout_mixed | rise | 1500 | u1 inv_2 -3.31 | u1 inv_2 -3.31 | u1 inv_2 -3.31 | u1 inv_2 -3.31 | u1 inv_2 -3.31 |
| sky130A_fanout_mixed | fall | 1500 | u1 inv_2 +5.73 | u1 inv_2 +5.73 | u1 inv_2 +5.73 | u1 inv_2 +5.73 | u1 inv_2 +5.73 |
| sky130A_fanout_nand2 | rise | 5 | u1 nand2_1 +0.70 | u1 nand2_1 +0.70 | u1 nand2_1 +0.70 | u1 nand2_1 +0.70 | u1 nand2_1 +0.70 |
| sky130A_fanout_nand2 | fall | 5 | u1 nand2_1 +3.96 | u1 nand2_1 +3.96 | u1 nand2_1 +3.96 | u1 nand2_1 +3.96 | u1 nand2_1 +3.96 |
| sky130A_fanout_nand2 | rise | 20 | u1 nand2_1 +0.70 | u1 nand2_1 +0.70 | u1 nand2_1 +0.70 | u1 nand2_1 +0.70 | u1 nand2_1 +0.70 |
| sky130A_fanout_nand2 | fall | 20 | u1 nand2_1 +4.03 | u1 nand2_1 +4.03 | u1 nand2_1 +4.03 | u1 nand2_1 +4.03 | u1 nand2_1 +4.03 |
| sky130A_fanout_nand2 | rise | 300 | u1 nand2_1 -0.29 | u1 nand2_1 -0.29 | u1 nand2_1 -0.29 | u1 nand2_1 -0.29 | u1 nand2_1 -0.29 |
| sky130A_fanout_nand2 | fall | 300 | u1 nand2_1 +0.72 | u1 nand2_1 +0.72 | u1 nand2_1 +0.72 | u1 nand2_1 +0.72 | u1 nand2_1 +0.72 |
| sky130A_fanout_nand2 | rise | 1500 | u1 nand2_1 -2.25 | u1 nand2_1 -2.25 | u1 nand2_1 -2.25 | u1 nand2_1 -2.25 | u1 nand2_1 -2.25 |
| sky130A_fanout_nand2 | fall | 1500 | u1 nand2_1 -27.88 | u1 nand2_1 -27.88 | u1 nand2_1 -27.88 | u1 nand2_1 -27.88 | u1 nand2_1 -27.88 |
| sky130A_fanout_nand2_inv16 | rise | 20 | u1 nand2_1 -0.70 | u1 nand2_1 -0.70 | u1 nand2_1 -0.70 | u1 nand2_1 -0.70 | u1 nand2_1 -0.70 |
| sky130A_fanout_nand2_inv16 | fall | 20 | u1 nand2_1 -82.36 | u1 nand2_1 -82.36 | u1 nand2_1 -82.36 | u1 nand2_1 -82.36 | u1 nand2_1 -82.36 |
| sky130A_fanout_nand2_inv16 | rise | 1500 | u1 nand2_1 -13.37 | u1 nand2_1 -13.37 | u1 nand2_1 -13.37 | u1 nand2_1 -13.37 | u1 nand2_1 -13.37 |
| sky130A_fanout_nand2_inv16 | fall | 1500 | u1 nand2_1 -89.62 | u1 nand2_1 -89.62 | u1 nand2_1 -89.62 | u1 nand2_1 -89.62 | u1 nand2_1 -89.62 |
| sky130A_fanout_nand2_inv8 | rise | 20 | u1 nand2_1 +0.26 | u1 nand2_1 +0.26 | u1 nand2_1 +0.26 | u1 nand2_1 +0.26 | u1 nand2_1 +0.26 |
| sky130A_fanout_nand2_inv8 | fall | 20 | u1 nand2_1 -33.26 | u1 nand2_1 -33.26 | u1 nand2_1 -33.26 | u1 nand2_1 -33.26 | u1 nand2_1 -33.26 |
| sky130A_fanout_nand2_inv8 | rise | 1500 | u1 nand2_1 -8.59 | u1 nand2_1 -8.59 | u1 nand2_1 -8.59 | u1 nand2_1 -8.59 | u1 nand2_1 -8.59 |
| sky130A_fanout_nand2_inv8 | fall | 1500 | u1 nand2_1 -64.83 | u1 nand2_1 -64.83 | u1 nand2_1 -64.83 | u1 nand2_1 -64.83 | u1 nand2_1 -64.83 |
| sky130A_fanout_nand2_xor16 | rise | 5 | u1 nand2_1 +17.02 | u1 nand2_1 +17.02 | u1 nand2_1 +17.02 | u1 nand2_1 +17.02 | u1 nand2_1 +17.02 |
| sky130A_fanout_nand2_xor16 | fall | 5 | u1 nand2_1 -69.25 | u1 nand2_1 -69.25 | u1 nand2_1 -69.25 | u1 nand2_1 -69.25 | u1 nand2_1 -69.25 |
| sky130A_fanout_nand2_xor16 | rise | 1500 | u1 nand2_1 +18.48 | u1 nand2_1 +18.48 | u1 nand2_1 +18.48 | u1 nand2_1 +18.48 | u1 nand2_1 +18.48 |
| sky130A_fanout_nand2_xor16 | fall | 1500 | u1 nand2_1 -89.57 | u1 nand2_1 -89.57 | u1 nand2_1 -89.57 | u1 nand2_1 -89.57 | u1 nand2_1 -89.57 |
| sky130A_fanout_xor2 | rise | 5 | u1 xor2_1 +0.42 | u1 xor2_1 +0.42 | u1 xor2_1 +0.42 | u1 xor2_1 +0.42 | u1 xor2_1 +0.42 |
| sky130A_fanout_xor2 | fall | 5 | u1 xor2_1 +4.10 | u1 xor2_1 +4.10 | u1 xor2_1 +4.10 | u1 xor2_1 +4.10 | u1 xor2_1 +4.10 |
| sky130A_fanout_xor2 | rise | 20 | u1 xor2_1 +0.45 | u1 xor2_1 +0.45 | u1 xor2_1 +0.45 | u1 xor2_1 +0.45 | u1 xor2_1 +0.45 |
| sky130A_fanout_xor2 | fall | 20 | u1 xor2_1 +4.25 | u1 xor2_1 +4.25 | u1 xor2_1 +4.25 | u1 xor2_1 +4.25 | u1 xor2_1 +4.25 |
| sky130A_fanout_xor2 | rise | 300 | u1 xor2_1 -0.32 | u1 xor2_1 -0.32 | u1 xor2_1 -0.32 | u1 xor2_1 -0.32 | u1 xor2_1 -0.32 |
| sky130A_fanout_xor2 | fall | 300 | u1 xor2_1 +3.25 | u1 xor2_1 +3.25 | u1 xor2_1 +3.25 | u1 xor2_1 +3.25 | u1 xor2_1 +3.25 |
| sky130A_fanout_xor2 | rise | 1500 | u1 xor2_1 -1.61 | u1 xor2_1 -1.61 | u1 xor2_1 -1.61 | u1 xor2_1 -1.61 | u1 xor2_1 -1.61 |
| sky130A_fanout_xor2 | fall | 1500 | u1 xor2_1 -9.05 | u1 xor2_1 -9.05 | u1 xor2_1 -9.05 | u1 xor2_1 -9.05 | u1 xor2_1 -9.05 |
| sky130A_fanout_xor2_inv4 | rise | 5 | u1 xor2_1 -33.74 | u1 xor2_1 -33.74 | u1 xor2_1 -33.74 | u1 xor2_1 -33.74 | u1 xor2_1 -33.74 |
| sky130A_fanout_xor2_inv4 | fall | 5 | u1 xor2_1 +0.52 | u1 xor2_1 +0.52 | u1 xor2_1 +0.52 | u1 xor2_1 +0.52 | u1 xor2_1 +0.52 |
| sky130A_fanout_xor2_inv4 | rise | 20 | u1 xor2_1 -33.67 | u1 xor2_1 -33.67 | u1 xor2_1 -33.67 | u1 xor2_1 -33.67 | u1 xor2_1 -33.67 |
| sky130A_fanout_xor2_inv4 | fall | 20 | u1 xor2_1 +0.76 | u1 xor2_1 +0.76 | u1 xor2_1 +0.76 | u1 xor2_1 +0.76 | u1 xor2_1 +0.76 |
| sky130A_fanout_xor2_inv4 | rise | 300 | u1 xor2_1 -32.96 | u1 xor2_1 -32.96 | u1 xor2_1 -32.96 | u1 xor2_1 -32.96 | u1 xor2_1 -32.96 |
| sky130A_fanout_xor2_inv4 | fall | 300 | u1 xor2_1 +0.31 | u1 xor2_1 +0.31 | u1 xor2_1 +0.31 | u1 xor2_1 +0.31 | u1 xor2_1 +0.31 |
| sky130A_fanout_xor2_inv4 | rise | 1500 | u1 xor2_1 -32.49 | u1 xor2_1 -32.49 | u1 xor2_1 -32.49 | u1 xor2_1 -32.49 | u1 xor2_1 -32.49 |
| sky130A_fanout_xor2_inv4 | fall | 1500 | u1 xor2_1 +0.13 | u1 xor2_1 +0.13 | u1 xor2_1 +0.13 | u1 xor2_1 +0.13 | u1 xor2_1 +0.13 |
| sky130A_merge | rise | 20 | u5 inv_2 -47.72 | u5 inv_2 -57.62 | u6 nand2_1 -44.74 | u6 nand2_1 -57.45 | u4 buf_8 +69.07 |
| sky130A_merge | fall | 20 | u4 buf_8 +54.42 | u5 inv_2 -72.44 | u4 buf_8 +97.69 | u5 inv_2 -34.16 | u5 inv_2 -30.33 |
| sky130A_merge | rise | 500 | u5 inv_2 -47.71 | u5 inv_2 -57.61 | u6 nand2_1 -44.74 | u6 nand2_1 -57.45 | u4 buf_8 +68.99 |
| sky130A_merge | fall | 500 | u4 buf_8 +54.46 | u5 inv_2 -72.45 | u4 buf_8 +97.73 | u5 inv_2 -34.17 | u5 inv_2 -30.34 |
| sky130A_mixed | rise | 20 | u3 inv_2 -31.16 | u3 inv_2 -31.89 | u5 xor2_1 -29.77 | u6 buf_8 +57.61 | u6 buf_8 +68.01 |
| sky130A_mixed | fall | 20 | u3 inv_2 -34.78 | u3 inv_2 -37.30 | u3 inv_2 -26.64 | u4 mux2_1 +43.16 | u4 mux2_1 +47.58 |
| sky130A_mixed | rise | 500 | u3 inv_2 -31.16 | u3 inv_2 -31.89 | u5 xor2_1 -29.73 | u6 buf_8 +57.53 | u6 buf_8 +67.93 |
| sky130A_mixed | fall | 500 | u3 inv_2 -34.78 | u3 inv_2 -37.30 | u3 inv_2 -26.64 | u4 mux2_1 +43.16 | u4 mux2_1 +47.57 |

### SDF read-back

OpenSTA wrote each path's SDF under dmp_ceff_elmore (`write_sdf -digits 6`), and a fresh OpenSTA read the netlist with the SDF and no SPEF.

| path | slew ps | input | arrival ps | read back ps | difference ps |
|---|---|---|---|---|---|
| sky130A_ci | 20 | rise | 2968.8640 | 2968.8640 | +0.0000 |
| sky130A_ci | 20 | fall | 3740.6640 | 3740.6630 | -0.0010 |
| sky130A_ci | 500 | rise | 3170.2890 | 3170.2890 | +0.0000 |
| sky130A_ci | 500 | fall | 3964.4360 | 3964.4350 | -0.0010 |
| sky130A_fanout_chain | 20 | rise | 95.4270 | 95.4270 | +0.0000 |
| sky130A_fanout_chain | 20 | fall | 78.1730 | 78.1740 | +0.0010 |
| sky130A_fanout_chain | 1500 | rise | 87.5310 | 87.5320 | +0.0010 |
| sky130A_fanout_chain | 1500 | fall | 371.8920 | 371.8930 | +0.0010 |
| sky130A_fanout_inv1 | 5 | rise | 12.7350 | 12.7350 | +0.0000 |
| sky130A_fanout_inv1 | 5 | fall | 29.0560 | 29.0560 | +0.0000 |
| sky130A_fanout_inv1 | 20 | rise | 17.9330 | 17.9330 | +0.0000 |
| sky130A_fanout_inv1 | 20 | fall | 34.7730 | 34.7730 | +0.0000 |
| sky130A_fanout_inv1 | 300 | rise | 40.7640 | 40.7640 | +0.0000 |
| sky130A_fanout_inv1 | 300 | fall | 127.0780 | 127.0780 | +0.0000 |
| sky130A_fanout_inv1 | 1500 | rise | -11.6180 | -11.6180 | +0.0000 |
| sky130A_fanout_inv1 | 1500 | fall | 329.1980 | 329.1980 | +0.0000 |
| sky130A_fanout_inv16 | 20 | rise | 98.1570 | 98.1570 | +0.0000 |
| sky130A_fanout_inv16 | 20 | fall | 273.1070 | 273.1070 | +0.0000 |
| sky130A_fanout_inv4 | 5 | rise | 28.9100 | 28.9100 | +0.0000 |
| sky130A_fanout_inv4 | 5 | fall | 77.2280 | 77.2280 | +0.0000 |
| sky130A_fanout_inv4 | 20 | rise | 34.4270 | 34.4270 | +0.0000 |
| sky130A_fanout_inv4 | 20 | fall | 83.4340 | 83.4340 | +0.0000 |
| sky130A_fanout_inv4 | 300 | rise | 94.1820 | 94.1820 | +0.0000 |
| sky130A_fanout_inv4 | 300 | fall | 208.0280 | 208.0280 | +0.0000 |
| sky130A_fanout_inv4 | 1500 | rise | 118.2030 | 118.2030 | +0.0000 |
| sky130A_fanout_inv4 | 1500 | fall | 524.4770 | 524.4770 | +0.0000 |
| sky130A_fanout_inv_xor8 | 5 | rise | 46.0010 | 46.0010 | +0.0000 |
| sky130A_fanout_inv_xor8 | 5 | fall | 118.8840 | 118.8840 | +0.0000 |
| sky130A_fanout_mixed | 5 | rise | 17.9490 | 17.9490 | +0.0000 |
| sky130A_fanout_mixed | 5 | fall | 41.7980 | 41.7980 | +0.0000 |
| sky130A_fanout_mixed | 20 | rise | 23.3440 | 23.3440 | +0.0000 |
| sky130A_fanout_mixed | 20 | fall | 47.6300 | 47.6300 | +0.0000 |
| sky130A_fanout_mixed | 300 | rise | 61.7570 | 61.7570 | +0.0000 |
| sky130A_fanout_mixed | 300 | fall | 153.9190 | 153.9190 | +0.0000 |
| sky130A_fanout_mixed | 1500 | rise | 39.0920 | 39.0920 | +0.0000 |
| sky130A_fanout_mixed | 1500 | fall | 392.2150 | 392.2150 | +0.0000 |
| sky130A_fanout_nand2 | 5 | rise | 48.2940 | 48.2940 | +0.0000 |
| sky130A_fanout_nand2 | 5 | fall | 79.9590 | 79.9590 | +0.0000 |
| sky130A_fanout_nand2 | 20 | rise | 53.1700 | 53.1700 | +0.0000 |
| sky130A_fanout_nand2 | 20 | fall | 86.2930 | 86.2930 | +0.0000 |
| sky130A_fanout_nand2 | 300 | rise | 122.4890 | 122.4890 | +0.0000 |
| sky130A_fanout_nand2 | 300 | fall | 208.6370 | 208.6370 | +0.0000 |
| sky130A_fanout_nand2 | 1500 | rise | 171.7610 | 171.7610 | +0.0000 |
| sky130A_fanout_nand2 | 1500 | fall | 524.6230 | 524.6230 | +0.0000 |
| sky130A_fanout_nand2_inv16 | 20 | rise | 300.5050 | 300.5050 | +0.0000 |
| sky130A_fanout_nand2_inv16 | 20 | fall | 527.9720 | 527.9720 | +0.0000 |
| sky130A_fanout_nand2_inv16 | 1500 | rise | 732.8340 | 732.8340 | +0.0000 |
| sky130A_fanout_nand2_inv16 | 1500 | fall | 1213.6040 | 1213.6040 | +0.0000 |
| sky130A_fanout_nand2_inv8 | 20 | rise | 159.3570 | 159.3570 | +0.0000 |
| sky130A_fanout_nand2_inv8 | 20 | fall | 276.0310 | 276.0310 | +0.0000 |
| sky130A_fanout_nand2_inv8 | 1500 | rise | 478.8130 | 478.8130 | +0.0000 |
| sky130A_fanout_nand2_inv8 | 1500 | fall | 906.7110 | 906.7110 | +0.0000 |
| sky130A_fanout_nand2_xor16 | 5 | rise | 267.8350 | 267.8350 | +0.0000 |
| sky130A_fanout_nand2_xor16 | 5 | fall | 435.2100 | 435.2100 | +0.0000 |
| sky130A_fanout_nand2_xor16 | 1500 | rise | 691.5980 | 691.5980 | +0.0000 |
| sky130A_fanout_nand2_xor16 | 1500 | fall | 1116.2370 | 1116.2370 | +0.0000 |
| sky130A_fanout_xor2 | 5 | rise | 37.8600 | 37.8600 | +0.0000 |
| sky130A_fanout_xor2 | 5 | fall | 110.7140 | 110.7140 | +0.0000 |
| sky130A_fanout_xor2 | 20 | rise | 42.5850 | 42.5850 | +0.0000 |
| sky130A_fanout_xor2 | 20 | fall | 116.0210 | 116.0210 | +0.0000 |
| sky130A_fanout_xor2 | 300 | rise | 104.8290 | 104.8290 | +0.0000 |
| sky130A_fanout_xor2 | 300 | fall | 218.5210 | 218.5210 | +0.0000 |
| sky130A_fanout_xor2 | 1500 | rise | 131.9540 | 131.9540 | +0.0000 |
| sky130A_fanout_xor2 | 1500 | fall | 498.1940 | 498.1940 | +0.0000 |
| sky130A_fanout_xor2_inv4 | 5 | rise | 309.8110 | 309.8110 | +0.0000 |
| sky130A_fanout_xor2_inv4 | 5 | fall | 136.0330 | 136.0330 | +0.0000 |
| sky130A_fanout_xor2_inv4 | 20 | rise | 315.8600 | 315.8600 | +0.0000 |
| sky130A_fanout_xor2_inv4 | 20 | fall | 138.9800 | 138.9800 | +0.0000 |
| sky130A_fanout_xor2_inv4 | 300 | rise | 352.7540 | 352.7540 | +0.0000 |
| sky130A_fanout_xor2_inv4 | 300 | fall | 246.7800 | 246.7800 | +0.0000 |
| sky130A_fanout_xor2_inv4 | 1500 | rise | 338.3510 | 338.3510 | +0.0000 |
| sky130A_fanout_xor2_inv4 | 1500 | fall | 511.0360 | 511.0360 | +0.0000 |
| sky130A_merge | 20 | rise | 3360.2960 | 3360.2970 | +0.0010 |
| sky130A_merge | 20 | fall | 3174.4510 | 3174.4510 | +0.0000 |
| sky130A_merge | 500 | rise | 3561.7220 | 3561.7220 | +0.0000 |
| sky130A_merge | 500 | fall | 3398.1850 | 3398.1840 | -0.0010 |
| sky130A_mixed | 20 | rise | 3876.8570 | 3876.8570 | +0.0000 |
| sky130A_mixed | 20 | fall | 3565.0360 | 3565.0350 | -0.0010 |
| sky130A_mixed | 500 | rise | 3993.5840 | 3993.5850 | +0.0010 |
| sky130A_mixed | 500 | fall | 3767.6740 | 3767.6750 | +0.0010 |

### Paths reported beside the gate

These paths are not gated. Each row gives the worst end error by OpenSTA with dmp_ceff_elmore over the path's runs, whether every run lies within 10 % of ngspice, and the path's reason.

| path | worst error | bound | reason |
|---|---|---|---|
| sky130A_fanout_inv1 | +13.73 % (input fall at 5 ps) | fails | a failing path: no single NLDM rise_capacitance of inv_2 A holds one pin behind a fast inv_2 edge and 16 pins behind a slow nand2_1 edge |
| sky130A_fanout_inv16 | -10.82 % (input fall at 20 ps) | fails | a failing path: the rise_capacitance of inv_2 A, balanced against one pin behind a fast inv_2 edge, is too small for 16 pins behind an inv_2 edge that they slow |
| sky130A_fanout_mixed | +11.47 % (input fall at 5 ps) | fails | a failing path: the rise_capacitance of nand2_1 A and xor2_1 B, balanced against 16 pins behind slow drivers, is too large for one pin each behind a fast inv_2 edge |
| sky130A_fanout_nand2_inv16 | -13.49 % (input fall at 20 ps) | fails | a failing path: the rise_capacitance of inv_2 A, balanced against one pin behind a fast inv_2 edge, is too small for 16 pins behind a slow nand2_1 edge |
| sky130A_fanout_nand2_inv8 | -10.75 % (input fall at 20 ps) | fails | a failing path: the rise_capacitance of inv_2 A, balanced against one pin behind a fast inv_2 edge, is too small for eight pins behind a slow nand2_1 edge |
| sky130A_fanout_nand2_xor16 | -13.73 % (input fall at 5 ps) | fails | a failing path: the rise_capacitance of xor2_1 B, balanced against four pins behind a fast inv_2 edge, is too small for 16 pins behind a slow nand2_1 edge |
| sky130A_merge | -4.05 % (input rise at 20 ps) | holds | xor2_1 runs in the state of the smaller transition, so OpenSTA hands on the other state's slew |

### What OpenSTA's merging of slews costs

These paths put a stage in the side state of the smaller transition. OpenSTA hands on the largest slew over the pin pair's timing groups, so its slew at that stage's output is the other state's, against ngspice's slew of the state that runs. The last column is the path's end error less that of its gated twin. Every stage after the changed one switches on the other edge in the twin, so that column holds those stages' own differences as well, and the two slews measure the merging alone.

| path | stage | input | slew ps | OpenSTA slew at the output pin ps | ngspice ps | end error | gated twin | cost |
|---|---|---|---|---|---|---|---|---|
| sky130A_merge | u3 xor2_1 B=0 | rise | 20 | 1214.9 | 1227.6 | -4.05 % | sky130A_ci -4.80 % | +0.75 % |
| sky130A_merge | u3 xor2_1 B=0 | fall | 20 | 440.0 | 254.1 | -2.11 % | sky130A_ci -4.61 % | +2.50 % |
| sky130A_merge | u3 xor2_1 B=0 | rise | 500 | 1214.9 | 1227.6 | -3.38 % | sky130A_ci -4.00 % | +0.63 % |
| sky130A_merge | u3 xor2_1 B=0 | fall | 500 | 440.0 | 254.1 | -1.94 % | sky130A_ci -4.34 % | +2.39 % |

## ihp-sg13g2

Written by `numthreshwave paths --kit sky130A,ihp-sg13g2 --library build/lib --out build/paths-all --jobs 8 --report build/report/paths.md` at 4f17d7f, with the library file build/lib/ihp-sg13g2/sg13g2_stdcell_typ_1p20V_25C.lib and the T(V, C) tables in build/lib/ihp-sg13g2 from `numthreshwave characterise --kit ihp-sg13g2 --cells inv_2,nand2_1,xor2_1,and2_1,mux2_1,buf_8 --out build/lib/ihp-sg13g2 --jobs 8` at f5bd3f6. Each path ran once in ngspice on the kit's transistor netlists for each input edge at input slews of 20 ps and 500 ps, or at the slews that its path file gives. OpenSTA timed it with the library file and the path's SPEF, where its nets have wires, in a fresh process per calculator, and MVTM and the table current source timed it stage by stage. Arrivals are in ps from the input's crossing, with the error against ngspice.

Gate: the arrival at the end of each gated path by OpenSTA with dmp_ceff_elmore lies within 10 % of ngspice. Verdict: PASS, 15 gated paths, worst +9.76 % on sg13g2_fanout_inv4 input rise at 5 ps.

### Arrival at the path's end

| path | gated | input | slew ps | ngspice | OpenSTA elmore | OpenSTA two pole | OpenSTA arnoldi | MVTM | current source |
|---|---|---|---|---|---|---|---|---|---|
| sg13g2_ci | yes | rise | 20 | 3486.39 | 3196.56 (-8.31 %) | 3111.02 (-10.77 %) | 3433.15 (-1.53 %) | 3281.88 (-5.87 %) | 3410.73 (-2.17 %) |
| sg13g2_ci | yes | fall | 20 | 3705.69 | 3390.64 (-8.50 %) | 3271.55 (-11.72 %) | 3590.01 (-3.12 %) | 3463.54 (-6.53 %) | 3596.18 (-2.96 %) |
| sg13g2_ci | yes | rise | 500 | 3704.90 | 3417.28 (-7.76 %) | 3331.73 (-10.07 %) | 3654.48 (-1.36 %) | 3452.53 (-6.81 %) | 3628.65 (-2.06 %) |
| sg13g2_ci | yes | fall | 500 | 3913.74 | 3600.07 (-8.01 %) | 3480.98 (-11.06 %) | 3802.72 (-2.84 %) | 3623.48 (-7.42 %) | 3804.12 (-2.80 %) |
| sg13g2_fanout_buf8 | yes | rise | 5 | 24.34 | 25.25 (+3.74 %) | 25.25 (+3.74 %) | 25.25 (+3.74 %) | 25.25 (+3.74 %) | 25.25 (+3.74 %) |
| sg13g2_fanout_buf8 | yes | fall | 5 | 29.88 | 31.30 (+4.74 %) | 31.30 (+4.74 %) | 31.30 (+4.74 %) | 31.30 (+4.74 %) | 31.30 (+4.74 %) |
| sg13g2_fanout_buf8 | yes | rise | 20 | 30.73 | 31.66 (+3.02 %) | 31.66 (+3.02 %) | 31.66 (+3.02 %) | 31.66 (+3.02 %) | 31.66 (+3.02 %) |
| sg13g2_fanout_buf8 | yes | fall | 20 | 35.88 | 37.31 (+3.99 %) | 37.31 (+3.99 %) | 37.31 (+3.99 %) | 37.31 (+3.99 %) | 37.31 (+3.99 %) |
| sg13g2_fanout_buf8 | yes | rise | 300 | 110.13 | 110.15 (+0.01 %) | 110.15 (+0.01 %) | 110.15 (+0.01 %) | 110.15 (+0.01 %) | 110.15 (+0.01 %) |
| sg13g2_fanout_buf8 | yes | fall | 300 | 114.11 | 114.27 (+0.14 %) | 114.27 (+0.14 %) | 114.27 (+0.14 %) | 114.27 (+0.14 %) | 114.27 (+0.14 %) |
| sg13g2_fanout_buf8 | yes | rise | 1500 | 231.43 | 227.86 (-1.55 %) | 227.86 (-1.55 %) | 227.86 (-1.55 %) | 227.85 (-1.55 %) | 227.85 (-1.55 %) |
| sg13g2_fanout_buf8 | yes | fall | 1500 | 218.06 | 214.73 (-1.53 %) | 214.73 (-1.53 %) | 214.73 (-1.53 %) | 214.73 (-1.53 %) | 214.73 (-1.53 %) |
| sg13g2_fanout_chain | yes | rise | 20 | 62.92 | 64.15 (+1.96 %) | 64.15 (+1.96 %) | 64.15 (+1.96 %) | 64.06 (+1.82 %) | 64.06 (+1.82 %) |
| sg13g2_fanout_chain | yes | fall | 20 | 85.26 | 86.99 (+2.03 %) | 86.99 (+2.03 %) | 86.99 (+2.03 %) | 87.31 (+2.41 %) | 87.31 (+2.41 %) |
| sg13g2_fanout_chain | yes | rise | 1500 | 216.39 | 218.26 (+0.86 %) | 218.26 (+0.86 %) | 218.26 (+0.86 %) | 206.04 (-4.78 %) | 206.04 (-4.78 %) |
| sg13g2_fanout_chain | yes | fall | 1500 | 210.72 | 214.94 (+2.01 %) | 214.94 (+2.01 %) | 214.94 (+2.01 %) | 204.28 (-3.05 %) | 204.28 (-3.05 %) |
| sg13g2_fanout_inv1 | yes | rise | 5 | 13.81 | 15.08 (+9.20 %) | 15.08 (+9.20 %) | 15.08 (+9.20 %) | 15.08 (+9.20 %) | 15.08 (+9.20 %) |
| sg13g2_fanout_inv1 | yes | fall | 5 | 15.98 | 17.54 (+9.73 %) | 17.54 (+9.73 %) | 17.54 (+9.73 %) | 17.54 (+9.73 %) | 17.54 (+9.73 %) |
| sg13g2_fanout_inv1 | yes | rise | 20 | 20.04 | 21.31 (+6.38 %) | 21.31 (+6.38 %) | 21.31 (+6.38 %) | 21.31 (+6.38 %) | 21.31 (+6.38 %) |
| sg13g2_fanout_inv1 | yes | fall | 20 | 21.90 | 23.43 (+6.97 %) | 23.43 (+6.97 %) | 23.43 (+6.97 %) | 23.43 (+6.97 %) | 23.43 (+6.97 %) |
| sg13g2_fanout_inv1 | yes | rise | 300 | 73.72 | 75.74 (+2.74 %) | 75.74 (+2.74 %) | 75.74 (+2.74 %) | 75.74 (+2.74 %) | 75.74 (+2.74 %) |
| sg13g2_fanout_inv1 | yes | fall | 300 | 72.66 | 74.21 (+2.14 %) | 74.21 (+2.14 %) | 74.21 (+2.14 %) | 74.21 (+2.14 %) | 74.21 (+2.14 %) |
| sg13g2_fanout_inv1 | yes | rise | 1500 | 148.62 | 148.20 (-0.28 %) | 148.20 (-0.28 %) | 148.20 (-0.28 %) | 148.20 (-0.28 %) | 148.20 (-0.28 %) |
| sg13g2_fanout_inv1 | yes | fall | 1500 | 127.60 | 126.11 (-1.17 %) | 126.11 (-1.17 %) | 126.11 (-1.17 %) | 126.11 (-1.17 %) | 126.11 (-1.17 %) |
| sg13g2_fanout_inv4 | yes | rise | 5 | 29.96 | 32.89 (+9.76 %) | 32.89 (+9.76 %) | 32.89 (+9.76 %) | 32.89 (+9.76 %) | 32.89 (+9.76 %) |
| sg13g2_fanout_inv4 | yes | fall | 5 | 37.41 | 40.18 (+7.42 %) | 40.18 (+7.42 %) | 40.18 (+7.42 %) | 40.18 (+7.42 %) | 40.18 (+7.42 %) |
| sg13g2_fanout_inv4 | yes | rise | 20 | 36.44 | 39.38 (+8.08 %) | 39.38 (+8.08 %) | 39.38 (+8.08 %) | 39.38 (+8.08 %) | 39.38 (+8.08 %) |
| sg13g2_fanout_inv4 | yes | fall | 20 | 43.49 | 46.27 (+6.39 %) | 46.27 (+6.39 %) | 46.27 (+6.39 %) | 46.27 (+6.39 %) | 46.27 (+6.39 %) |
| sg13g2_fanout_inv4 | yes | rise | 300 | 127.38 | 128.75 (+1.07 %) | 128.75 (+1.07 %) | 128.75 (+1.07 %) | 128.75 (+1.07 %) | 128.75 (+1.07 %) |
| sg13g2_fanout_inv4 | yes | fall | 300 | 133.87 | 133.57 (-0.22 %) | 133.57 (-0.22 %) | 133.57 (-0.22 %) | 133.57 (-0.22 %) | 133.57 (-0.22 %) |
| sg13g2_fanout_inv4 | yes | rise | 1500 | 281.68 | 273.29 (-2.98 %) | 273.29 (-2.98 %) | 273.29 (-2.98 %) | 273.29 (-2.98 %) | 273.29 (-2.98 %) |
| sg13g2_fanout_inv4 | yes | fall | 1500 | 270.22 | 259.72 (-3.89 %) | 259.72 (-3.89 %) | 259.72 (-3.89 %) | 259.72 (-3.89 %) | 259.72 (-3.89 %) |
| sg13g2_fanout_inv_xor8 | yes | rise | 5 | 46.37 | 48.99 (+5.64 %) | 48.99 (+5.64 %) | 48.99 (+5.64 %) | 48.99 (+5.64 %) | 48.99 (+5.64 %) |
| sg13g2_fanout_inv_xor8 | yes | fall | 5 | 65.28 | 63.88 (-2.14 %) | 63.88 (-2.14 %) | 63.88 (-2.14 %) | 63.88 (-2.14 %) | 63.88 (-2.14 %) |
| sg13g2_fanout_mixed | yes | rise | 5 | 21.46 | 22.50 (+4.82 %) | 22.50 (+4.82 %) | 22.50 (+4.82 %) | 22.50 (+4.82 %) | 22.50 (+4.82 %) |
| sg13g2_fanout_mixed | yes | fall | 5 | 25.70 | 27.60 (+7.40 %) | 27.60 (+7.40 %) | 27.60 (+7.40 %) | 27.60 (+7.40 %) | 27.60 (+7.40 %) |
| sg13g2_fanout_mixed | yes | rise | 20 | 27.82 | 28.87 (+3.79 %) | 28.87 (+3.79 %) | 28.87 (+3.79 %) | 28.87 (+3.79 %) | 28.87 (+3.79 %) |
| sg13g2_fanout_mixed | yes | fall | 20 | 31.64 | 33.57 (+6.11 %) | 33.57 (+6.11 %) | 33.57 (+6.11 %) | 33.57 (+6.11 %) | 33.57 (+6.11 %) |
| sg13g2_fanout_mixed | yes | rise | 300 | 102.28 | 102.61 (+0.33 %) | 102.61 (+0.33 %) | 102.61 (+0.33 %) | 102.62 (+0.33 %) | 102.62 (+0.33 %) |
| sg13g2_fanout_mixed | yes | fall | 300 | 103.39 | 105.87 (+2.41 %) | 105.87 (+2.41 %) | 105.87 (+2.41 %) | 105.87 (+2.41 %) | 105.87 (+2.41 %) |
| sg13g2_fanout_mixed | yes | rise | 1500 | 214.90 | 209.81 (-2.36 %) | 209.81 (-2.36 %) | 209.81 (-2.36 %) | 209.81 (-2.36 %) | 209.81 (-2.36 %) |
| sg13g2_fanout_mixed | yes | fall | 1500 | 194.91 | 195.32 (+0.21 %) | 195.32 (+0.21 %) | 195.32 (+0.21 %) | 195.32 (+0.21 %) | 195.32 (+0.21 %) |
| sg13g2_fanout_mux16 | yes | rise | 20 | 354.06 | 333.40 (-5.84 %) | 333.40 (-5.84 %) | 333.40 (-5.84 %) | 333.39 (-5.84 %) | 333.39 (-5.84 %) |
| sg13g2_fanout_mux16 | yes | fall | 20 | 242.65 | 234.86 (-3.21 %) | 234.86 (-3.21 %) | 234.86 (-3.21 %) | 234.86 (-3.21 %) | 234.86 (-3.21 %) |
| sg13g2_fanout_mux16 | yes | rise | 300 | 465.07 | 444.45 (-4.43 %) | 444.45 (-4.43 %) | 444.45 (-4.43 %) | 444.46 (-4.43 %) | 444.46 (-4.43 %) |
| sg13g2_fanout_mux16 | yes | fall | 300 | 364.11 | 356.36 (-2.13 %) | 356.36 (-2.13 %) | 356.36 (-2.13 %) | 356.36 (-2.13 %) | 356.36 (-2.13 %) |
| sg13g2_fanout_nand2 | yes | rise | 5 | 61.56 | 65.29 (+6.06 %) | 65.29 (+6.06 %) | 65.29 (+6.06 %) | 65.29 (+6.06 %) | 65.29 (+6.06 %) |
| sg13g2_fanout_nand2 | yes | fall | 5 | 41.99 | 44.57 (+6.12 %) | 44.57 (+6.12 %) | 44.57 (+6.12 %) | 44.57 (+6.12 %) | 44.57 (+6.12 %) |
| sg13g2_fanout_nand2 | yes | rise | 20 | 66.62 | 70.40 (+5.67 %) | 70.40 (+5.67 %) | 70.40 (+5.67 %) | 70.40 (+5.67 %) | 70.40 (+5.67 %) |
| sg13g2_fanout_nand2 | yes | fall | 20 | 48.19 | 50.76 (+5.33 %) | 50.76 (+5.33 %) | 50.76 (+5.33 %) | 50.76 (+5.33 %) | 50.76 (+5.33 %) |
| sg13g2_fanout_nand2 | yes | rise | 300 | 163.13 | 164.99 (+1.14 %) | 164.99 (+1.14 %) | 164.99 (+1.14 %) | 164.99 (+1.14 %) | 164.99 (+1.14 %) |
| sg13g2_fanout_nand2 | yes | fall | 300 | 141.47 | 141.75 (+0.19 %) | 141.75 (+0.19 %) | 141.75 (+0.19 %) | 141.75 (+0.19 %) | 141.75 (+0.19 %) |
| sg13g2_fanout_nand2 | yes | rise | 1500 | 350.07 | 341.40 (-2.48 %) | 341.40 (-2.48 %) | 341.40 (-2.48 %) | 341.40 (-2.48 %) | 341.40 (-2.48 %) |
| sg13g2_fanout_nand2 | yes | fall | 1500 | 282.51 | 273.54 (-3.17 %) | 273.54 (-3.17 %) | 273.54 (-3.17 %) | 273.54 (-3.17 %) | 273.54 (-3.17 %) |
| sg13g2_fanout_nand2_inv16 | yes | rise | 20 | 413.24 | 372.95 (-9.75 %) | 372.95 (-9.75 %) | 372.95 (-9.75 %) | 372.96 (-9.75 %) | 372.96 (-9.75 %) |
| sg13g2_fanout_nand2_inv16 | yes | fall | 20 | 269.85 | 258.02 (-4.38 %) | 258.02 (-4.38 %) | 258.02 (-4.38 %) | 258.03 (-4.38 %) | 258.03 (-4.38 %) |
| sg13g2_fanout_nand2_inv16 | yes | rise | 1500 | 1004.77 | 920.83 (-8.35 %) | 920.83 (-8.35 %) | 920.83 (-8.35 %) | 920.83 (-8.35 %) | 920.83 (-8.35 %) |
| sg13g2_fanout_nand2_inv16 | yes | fall | 1500 | 849.56 | 798.67 (-5.99 %) | 798.67 (-5.99 %) | 798.67 (-5.99 %) | 798.67 (-5.99 %) | 798.67 (-5.99 %) |
| sg13g2_fanout_nand2_inv8 | yes | rise | 20 | 201.10 | 200.42 (-0.34 %) | 200.42 (-0.34 %) | 200.42 (-0.34 %) | 200.42 (-0.34 %) | 200.42 (-0.34 %) |
| sg13g2_fanout_nand2_inv8 | yes | fall | 20 | 139.73 | 139.85 (+0.09 %) | 139.85 (+0.09 %) | 139.85 (+0.09 %) | 139.85 (+0.09 %) | 139.85 (+0.09 %) |
| sg13g2_fanout_nand2_inv8 | yes | rise | 1500 | 701.18 | 660.16 (-5.85 %) | 660.16 (-5.85 %) | 660.16 (-5.85 %) | 660.16 (-5.85 %) | 660.16 (-5.85 %) |
| sg13g2_fanout_nand2_inv8 | yes | fall | 1500 | 593.31 | 568.65 (-4.16 %) | 568.65 (-4.16 %) | 568.65 (-4.16 %) | 568.65 (-4.16 %) | 568.65 (-4.16 %) |
| sg13g2_fanout_nand2_xor16 | yes | rise | 5 | 308.53 | 313.56 (+1.63 %) | 313.56 (+1.63 %) | 313.56 (+1.63 %) | 313.56 (+1.63 %) | 313.56 (+1.63 %) |
| sg13g2_fanout_nand2_xor16 | yes | fall | 5 | 247.30 | 227.59 (-7.97 %) | 227.59 (-7.97 %) | 227.59 (-7.97 %) | 227.59 (-7.97 %) | 227.59 (-7.97 %) |
| sg13g2_fanout_nand2_xor16 | yes | rise | 1500 | 856.73 | 854.06 (-0.31 %) | 854.06 (-0.31 %) | 854.06 (-0.31 %) | 854.06 (-0.31 %) | 854.06 (-0.31 %) |
| sg13g2_fanout_nand2_xor16 | yes | fall | 1500 | 812.76 | 761.16 (-6.35 %) | 761.16 (-6.35 %) | 761.16 (-6.35 %) | 761.15 (-6.35 %) | 761.15 (-6.35 %) |
| sg13g2_fanout_xor2 | yes | rise | 5 | 50.51 | 52.66 (+4.26 %) | 52.66 (+4.26 %) | 52.66 (+4.26 %) | 52.66 (+4.26 %) | 52.66 (+4.26 %) |
| sg13g2_fanout_xor2 | yes | fall | 5 | 68.78 | 71.10 (+3.36 %) | 71.10 (+3.36 %) | 71.10 (+3.36 %) | 71.10 (+3.36 %) | 71.10 (+3.36 %) |
| sg13g2_fanout_xor2 | yes | rise | 20 | 55.42 | 57.64 (+3.99 %) | 57.64 (+3.99 %) | 57.64 (+3.99 %) | 57.64 (+3.99 %) | 57.64 (+3.99 %) |
| sg13g2_fanout_xor2 | yes | fall | 20 | 74.57 | 76.85 (+3.06 %) | 76.85 (+3.06 %) | 76.85 (+3.06 %) | 76.85 (+3.05 %) | 76.85 (+3.05 %) |
| sg13g2_fanout_xor2 | yes | rise | 300 | 145.85 | 147.44 (+1.09 %) | 147.44 (+1.09 %) | 147.44 (+1.09 %) | 147.45 (+1.10 %) | 147.45 (+1.10 %) |
| sg13g2_fanout_xor2 | yes | fall | 300 | 148.65 | 150.15 (+1.00 %) | 150.15 (+1.00 %) | 150.15 (+1.00 %) | 150.14 (+1.00 %) | 150.14 (+1.00 %) |
| sg13g2_fanout_xor2 | yes | rise | 1500 | 305.46 | 302.66 (-0.92 %) | 302.66 (-0.92 %) | 302.66 (-0.92 %) | 302.66 (-0.92 %) | 302.66 (-0.92 %) |
| sg13g2_fanout_xor2 | yes | fall | 1500 | 257.07 | 254.12 (-1.15 %) | 254.12 (-1.15 %) | 254.12 (-1.15 %) | 254.12 (-1.15 %) | 254.12 (-1.15 %) |
| sg13g2_fanout_xor2_inv4 | yes | rise | 5 | 183.78 | 183.06 (-0.39 %) | 183.06 (-0.39 %) | 183.06 (-0.39 %) | 183.06 (-0.39 %) | 183.06 (-0.39 %) |
| sg13g2_fanout_xor2_inv4 | yes | fall | 5 | 126.89 | 130.27 (+2.66 %) | 130.27 (+2.66 %) | 130.27 (+2.66 %) | 130.27 (+2.66 %) | 130.27 (+2.66 %) |
| sg13g2_fanout_xor2_inv4 | yes | rise | 20 | 190.49 | 189.79 (-0.37 %) | 189.79 (-0.37 %) | 189.79 (-0.37 %) | 189.79 (-0.37 %) | 189.79 (-0.37 %) |
| sg13g2_fanout_xor2_inv4 | yes | fall | 20 | 130.34 | 133.86 (+2.70 %) | 133.86 (+2.70 %) | 133.86 (+2.70 %) | 133.86 (+2.70 %) | 133.86 (+2.70 %) |
| sg13g2_fanout_xor2_inv4 | yes | rise | 300 | 272.43 | 271.84 (-0.22 %) | 271.84 (-0.22 %) | 271.84 (-0.22 %) | 271.84 (-0.22 %) | 271.84 (-0.22 %) |
| sg13g2_fanout_xor2_inv4 | yes | fall | 300 | 212.80 | 215.89 (+1.45 %) | 215.89 (+1.45 %) | 215.89 (+1.45 %) | 215.89 (+1.45 %) | 215.89 (+1.45 %) |
| sg13g2_fanout_xor2_inv4 | yes | rise | 1500 | 417.76 | 417.09 (-0.16 %) | 417.09 (-0.16 %) | 417.09 (-0.16 %) | 417.09 (-0.16 %) | 417.09 (-0.16 %) |
| sg13g2_fanout_xor2_inv4 | yes | fall | 1500 | 346.76 | 348.66 (+0.55 %) | 348.66 (+0.55 %) | 348.66 (+0.55 %) | 348.66 (+0.55 %) | 348.66 (+0.55 %) |
| sg13g2_merge | no | rise | 20 | 3269.94 | 3025.08 (-7.49 %) | 2904.29 (-11.18 %) | 3261.64 (-0.25 %) | 3081.85 (-5.75 %) | 3201.05 (-2.11 %) |
| sg13g2_merge | no | fall | 20 | 3666.69 | 3412.88 (-6.92 %) | 3331.59 (-9.14 %) | 3592.65 (-2.02 %) | 3507.75 (-4.33 %) | 3623.76 (-1.17 %) |
| sg13g2_merge | no | rise | 500 | 3488.35 | 3245.77 (-6.95 %) | 3124.99 (-10.42 %) | 3482.77 (-0.16 %) | 3252.49 (-6.76 %) | 3418.85 (-1.99 %) |
| sg13g2_merge | no | fall | 500 | 3874.89 | 3622.31 (-6.52 %) | 3541.03 (-8.62 %) | 3805.22 (-1.80 %) | 3667.68 (-5.35 %) | 3831.64 (-1.12 %) |
| sg13g2_mixed | yes | rise | 20 | 2897.51 | 2777.69 (-4.14 %) | 2779.41 (-4.08 %) | 2815.28 (-2.84 %) | 2886.52 (-0.38 %) | 2966.48 (+2.38 %) |
| sg13g2_mixed | yes | fall | 20 | 2653.78 | 2522.52 (-4.95 %) | 2523.24 (-4.92 %) | 2610.82 (-1.62 %) | 2592.45 (-2.31 %) | 2663.66 (+0.37 %) |
| sg13g2_mixed | yes | rise | 500 | 3019.53 | 2896.07 (-4.09 %) | 2897.79 (-4.03 %) | 2933.75 (-2.84 %) | 2995.04 (-0.81 %) | 3085.85 (+2.20 %) |
| sg13g2_mixed | yes | fall | 500 | 2776.58 | 2641.99 (-4.85 %) | 2642.71 (-4.82 %) | 2729.76 (-1.69 %) | 2699.14 (-2.79 %) | 2784.14 (+0.27 %) |

### The stage where the error grows most

Each entry is the stage whose gate and wire add most to the error at the path's end, with the error that it adds in ps.

| path | input | slew ps | OpenSTA elmore | OpenSTA two pole | OpenSTA arnoldi | MVTM | current source |
|---|---|---|---|---|---|---|---|
| sg13g2_ci | rise | 20 | u6 nand2_1 -114.67 | u6 nand2_1 -175.62 | u1 inv_2 +44.12 | u6 nand2_1 -68.25 | u3 xor2_1 -20.90 |
| sg13g2_ci | fall | 20 | u6 nand2_1 -114.57 | u6 nand2_1 -205.29 | u6 nand2_1 -78.71 | u6 nand2_1 -113.61 | u6 nand2_1 -61.26 |
| sg13g2_ci | rise | 500 | u6 nand2_1 -114.67 | u6 nand2_1 -175.62 | u1 inv_2 +44.95 | u6 nand2_1 -68.25 | u3 xor2_1 -20.95 |
| sg13g2_ci | fall | 500 | u6 nand2_1 -114.57 | u6 nand2_1 -205.29 | u6 nand2_1 -78.71 | u6 nand2_1 -113.61 | u6 nand2_1 -61.26 |
| sg13g2_fanout_buf8 | rise | 5 | u1 inv_2 +0.91 | u1 inv_2 +0.91 | u1 inv_2 +0.91 | u1 inv_2 +0.91 | u1 inv_2 +0.91 |
| sg13g2_fanout_buf8 | fall | 5 | u1 inv_2 +1.42 | u1 inv_2 +1.42 | u1 inv_2 +1.42 | u1 inv_2 +1.42 | u1 inv_2 +1.42 |
| sg13g2_fanout_buf8 | rise | 20 | u1 inv_2 +0.93 | u1 inv_2 +0.93 | u1 inv_2 +0.93 | u1 inv_2 +0.93 | u1 inv_2 +0.93 |
| sg13g2_fanout_buf8 | fall | 20 | u1 inv_2 +1.43 | u1 inv_2 +1.43 | u1 inv_2 +1.43 | u1 inv_2 +1.43 | u1 inv_2 +1.43 |
| sg13g2_fanout_buf8 | rise | 300 | u1 inv_2 +0.01 | u1 inv_2 +0.01 | u1 inv_2 +0.01 | u1 inv_2 +0.01 | u1 inv_2 +0.01 |
| sg13g2_fanout_buf8 | fall | 300 | u1 inv_2 +0.16 | u1 inv_2 +0.16 | u1 inv_2 +0.16 | u1 inv_2 +0.16 | u1 inv_2 +0.16 |
| sg13g2_fanout_buf8 | rise | 1500 | u1 inv_2 -3.58 | u1 inv_2 -3.58 | u1 inv_2 -3.58 | u1 inv_2 -3.58 | u1 inv_2 -3.58 |
| sg13g2_fanout_buf8 | fall | 1500 | u1 inv_2 -3.33 | u1 inv_2 -3.33 | u1 inv_2 -3.33 | u1 inv_2 -3.33 | u1 inv_2 -3.33 |
| sg13g2_fanout_chain | rise | 20 | u2 nand2_1 +1.03 | u2 nand2_1 +1.03 | u2 nand2_1 +1.03 | u2 nand2_1 +0.94 | u2 nand2_1 +0.94 |
| sg13g2_fanout_chain | fall | 20 | u2 nand2_1 +1.46 | u2 nand2_1 +1.46 | u2 nand2_1 +1.46 | u2 nand2_1 +1.78 | u2 nand2_1 +1.78 |
| sg13g2_fanout_chain | rise | 1500 | u2 nand2_1 +3.10 | u2 nand2_1 +3.10 | u2 nand2_1 +3.10 | u2 nand2_1 -9.11 | u2 nand2_1 -9.11 |
| sg13g2_fanout_chain | fall | 1500 | u2 nand2_1 +5.11 | u2 nand2_1 +5.11 | u2 nand2_1 +5.11 | u2 nand2_1 -5.55 | u2 nand2_1 -5.55 |
| sg13g2_fanout_inv1 | rise | 5 | u1 inv_2 +1.27 | u1 inv_2 +1.27 | u1 inv_2 +1.27 | u1 inv_2 +1.27 | u1 inv_2 +1.27 |
| sg13g2_fanout_inv1 | fall | 5 | u1 inv_2 +1.55 | u1 inv_2 +1.55 | u1 inv_2 +1.55 | u1 inv_2 +1.55 | u1 inv_2 +1.55 |
| sg13g2_fanout_inv1 | rise | 20 | u1 inv_2 +1.28 | u1 inv_2 +1.28 | u1 inv_2 +1.28 | u1 inv_2 +1.28 | u1 inv_2 +1.28 |
| sg13g2_fanout_inv1 | fall | 20 | u1 inv_2 +1.53 | u1 inv_2 +1.53 | u1 inv_2 +1.53 | u1 inv_2 +1.53 | u1 inv_2 +1.53 |
| sg13g2_fanout_inv1 | rise | 300 | u1 inv_2 +2.02 | u1 inv_2 +2.02 | u1 inv_2 +2.02 | u1 inv_2 +2.02 | u1 inv_2 +2.02 |
| sg13g2_fanout_inv1 | fall | 300 | u1 inv_2 +1.55 | u1 inv_2 +1.55 | u1 inv_2 +1.55 | u1 inv_2 +1.55 | u1 inv_2 +1.55 |
| sg13g2_fanout_inv1 | rise | 1500 | u1 inv_2 -0.42 | u1 inv_2 -0.42 | u1 inv_2 -0.42 | u1 inv_2 -0.42 | u1 inv_2 -0.42 |
| sg13g2_fanout_inv1 | fall | 1500 | u1 inv_2 -1.49 | u1 inv_2 -1.49 | u1 inv_2 -1.49 | u1 inv_2 -1.49 | u1 inv_2 -1.49 |
| sg13g2_fanout_inv4 | rise | 5 | u1 inv_2 +2.93 | u1 inv_2 +2.93 | u1 inv_2 +2.93 | u1 inv_2 +2.93 | u1 inv_2 +2.93 |
| sg13g2_fanout_inv4 | fall | 5 | u1 inv_2 +2.78 | u1 inv_2 +2.78 | u1 inv_2 +2.78 | u1 inv_2 +2.78 | u1 inv_2 +2.78 |
| sg13g2_fanout_inv4 | rise | 20 | u1 inv_2 +2.94 | u1 inv_2 +2.94 | u1 inv_2 +2.94 | u1 inv_2 +2.94 | u1 inv_2 +2.94 |
| sg13g2_fanout_inv4 | fall | 20 | u1 inv_2 +2.78 | u1 inv_2 +2.78 | u1 inv_2 +2.78 | u1 inv_2 +2.78 | u1 inv_2 +2.78 |
| sg13g2_fanout_inv4 | rise | 300 | u1 inv_2 +1.36 | u1 inv_2 +1.36 | u1 inv_2 +1.36 | u1 inv_2 +1.36 | u1 inv_2 +1.36 |
| sg13g2_fanout_inv4 | fall | 300 | u1 inv_2 -0.30 | u1 inv_2 -0.30 | u1 inv_2 -0.30 | u1 inv_2 -0.30 | u1 inv_2 -0.30 |
| sg13g2_fanout_inv4 | rise | 1500 | u1 inv_2 -8.39 | u1 inv_2 -8.39 | u1 inv_2 -8.39 | u1 inv_2 -8.39 | u1 inv_2 -8.39 |
| sg13g2_fanout_inv4 | fall | 1500 | u1 inv_2 -10.50 | u1 inv_2 -10.50 | u1 inv_2 -10.50 | u1 inv_2 -10.50 | u1 inv_2 -10.50 |
| sg13g2_fanout_inv_xor8 | rise | 5 | u1 inv_2 +2.62 | u1 inv_2 +2.62 | u1 inv_2 +2.62 | u1 inv_2 +2.62 | u1 inv_2 +2.62 |
| sg13g2_fanout_inv_xor8 | fall | 5 | u1 inv_2 -1.40 | u1 inv_2 -1.40 | u1 inv_2 -1.40 | u1 inv_2 -1.40 | u1 inv_2 -1.40 |
| sg13g2_fanout_mixed | rise | 5 | u1 inv_2 +1.04 | u1 inv_2 +1.04 | u1 inv_2 +1.04 | u1 inv_2 +1.03 | u1 inv_2 +1.03 |
| sg13g2_fanout_mixed | fall | 5 | u1 inv_2 +1.90 | u1 inv_2 +1.90 | u1 inv_2 +1.90 | u1 inv_2 +1.90 | u1 inv_2 +1.90 |
| sg13g2_fanout_mixed | rise | 20 | u1 inv_2 +1.06 | u1 inv_2 +1.06 | u1 inv_2 +1.06 | u1 inv_2 +1.06 | u1 inv_2 +1.06 |
| sg13g2_fanout_mixed | fall | 20 | u1 inv_2 +1.93 | u1 inv_2 +1.93 | u1 inv_2 +1.93 | u1 inv_2 +1.93 | u1 inv_2 +1.93 |
| sg13g2_fanout_mixed | rise | 300 | u1 inv_2 +0.34 | u1 inv_2 +0.34 | u1 inv_2 +0.34 | u1 inv_2 +0.34 | u1 inv_2 +0.34 |
| sg13g2_fanout_mixed | fall | 300 | u1 inv_2 +2.49 | u1 inv_2 +2.49 | u1 inv_2 +2.49 | u1 inv_2 +2.49 | u1 inv_2 +2.49 |
| sg13g2_fanout_mixed | rise | 1500 | u1 inv_2 -5.08 | u1 inv_2 -5.08 | u1 inv_2 -5.08 | u1 inv_2 -5.08 | u1 inv_2 -5.08 |
| sg13g2_fanout_mixed | fall | 1500 | u1 inv_2 +0.41 | u1 inv_2 +0.41 | u1 inv_2 +0.41 | u1 inv_2 +0.41 | u1 inv_2 +0.41 |
| sg13g2_fanout_mux16 | rise | 20 | u1 nand2_1 -20.66 | u1 nand2_1 -20.66 | u1 nand2_1 -20.66 | u1 nand2_1 -20.66 | u1 nand2_1 -20.66 |
| sg13g2_fanout_mux16 | fall | 20 | u1 nand2_1 -7.79 | u1 nand2_1 -7.79 | u1 nand2_1 -7.79 | u1 nand2_1 -7.79 | u1 nand2_1 -7.79 |
| sg13g2_fanout_mux16 | rise | 300 | u1 nand2_1 -20.62 | u1 nand2_1 -20.62 | u1 nand2_1 -20.62 | u1 nand2_1 -20.61 | u1 nand2_1 -20.61 |
| sg13g2_fanout_mux16 | fall | 300 | u1 nand2_1 -7.74 | u1 nand2_1 -7.74 | u1 nand2_1 -7.74 | u1 nand2_1 -7.74 | u1 nand2_1 -7.74 |
| sg13g2_fanout_nand2 | rise | 5 | u1 nand2_1 +3.73 | u1 nand2_1 +3.73 | u1 nand2_1 +3.73 | u1 nand2_1 +3.73 | u1 nand2_1 +3.73 |
| sg13g2_fanout_nand2 | fall | 5 | u1 nand2_1 +2.57 | u1 nand2_1 +2.57 | u1 nand2_1 +2.57 | u1 nand2_1 +2.57 | u1 nand2_1 +2.57 |
| sg13g2_fanout_nand2 | rise | 20 | u1 nand2_1 +3.78 | u1 nand2_1 +3.78 | u1 nand2_1 +3.78 | u1 nand2_1 +3.78 | u1 nand2_1 +3.78 |
| sg13g2_fanout_nand2 | fall | 20 | u1 nand2_1 +2.57 | u1 nand2_1 +2.57 | u1 nand2_1 +2.57 | u1 nand2_1 +2.57 | u1 nand2_1 +2.57 |
| sg13g2_fanout_nand2 | rise | 300 | u1 nand2_1 +1.86 | u1 nand2_1 +1.86 | u1 nand2_1 +1.86 | u1 nand2_1 +1.86 | u1 nand2_1 +1.86 |
| sg13g2_fanout_nand2 | fall | 300 | u1 nand2_1 +0.27 | u1 nand2_1 +0.27 | u1 nand2_1 +0.27 | u1 nand2_1 +0.27 | u1 nand2_1 +0.27 |
| sg13g2_fanout_nand2 | rise | 1500 | u1 nand2_1 -8.68 | u1 nand2_1 -8.68 | u1 nand2_1 -8.68 | u1 nand2_1 -8.68 | u1 nand2_1 -8.68 |
| sg13g2_fanout_nand2 | fall | 1500 | u1 nand2_1 -8.97 | u1 nand2_1 -8.97 | u1 nand2_1 -8.97 | u1 nand2_1 -8.97 | u1 nand2_1 -8.97 |
| sg13g2_fanout_nand2_inv16 | rise | 20 | u1 nand2_1 -40.28 | u1 nand2_1 -40.28 | u1 nand2_1 -40.28 | u1 nand2_1 -40.28 | u1 nand2_1 -40.28 |
| sg13g2_fanout_nand2_inv16 | fall | 20 | u1 nand2_1 -11.83 | u1 nand2_1 -11.83 | u1 nand2_1 -11.83 | u1 nand2_1 -11.83 | u1 nand2_1 -11.83 |
| sg13g2_fanout_nand2_inv16 | rise | 1500 | u1 nand2_1 -83.94 | u1 nand2_1 -83.94 | u1 nand2_1 -83.94 | u1 nand2_1 -83.94 | u1 nand2_1 -83.94 |
| sg13g2_fanout_nand2_inv16 | fall | 1500 | u1 nand2_1 -50.89 | u1 nand2_1 -50.89 | u1 nand2_1 -50.89 | u1 nand2_1 -50.89 | u1 nand2_1 -50.89 |
| sg13g2_fanout_nand2_inv8 | rise | 20 | u1 nand2_1 -0.68 | u1 nand2_1 -0.68 | u1 nand2_1 -0.68 | u1 nand2_1 -0.68 | u1 nand2_1 -0.68 |
| sg13g2_fanout_nand2_inv8 | fall | 20 | u1 nand2_1 +0.12 | u1 nand2_1 +0.12 | u1 nand2_1 +0.12 | u1 nand2_1 +0.12 | u1 nand2_1 +0.12 |
| sg13g2_fanout_nand2_inv8 | rise | 1500 | u1 nand2_1 -41.02 | u1 nand2_1 -41.02 | u1 nand2_1 -41.02 | u1 nand2_1 -41.02 | u1 nand2_1 -41.02 |
| sg13g2_fanout_nand2_inv8 | fall | 1500 | u1 nand2_1 -24.66 | u1 nand2_1 -24.66 | u1 nand2_1 -24.66 | u1 nand2_1 -24.66 | u1 nand2_1 -24.66 |
| sg13g2_fanout_nand2_xor16 | rise | 5 | u1 nand2_1 +5.03 | u1 nand2_1 +5.03 | u1 nand2_1 +5.03 | u1 nand2_1 +5.03 | u1 nand2_1 +5.03 |
| sg13g2_fanout_nand2_xor16 | fall | 5 | u1 nand2_1 -19.71 | u1 nand2_1 -19.71 | u1 nand2_1 -19.71 | u1 nand2_1 -19.71 | u1 nand2_1 -19.71 |
| sg13g2_fanout_nand2_xor16 | rise | 1500 | u1 nand2_1 -2.67 | u1 nand2_1 -2.67 | u1 nand2_1 -2.67 | u1 nand2_1 -2.66 | u1 nand2_1 -2.66 |
| sg13g2_fanout_nand2_xor16 | fall | 1500 | u1 nand2_1 -51.61 | u1 nand2_1 -51.61 | u1 nand2_1 -51.61 | u1 nand2_1 -51.61 | u1 nand2_1 -51.61 |
| sg13g2_fanout_xor2 | rise | 5 | u1 xor2_1 +2.15 | u1 xor2_1 +2.15 | u1 xor2_1 +2.15 | u1 xor2_1 +2.15 | u1 xor2_1 +2.15 |
| sg13g2_fanout_xor2 | fall | 5 | u1 xor2_1 +2.31 | u1 xor2_1 +2.31 | u1 xor2_1 +2.31 | u1 xor2_1 +2.31 | u1 xor2_1 +2.31 |
| sg13g2_fanout_xor2 | rise | 20 | u1 xor2_1 +2.21 | u1 xor2_1 +2.21 | u1 xor2_1 +2.21 | u1 xor2_1 +2.21 | u1 xor2_1 +2.21 |
| sg13g2_fanout_xor2 | fall | 20 | u1 xor2_1 +2.28 | u1 xor2_1 +2.28 | u1 xor2_1 +2.28 | u1 xor2_1 +2.28 | u1 xor2_1 +2.28 |
| sg13g2_fanout_xor2 | rise | 300 | u1 xor2_1 +1.60 | u1 xor2_1 +1.60 | u1 xor2_1 +1.60 | u1 xor2_1 +1.60 | u1 xor2_1 +1.60 |
| sg13g2_fanout_xor2 | fall | 300 | u1 xor2_1 +1.49 | u1 xor2_1 +1.49 | u1 xor2_1 +1.49 | u1 xor2_1 +1.49 | u1 xor2_1 +1.49 |
| sg13g2_fanout_xor2 | rise | 1500 | u1 xor2_1 -2.80 | u1 xor2_1 -2.80 | u1 xor2_1 -2.80 | u1 xor2_1 -2.80 | u1 xor2_1 -2.80 |
| sg13g2_fanout_xor2 | fall | 1500 | u1 xor2_1 -2.95 | u1 xor2_1 -2.95 | u1 xor2_1 -2.95 | u1 xor2_1 -2.95 | u1 xor2_1 -2.95 |
| sg13g2_fanout_xor2_inv4 | rise | 5 | u1 xor2_1 -0.73 | u1 xor2_1 -0.73 | u1 xor2_1 -0.73 | u1 xor2_1 -0.72 | u1 xor2_1 -0.72 |
| sg13g2_fanout_xor2_inv4 | fall | 5 | u1 xor2_1 +3.38 | u1 xor2_1 +3.38 | u1 xor2_1 +3.38 | u1 xor2_1 +3.38 | u1 xor2_1 +3.38 |
| sg13g2_fanout_xor2_inv4 | rise | 20 | u1 xor2_1 -0.70 | u1 xor2_1 -0.70 | u1 xor2_1 -0.70 | u1 xor2_1 -0.70 | u1 xor2_1 -0.70 |
| sg13g2_fanout_xor2_inv4 | fall | 20 | u1 xor2_1 +3.52 | u1 xor2_1 +3.52 | u1 xor2_1 +3.52 | u1 xor2_1 +3.52 | u1 xor2_1 +3.52 |
| sg13g2_fanout_xor2_inv4 | rise | 300 | u1 xor2_1 -0.59 | u1 xor2_1 -0.59 | u1 xor2_1 -0.59 | u1 xor2_1 -0.59 | u1 xor2_1 -0.59 |
| sg13g2_fanout_xor2_inv4 | fall | 300 | u1 xor2_1 +3.08 | u1 xor2_1 +3.08 | u1 xor2_1 +3.08 | u1 xor2_1 +3.08 | u1 xor2_1 +3.08 |
| sg13g2_fanout_xor2_inv4 | rise | 1500 | u1 xor2_1 -0.67 | u1 xor2_1 -0.67 | u1 xor2_1 -0.67 | u1 xor2_1 -0.67 | u1 xor2_1 -0.67 |
| sg13g2_fanout_xor2_inv4 | fall | 1500 | u1 xor2_1 +1.91 | u1 xor2_1 +1.91 | u1 xor2_1 +1.91 | u1 xor2_1 +1.91 | u1 xor2_1 +1.91 |
| sg13g2_merge | rise | 20 | u6 nand2_1 -114.57 | u6 nand2_1 -205.29 | u6 nand2_1 -78.71 | u6 nand2_1 -113.61 | u6 nand2_1 -61.26 |
| sg13g2_merge | fall | 20 | u6 nand2_1 -114.67 | u6 nand2_1 -175.62 | u2 nand2_1 -63.03 | u6 nand2_1 -68.25 | u6 nand2_1 -16.85 |
| sg13g2_merge | rise | 500 | u6 nand2_1 -114.57 | u6 nand2_1 -205.29 | u6 nand2_1 -78.71 | u6 nand2_1 -113.61 | u6 nand2_1 -61.26 |
| sg13g2_merge | fall | 500 | u6 nand2_1 -114.67 | u6 nand2_1 -175.62 | u2 nand2_1 -61.03 | u6 nand2_1 -68.25 | u6 nand2_1 -16.86 |
| sg13g2_mixed | rise | 20 | u3 inv_2 -44.93 | u3 inv_2 -46.66 | u3 inv_2 -28.00 | u2 mux2_1 +51.13 | u2 mux2_1 +69.22 |
| sg13g2_mixed | fall | 20 | u5 xor2_1 -58.26 | u5 xor2_1 -61.46 | u5 xor2_1 -44.51 | u5 xor2_1 -36.84 | u2 mux2_1 +37.57 |
| sg13g2_mixed | rise | 500 | u3 inv_2 -44.93 | u3 inv_2 -46.65 | u3 inv_2 -28.00 | u2 mux2_1 +50.94 | u2 mux2_1 +68.86 |
| sg13g2_mixed | fall | 500 | u5 xor2_1 -58.25 | u5 xor2_1 -61.45 | u5 xor2_1 -44.51 | u5 xor2_1 -36.83 | u2 mux2_1 +37.22 |

### SDF read-back

OpenSTA wrote each path's SDF under dmp_ceff_elmore (`write_sdf -digits 6`), and a fresh OpenSTA read the netlist with the SDF and no SPEF.

| path | slew ps | input | arrival ps | read back ps | difference ps |
|---|---|---|---|---|---|
| sg13g2_ci | 20 | rise | 3196.5610 | 3196.5610 | +0.0000 |
| sg13g2_ci | 20 | fall | 3390.6390 | 3390.6390 | +0.0000 |
| sg13g2_ci | 500 | rise | 3417.2760 | 3417.2760 | +0.0000 |
| sg13g2_ci | 500 | fall | 3600.0650 | 3600.0670 | +0.0020 |
| sg13g2_fanout_buf8 | 5 | rise | 25.2460 | 25.2460 | +0.0000 |
| sg13g2_fanout_buf8 | 5 | fall | 31.3010 | 31.3010 | +0.0000 |
| sg13g2_fanout_buf8 | 20 | rise | 31.6590 | 31.6590 | +0.0000 |
| sg13g2_fanout_buf8 | 20 | fall | 37.3090 | 37.3090 | +0.0000 |
| sg13g2_fanout_buf8 | 300 | rise | 110.1460 | 110.1460 | +0.0000 |
| sg13g2_fanout_buf8 | 300 | fall | 114.2690 | 114.2690 | +0.0000 |
| sg13g2_fanout_buf8 | 1500 | rise | 227.8550 | 227.8550 | +0.0000 |
| sg13g2_fanout_buf8 | 1500 | fall | 214.7320 | 214.7320 | +0.0000 |
| sg13g2_fanout_chain | 20 | rise | 64.1520 | 64.1520 | +0.0000 |
| sg13g2_fanout_chain | 20 | fall | 86.9910 | 86.9910 | +0.0000 |
| sg13g2_fanout_chain | 1500 | rise | 218.2610 | 218.2610 | +0.0000 |
| sg13g2_fanout_chain | 1500 | fall | 214.9430 | 214.9430 | +0.0000 |
| sg13g2_fanout_inv1 | 5 | rise | 15.0780 | 15.0780 | +0.0000 |
| sg13g2_fanout_inv1 | 5 | fall | 17.5370 | 17.5370 | +0.0000 |
| sg13g2_fanout_inv1 | 20 | rise | 21.3130 | 21.3130 | +0.0000 |
| sg13g2_fanout_inv1 | 20 | fall | 23.4300 | 23.4300 | +0.0000 |
| sg13g2_fanout_inv1 | 300 | rise | 75.7410 | 75.7410 | +0.0000 |
| sg13g2_fanout_inv1 | 300 | fall | 74.2130 | 74.2130 | +0.0000 |
| sg13g2_fanout_inv1 | 1500 | rise | 148.1990 | 148.1990 | +0.0000 |
| sg13g2_fanout_inv1 | 1500 | fall | 126.1070 | 126.1070 | +0.0000 |
| sg13g2_fanout_inv4 | 5 | rise | 32.8860 | 32.8860 | +0.0000 |
| sg13g2_fanout_inv4 | 5 | fall | 40.1810 | 40.1810 | +0.0000 |
| sg13g2_fanout_inv4 | 20 | rise | 39.3800 | 39.3800 | +0.0000 |
| sg13g2_fanout_inv4 | 20 | fall | 46.2700 | 46.2700 | +0.0000 |
| sg13g2_fanout_inv4 | 300 | rise | 128.7450 | 128.7450 | +0.0000 |
| sg13g2_fanout_inv4 | 300 | fall | 133.5740 | 133.5740 | +0.0000 |
| sg13g2_fanout_inv4 | 1500 | rise | 273.2870 | 273.2870 | +0.0000 |
| sg13g2_fanout_inv4 | 1500 | fall | 259.7190 | 259.7190 | +0.0000 |
| sg13g2_fanout_inv_xor8 | 5 | rise | 48.9860 | 48.9860 | +0.0000 |
| sg13g2_fanout_inv_xor8 | 5 | fall | 63.8770 | 63.8770 | +0.0000 |
| sg13g2_fanout_mixed | 5 | rise | 22.4990 | 22.4990 | +0.0000 |
| sg13g2_fanout_mixed | 5 | fall | 27.5990 | 27.5990 | +0.0000 |
| sg13g2_fanout_mixed | 20 | rise | 28.8740 | 28.8740 | +0.0000 |
| sg13g2_fanout_mixed | 20 | fall | 33.5730 | 33.5730 | +0.0000 |
| sg13g2_fanout_mixed | 300 | rise | 102.6150 | 102.6150 | +0.0000 |
| sg13g2_fanout_mixed | 300 | fall | 105.8730 | 105.8730 | +0.0000 |
| sg13g2_fanout_mixed | 1500 | rise | 209.8140 | 209.8140 | +0.0000 |
| sg13g2_fanout_mixed | 1500 | fall | 195.3230 | 195.3230 | +0.0000 |
| sg13g2_fanout_mux16 | 20 | rise | 333.3950 | 333.3950 | +0.0000 |
| sg13g2_fanout_mux16 | 20 | fall | 234.8590 | 234.8590 | +0.0000 |
| sg13g2_fanout_mux16 | 300 | rise | 444.4550 | 444.4550 | +0.0000 |
| sg13g2_fanout_mux16 | 300 | fall | 356.3630 | 356.3630 | +0.0000 |
| sg13g2_fanout_nand2 | 5 | rise | 65.2880 | 65.2880 | +0.0000 |
| sg13g2_fanout_nand2 | 5 | fall | 44.5650 | 44.5650 | +0.0000 |
| sg13g2_fanout_nand2 | 20 | rise | 70.4000 | 70.4000 | +0.0000 |
| sg13g2_fanout_nand2 | 20 | fall | 50.7570 | 50.7570 | +0.0000 |
| sg13g2_fanout_nand2 | 300 | rise | 164.9900 | 164.9900 | +0.0000 |
| sg13g2_fanout_nand2 | 300 | fall | 141.7460 | 141.7460 | +0.0000 |
| sg13g2_fanout_nand2 | 1500 | rise | 341.3960 | 341.3960 | +0.0000 |
| sg13g2_fanout_nand2 | 1500 | fall | 273.5410 | 273.5410 | +0.0000 |
| sg13g2_fanout_nand2_inv16 | 20 | rise | 372.9550 | 372.9550 | +0.0000 |
| sg13g2_fanout_nand2_inv16 | 20 | fall | 258.0250 | 258.0250 | +0.0000 |
| sg13g2_fanout_nand2_inv16 | 1500 | rise | 920.8300 | 920.8300 | +0.0000 |
| sg13g2_fanout_nand2_inv16 | 1500 | fall | 798.6730 | 798.6730 | +0.0000 |
| sg13g2_fanout_nand2_inv8 | 20 | rise | 200.4230 | 200.4230 | +0.0000 |
| sg13g2_fanout_nand2_inv8 | 20 | fall | 139.8480 | 139.8480 | +0.0000 |
| sg13g2_fanout_nand2_inv8 | 1500 | rise | 660.1590 | 660.1590 | +0.0000 |
| sg13g2_fanout_nand2_inv8 | 1500 | fall | 568.6520 | 568.6520 | +0.0000 |
| sg13g2_fanout_nand2_xor16 | 5 | rise | 313.5620 | 313.5620 | +0.0000 |
| sg13g2_fanout_nand2_xor16 | 5 | fall | 227.5910 | 227.5910 | +0.0000 |
| sg13g2_fanout_nand2_xor16 | 1500 | rise | 854.0620 | 854.0620 | +0.0000 |
| sg13g2_fanout_nand2_xor16 | 1500 | fall | 761.1550 | 761.1550 | +0.0000 |
| sg13g2_fanout_xor2 | 5 | rise | 52.6640 | 52.6640 | +0.0000 |
| sg13g2_fanout_xor2 | 5 | fall | 71.0970 | 71.0970 | +0.0000 |
| sg13g2_fanout_xor2 | 20 | rise | 57.6350 | 57.6350 | +0.0000 |
| sg13g2_fanout_xor2 | 20 | fall | 76.8480 | 76.8480 | +0.0000 |
| sg13g2_fanout_xor2 | 300 | rise | 147.4450 | 147.4450 | +0.0000 |
| sg13g2_fanout_xor2 | 300 | fall | 150.1450 | 150.1450 | +0.0000 |
| sg13g2_fanout_xor2 | 1500 | rise | 302.6590 | 302.6590 | +0.0000 |
| sg13g2_fanout_xor2 | 1500 | fall | 254.1180 | 254.1180 | +0.0000 |
| sg13g2_fanout_xor2_inv4 | 5 | rise | 183.0550 | 183.0550 | +0.0000 |
| sg13g2_fanout_xor2_inv4 | 5 | fall | 130.2720 | 130.2720 | +0.0000 |
| sg13g2_fanout_xor2_inv4 | 20 | rise | 189.7940 | 189.7940 | +0.0000 |
| sg13g2_fanout_xor2_inv4 | 20 | fall | 133.8570 | 133.8570 | +0.0000 |
| sg13g2_fanout_xor2_inv4 | 300 | rise | 271.8370 | 271.8370 | +0.0000 |
| sg13g2_fanout_xor2_inv4 | 300 | fall | 215.8880 | 215.8880 | +0.0000 |
| sg13g2_fanout_xor2_inv4 | 1500 | rise | 417.0890 | 417.0890 | +0.0000 |
| sg13g2_fanout_xor2_inv4 | 1500 | fall | 348.6620 | 348.6620 | +0.0000 |
| sg13g2_merge | 20 | rise | 3025.0750 | 3025.0760 | +0.0010 |
| sg13g2_merge | 20 | fall | 3412.8800 | 3412.8790 | -0.0010 |
| sg13g2_merge | 500 | rise | 3245.7740 | 3245.7750 | +0.0010 |
| sg13g2_merge | 500 | fall | 3622.3110 | 3622.3120 | +0.0010 |
| sg13g2_mixed | 20 | rise | 2777.6860 | 2777.6860 | +0.0000 |
| sg13g2_mixed | 20 | fall | 2522.5180 | 2522.5180 | +0.0000 |
| sg13g2_mixed | 500 | rise | 2896.0660 | 2896.0670 | +0.0010 |
| sg13g2_mixed | 500 | fall | 2641.9930 | 2641.9930 | +0.0000 |

### Paths reported beside the gate

These paths are not gated. Each row gives the worst end error by OpenSTA with dmp_ceff_elmore over the path's runs, whether every run lies within 10 % of ngspice, and the path's reason.

| path | worst error | bound | reason |
|---|---|---|---|
| sg13g2_merge | -7.49 % (input rise at 20 ps) | holds | xor2_1 runs in the state of the smaller transition, so OpenSTA hands on the other state's slew |

### What OpenSTA's merging of slews costs

These paths put a stage in the side state of the smaller transition. OpenSTA hands on the largest slew over the pin pair's timing groups, so its slew at that stage's output is the other state's, against ngspice's slew of the state that runs. The last column is the path's end error less that of its gated twin. Every stage after the changed one switches on the other edge in the twin, so that column holds those stages' own differences as well, and the two slews measure the merging alone.

| path | stage | input | slew ps | OpenSTA slew at the output pin ps | ngspice ps | end error | gated twin | cost |
|---|---|---|---|---|---|---|---|---|
| sg13g2_merge | u3 xor2_1 B=0 | rise | 20 | 516.0 | 540.1 | -7.49 % | sg13g2_ci -8.31 % | +0.82 % |
| sg13g2_merge | u3 xor2_1 B=0 | fall | 20 | 357.8 | 202.5 | -6.92 % | sg13g2_ci -8.50 % | +1.58 % |
| sg13g2_merge | u3 xor2_1 B=0 | rise | 500 | 516.0 | 540.1 | -6.95 % | sg13g2_ci -7.76 % | +0.81 % |
| sg13g2_merge | u3 xor2_1 B=0 | fall | 500 | 357.8 | 202.5 | -6.52 % | sg13g2_ci -8.01 % | +1.50 % |
