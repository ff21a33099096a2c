# Whole timed paths

## sky130A

Written by `numthreshwave paths --kit sky130A,ihp-sg13g2 --library build/lib --out build/paths-all --jobs 6 --report build/report/paths.md` at 1212ae5, with the library file build/lib/sky130A/sky130_fd_sc_hd__tt_025C_1v80.lib and the T(V, C) tables in build/lib/sky130A from `numthreshwave characterise --kit sky130A --cells inv_2,nand2_1,xor2_1,and2_4,mux2_1,buf_8 --out build/lib/sky130A --jobs 6` at 1212ae5. Each path ran once in ngspice on the kit's transistor netlists for each input edge at input slews of 20 ps and 500 ps. OpenSTA timed it with the library file and the path's SPEF in a fresh process per calculator, and MVTM and the table current source timed it stage by stage. Arrivals are in ps from the input's crossing, with the error against ngspice.

Gate: the arrival at the end of each gated path by OpenSTA with dmp_ceff_elmore lies within 10 % of ngspice. Verdict: PASS, 2 gated paths, worst -4.50 % on sky130A_ci input fall at 20 ps.

### Arrival at the path's end

| path | gated | input | slew ps | ngspice | OpenSTA elmore | OpenSTA two pole | OpenSTA arnoldi | MVTM | current source |
|---|---|---|---|---|---|---|---|---|---|
| sky130A_ci | yes | rise | 20 | 3118.64 | 2980.19 (-4.44 %) | 2955.18 (-5.24 %) | 3084.54 (-1.09 %) | 3015.85 (-3.30 %) | 3104.51 (-0.45 %) |
| sky130A_ci | yes | fall | 20 | 3921.26 | 3744.71 (-4.50 %) | 3735.49 (-4.74 %) | 3795.70 (-3.20 %) | 3828.74 (-2.36 %) | 3911.58 (-0.25 %) |
| sky130A_ci | yes | rise | 500 | 3302.47 | 3181.67 (-3.66 %) | 3156.73 (-4.41 %) | 3284.20 (-0.55 %) | 3186.56 (-3.51 %) | 3286.40 (-0.49 %) |
| sky130A_ci | yes | fall | 500 | 4144.15 | 3968.49 (-4.24 %) | 3959.27 (-4.46 %) | 4020.29 (-2.99 %) | 4043.28 (-2.43 %) | 4133.40 (-0.26 %) |
| sky130A_merge | no | rise | 20 | 3502.26 | 3360.96 (-4.03 %) | 3352.48 (-4.28 %) | 3390.33 (-3.20 %) | 3467.79 (-0.98 %) | 3533.04 (+0.88 %) |
| sky130A_merge | no | fall | 20 | 3242.71 | 3186.28 (-1.74 %) | 3161.50 (-2.50 %) | 3300.16 (+1.77 %) | 3153.06 (-2.76 %) | 3236.03 (-0.21 %) |
| sky130A_merge | no | rise | 500 | 3686.14 | 3562.44 (-3.36 %) | 3554.03 (-3.58 %) | 3589.98 (-2.61 %) | 3638.46 (-1.29 %) | 3714.86 (+0.78 %) |
| sky130A_merge | no | fall | 500 | 3465.58 | 3410.02 (-1.60 %) | 3385.24 (-2.32 %) | 3524.65 (+1.70 %) | 3367.56 (-2.83 %) | 3457.79 (-0.22 %) |
| sky130A_mixed | yes | rise | 20 | 3958.58 | 3876.92 (-2.06 %) | 3875.94 (-2.09 %) | 3900.44 (-1.47 %) | 3988.07 (+0.75 %) | 4052.72 (+2.38 %) |
| sky130A_mixed | yes | fall | 20 | 3652.15 | 3578.56 (-2.01 %) | 3572.90 (-2.17 %) | 3680.64 (+0.78 %) | 3636.97 (-0.42 %) | 3702.89 (+1.39 %) |
| sky130A_mixed | yes | rise | 500 | 4080.05 | 3993.65 (-2.12 %) | 3992.66 (-2.14 %) | 4017.16 (-1.54 %) | 4101.83 (+0.53 %) | 4169.08 (+2.18 %) |
| sky130A_mixed | yes | fall | 500 | 3859.15 | 3781.20 (-2.02 %) | 3775.54 (-2.17 %) | 3883.00 (+0.62 %) | 3835.88 (-0.60 %) | 3904.64 (+1.18 %) |

### The stage where the error grows most

Each entry is the stage whose gate and wire add most to the error at the path's end, with the error that it adds in ps.

| path | input | slew ps | OpenSTA elmore | OpenSTA two pole | OpenSTA arnoldi | MVTM | current source |
|---|---|---|---|---|---|---|---|
| sky130A_ci | rise | 20 | u5 inv_2 -46.04 | u5 inv_2 -72.22 | u2 nand2_1 -37.60 | u2 nand2_1 -44.58 | u5 inv_2 -29.87 |
| sky130A_ci | fall | 20 | u5 inv_2 -47.22 | u5 inv_2 -57.12 | u6 nand2_1 -44.43 | u6 nand2_1 -57.10 | u4 buf_8 +65.00 |
| sky130A_ci | rise | 500 | u5 inv_2 -46.04 | u5 inv_2 -72.22 | u4 buf_8 +34.04 | u2 nand2_1 -44.09 | u5 inv_2 -29.88 |
| sky130A_ci | fall | 500 | u5 inv_2 -47.22 | u5 inv_2 -57.11 | u6 nand2_1 -44.43 | u6 nand2_1 -57.10 | u4 buf_8 +64.92 |
| sky130A_merge | rise | 20 | u5 inv_2 -47.22 | u5 inv_2 -57.12 | u6 nand2_1 -44.43 | u6 nand2_1 -57.10 | u4 buf_8 +68.83 |
| sky130A_merge | fall | 20 | u4 buf_8 +57.82 | u5 inv_2 -72.03 | u4 buf_8 +101.27 | u5 inv_2 -33.65 | u5 inv_2 -29.80 |
| sky130A_merge | rise | 500 | u5 inv_2 -47.21 | u5 inv_2 -57.10 | u6 nand2_1 -44.43 | u6 nand2_1 -57.10 | u4 buf_8 +68.75 |
| sky130A_merge | fall | 500 | u4 buf_8 +57.86 | u5 inv_2 -72.03 | u4 buf_8 +101.30 | u5 inv_2 -33.66 | u5 inv_2 -29.80 |
| sky130A_mixed | rise | 20 | u3 inv_2 -31.35 | u3 inv_2 -32.07 | u5 xor2_1 -29.81 | u6 buf_8 +57.54 | u6 buf_8 +67.94 |
| sky130A_mixed | fall | 20 | u3 inv_2 -32.44 | u3 inv_2 -35.02 | u1 and2_4 +24.87 | u4 mux2_1 +41.50 | u5 xor2_1 +52.17 |
| sky130A_mixed | rise | 500 | u3 inv_2 -31.34 | u3 inv_2 -32.07 | u5 xor2_1 -29.77 | u6 buf_8 +57.47 | u6 buf_8 +67.86 |
| sky130A_mixed | fall | 500 | u3 inv_2 -32.44 | u3 inv_2 -35.02 | u3 inv_2 -24.15 | u4 mux2_1 +41.50 | u5 xor2_1 +52.17 |

### SDF read-back

OpenSTA wrote each path's SDF under dmp_ceff_elmore (`write_sdf -digits 6`), and a fresh OpenSTA read the netlist with the SDF and no SPEF.

| path | slew ps | input | arrival ps | read back ps | difference ps |
|---|---|---|---|---|---|
| sky130A_ci | 20 | rise | 2980.1910 | 2980.1910 | +0.0000 |
| sky130A_ci | 20 | fall | 3744.7140 | 3744.7150 | +0.0010 |
| sky130A_ci | 500 | rise | 3181.6650 | 3181.6660 | +0.0010 |
| sky130A_ci | 500 | fall | 3968.4890 | 3968.4890 | +0.0000 |
| sky130A_merge | 20 | rise | 3360.9620 | 3360.9630 | +0.0010 |
| sky130A_merge | 20 | fall | 3186.2830 | 3186.2830 | +0.0000 |
| sky130A_merge | 500 | rise | 3562.4360 | 3562.4380 | +0.0020 |
| sky130A_merge | 500 | fall | 3410.0180 | 3410.0190 | +0.0010 |
| sky130A_mixed | 20 | rise | 3876.9220 | 3876.9230 | +0.0010 |
| sky130A_mixed | 20 | fall | 3578.5590 | 3578.5600 | +0.0010 |
| sky130A_mixed | 500 | rise | 3993.6500 | 3993.6490 | -0.0010 |
| sky130A_mixed | 500 | fall | 3781.1980 | 3781.1980 | +0.0000 |

### What OpenSTA's merging of slews costs

These paths put a stage in the side state of the smaller transition. OpenSTA hands on the largest slew over the pin pair's timing groups, so its slew at that stage's output is the other state's, against ngspice's slew of the state that runs. The last column is the path's end error less that of its gated twin. Every stage after the changed one switches on the other edge in the twin, so that column holds those stages' own differences as well, and the two slews measure the merging alone.

| path | stage | input | slew ps | OpenSTA slew at the output pin ps | ngspice ps | end error | gated twin | cost |
|---|---|---|---|---|---|---|---|---|
| sky130A_merge | u3 xor2_1 B=0 | rise | 20 | 1214.2 | 1227.6 | -4.03 % | sky130A_ci -4.44 % | +0.40 % |
| sky130A_merge | u3 xor2_1 B=0 | fall | 20 | 448.5 | 254.1 | -1.74 % | sky130A_ci -4.50 % | +2.76 % |
| sky130A_merge | u3 xor2_1 B=0 | rise | 500 | 1214.2 | 1227.6 | -3.36 % | sky130A_ci -3.66 % | +0.30 % |
| sky130A_merge | u3 xor2_1 B=0 | fall | 500 | 448.5 | 254.1 | -1.60 % | sky130A_ci -4.24 % | +2.64 % |

## ihp-sg13g2

Written by `numthreshwave paths --kit sky130A,ihp-sg13g2 --library build/lib --out build/paths-all --jobs 6 --report build/report/paths.md` at 1212ae5, with the library file build/lib/ihp-sg13g2/sg13g2_stdcell_typ_1p20V_25C.lib and the T(V, C) tables in build/lib/ihp-sg13g2 from `numthreshwave characterise --kit ihp-sg13g2 --cells inv_2,nand2_1,xor2_1,and2_1,mux2_1,buf_8 --out build/lib/ihp-sg13g2 --jobs 6` at 1212ae5. Each path ran once in ngspice on the kit's transistor netlists for each input edge at input slews of 20 ps and 500 ps. OpenSTA timed it with the library file and the path's SPEF in a fresh process per calculator, and MVTM and the table current source timed it stage by stage. Arrivals are in ps from the input's crossing, with the error against ngspice.

Gate: the arrival at the end of each gated path by OpenSTA with dmp_ceff_elmore lies within 10 % of ngspice. Verdict: PASS, 2 gated paths, worst -7.78 % on sg13g2_ci input fall at 20 ps.

### Arrival at the path's end

| path | gated | input | slew ps | ngspice | OpenSTA elmore | OpenSTA two pole | OpenSTA arnoldi | MVTM | current source |
|---|---|---|---|---|---|---|---|---|---|
| sg13g2_ci | yes | rise | 20 | 3486.39 | 3219.78 (-7.65 %) | 3133.85 (-10.11 %) | 3457.00 (-0.84 %) | 3302.97 (-5.26 %) | 3433.86 (-1.51 %) |
| sg13g2_ci | yes | fall | 20 | 3705.69 | 3417.54 (-7.78 %) | 3297.90 (-11.00 %) | 3617.95 (-2.37 %) | 3491.40 (-5.78 %) | 3626.00 (-2.15 %) |
| sg13g2_ci | yes | rise | 500 | 3704.90 | 3440.36 (-7.14 %) | 3354.43 (-9.46 %) | 3678.32 (-0.72 %) | 3473.53 (-6.25 %) | 3651.75 (-1.43 %) |
| sg13g2_ci | yes | fall | 500 | 3913.74 | 3626.96 (-7.33 %) | 3507.32 (-10.38 %) | 3830.61 (-2.12 %) | 3651.25 (-6.71 %) | 3833.92 (-2.04 %) |
| sg13g2_merge | no | rise | 20 | 3269.94 | 3048.24 (-6.78 %) | 2926.94 (-10.49 %) | 3285.99 (+0.49 %) | 3106.61 (-4.99 %) | 3226.67 (-1.32 %) |
| sg13g2_merge | no | fall | 20 | 3666.69 | 3433.74 (-6.35 %) | 3352.08 (-8.58 %) | 3613.54 (-1.45 %) | 3526.69 (-3.82 %) | 3643.95 (-0.62 %) |
| sg13g2_merge | no | rise | 500 | 3488.35 | 3268.81 (-6.29 %) | 3147.51 (-9.77 %) | 3507.11 (+0.54 %) | 3277.16 (-6.05 %) | 3444.46 (-1.26 %) |
| sg13g2_merge | no | fall | 500 | 3874.88 | 3643.16 (-5.98 %) | 3561.51 (-8.09 %) | 3826.05 (-1.26 %) | 3686.54 (-4.86 %) | 3851.81 (-0.60 %) |
| sg13g2_mixed | yes | rise | 20 | 2897.51 | 2809.70 (-3.03 %) | 2811.32 (-2.97 %) | 2847.85 (-1.71 %) | 2919.64 (+0.76 %) | 3001.02 (+3.57 %) |
| sg13g2_mixed | yes | fall | 20 | 2653.78 | 2549.72 (-3.92 %) | 2550.35 (-3.90 %) | 2638.12 (-0.59 %) | 2620.25 (-1.26 %) | 2693.36 (+1.49 %) |
| sg13g2_mixed | yes | rise | 500 | 3019.53 | 2928.08 (-3.03 %) | 2929.70 (-2.98 %) | 2966.31 (-1.76 %) | 3028.15 (+0.29 %) | 3120.41 (+3.34 %) |
| sg13g2_mixed | yes | fall | 500 | 2776.58 | 2669.19 (-3.87 %) | 2669.83 (-3.84 %) | 2757.06 (-0.70 %) | 2726.93 (-1.79 %) | 2813.82 (+1.34 %) |

### The stage where the error grows most

Each entry is the stage whose gate and wire add most to the error at the path's end, with the error that it adds in ps.

| path | input | slew ps | OpenSTA elmore | OpenSTA two pole | OpenSTA arnoldi | MVTM | current source |
|---|---|---|---|---|---|---|---|
| sg13g2_ci | rise | 20 | u6 nand2_1 -113.85 | u6 nand2_1 -175.05 | u1 inv_2 +45.60 | u6 nand2_1 -67.16 | u2 nand2_1 -17.02 |
| sg13g2_ci | fall | 20 | u6 nand2_1 -113.55 | u6 nand2_1 -204.70 | u6 nand2_1 -77.49 | u6 nand2_1 -112.47 | u6 nand2_1 -60.02 |
| sg13g2_ci | rise | 500 | u6 nand2_1 -113.85 | u6 nand2_1 -175.05 | u1 inv_2 +46.43 | u6 nand2_1 -67.16 | u2 nand2_1 -17.30 |
| sg13g2_ci | fall | 500 | u6 nand2_1 -113.54 | u6 nand2_1 -204.70 | u6 nand2_1 -77.49 | u6 nand2_1 -112.47 | u6 nand2_1 -60.02 |
| sg13g2_merge | rise | 20 | u6 nand2_1 -113.54 | u6 nand2_1 -204.70 | u6 nand2_1 -77.49 | u6 nand2_1 -112.47 | u6 nand2_1 -60.02 |
| sg13g2_merge | fall | 20 | u6 nand2_1 -113.85 | u6 nand2_1 -175.05 | u2 nand2_1 -58.13 | u6 nand2_1 -67.16 | u6 nand2_1 -15.67 |
| sg13g2_merge | rise | 500 | u6 nand2_1 -113.54 | u6 nand2_1 -204.70 | u6 nand2_1 -77.49 | u6 nand2_1 -112.47 | u6 nand2_1 -60.02 |
| sg13g2_merge | fall | 500 | u6 nand2_1 -113.85 | u6 nand2_1 -175.05 | u2 nand2_1 -56.16 | u6 nand2_1 -67.16 | u6 nand2_1 -15.67 |
| sg13g2_mixed | rise | 20 | u3 inv_2 -41.05 | u3 inv_2 -42.80 | u3 inv_2 -23.80 | u2 mux2_1 +56.00 | u2 mux2_1 +74.22 |
| sg13g2_mixed | fall | 20 | u5 xor2_1 -46.67 | u5 xor2_1 -49.86 | u1 and2_1 +39.53 | u5 xor2_1 -25.89 | u2 mux2_1 +41.92 |
| sg13g2_mixed | rise | 500 | u3 inv_2 -41.05 | u3 inv_2 -42.80 | u3 inv_2 -23.79 | u2 mux2_1 +55.81 | u2 mux2_1 +73.85 |
| sg13g2_mixed | fall | 500 | u5 xor2_1 -46.66 | u5 xor2_1 -49.85 | u1 and2_1 +35.59 | u5 xor2_1 -25.88 | u2 mux2_1 +41.53 |

### SDF read-back

OpenSTA wrote each path's SDF under dmp_ceff_elmore (`write_sdf -digits 6`), and a fresh OpenSTA read the netlist with the SDF and no SPEF.

| path | slew ps | input | arrival ps | read back ps | difference ps |
|---|---|---|---|---|---|
| sg13g2_ci | 20 | rise | 3219.7790 | 3219.7810 | +0.0020 |
| sg13g2_ci | 20 | fall | 3417.5400 | 3417.5430 | +0.0030 |
| sg13g2_ci | 500 | rise | 3440.3640 | 3440.3640 | +0.0000 |
| sg13g2_ci | 500 | fall | 3626.9580 | 3626.9590 | +0.0010 |
| sg13g2_merge | 20 | rise | 3048.2390 | 3048.2400 | +0.0010 |
| sg13g2_merge | 20 | fall | 3433.7440 | 3433.7460 | +0.0020 |
| sg13g2_merge | 500 | rise | 3268.8130 | 3268.8130 | +0.0000 |
| sg13g2_merge | 500 | fall | 3643.1640 | 3643.1650 | +0.0010 |
| sg13g2_mixed | 20 | rise | 2809.6970 | 2809.6970 | +0.0000 |
| sg13g2_mixed | 20 | fall | 2549.7160 | 2549.7150 | -0.0010 |
| sg13g2_mixed | 500 | rise | 2928.0770 | 2928.0760 | -0.0010 |
| sg13g2_mixed | 500 | fall | 2669.1910 | 2669.1910 | +0.0000 |

### What OpenSTA's merging of slews costs

These paths put a stage in the side state of the smaller transition. OpenSTA hands on the largest slew over the pin pair's timing groups, so its slew at that stage's output is the other state's, against ngspice's slew of the state that runs. The last column is the path's end error less that of its gated twin. Every stage after the changed one switches on the other edge in the twin, so that column holds those stages' own differences as well, and the two slews measure the merging alone.

| path | stage | input | slew ps | OpenSTA slew at the output pin ps | ngspice ps | end error | gated twin | cost |
|---|---|---|---|---|---|---|---|---|
| sg13g2_merge | u3 xor2_1 B=0 | rise | 20 | 532.8 | 540.1 | -6.78 % | sg13g2_ci -7.65 % | +0.87 % |
| sg13g2_merge | u3 xor2_1 B=0 | fall | 20 | 385.5 | 202.5 | -6.35 % | sg13g2_ci -7.78 % | +1.42 % |
| sg13g2_merge | u3 xor2_1 B=0 | rise | 500 | 532.8 | 540.1 | -6.29 % | sg13g2_ci -7.14 % | +0.85 % |
| sg13g2_merge | u3 xor2_1 B=0 | fall | 500 | 385.5 | 202.5 | -5.98 % | sg13g2_ci -7.33 % | +1.35 % |
