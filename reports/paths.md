# Whole timed paths

## sky130A

Written by `numthreshwave paths --kit sky130A,ihp-sg13g2 --library build/lib --out build/paths-all --jobs 8 --report build/report/paths.md` at da0b355 with uncommitted changes, with the library file build/lib/sky130A/sky130_fd_sc_hd__tt_025C_1v80.lib and the T(V, C) tables in build/lib/sky130A from `numthreshwave characterise --kit sky130A --cells inv_2,nand2_1,xor2_1,and2_4,mux2_1,buf_8 --out build/lib/sky130A --jobs 8` at 0a8fda7. Each path ran once in ngspice on the kit's transistor netlists for each input edge at input slews of 20 ps and 500 ps. OpenSTA timed it with the library file and the path's SPEF in a fresh process per calculator, and MVTM and the table current source timed it stage by stage. Arrivals are in ps from the input's crossing, with the error against ngspice.

Gate: the arrival at the end of each gated path by OpenSTA with dmp_ceff_elmore lies within 10 % of ngspice. Verdict: PASS, 2 gated paths, worst -4.78 % on sky130A_ci input rise at 20 ps.

### Arrival at the path's end

| path | gated | input | slew ps | ngspice | OpenSTA elmore | OpenSTA two pole | OpenSTA arnoldi | MVTM | current source |
|---|---|---|---|---|---|---|---|---|---|
| sky130A_ci | yes | rise | 20 | 3118.64 | 2969.56 (-4.78 %) | 2944.62 (-5.58 %) | 3072.95 (-1.47 %) | 3005.33 (-3.63 %) | 3093.12 (-0.82 %) |
| sky130A_ci | yes | fall | 20 | 3921.26 | 3738.78 (-4.65 %) | 3729.54 (-4.89 %) | 3789.52 (-3.36 %) | 3822.82 (-2.51 %) | 3905.18 (-0.41 %) |
| sky130A_ci | yes | rise | 500 | 3302.46 | 3170.98 (-3.98 %) | 3146.12 (-4.73 %) | 3272.60 (-0.90 %) | 3176.12 (-3.83 %) | 3275.02 (-0.83 %) |
| sky130A_ci | yes | fall | 500 | 4144.15 | 3962.55 (-4.38 %) | 3953.32 (-4.60 %) | 4014.11 (-3.14 %) | 4037.38 (-2.58 %) | 4127.01 (-0.41 %) |
| sky130A_merge | no | rise | 20 | 3502.26 | 3359.85 (-4.07 %) | 3351.34 (-4.31 %) | 3389.16 (-3.23 %) | 3466.85 (-1.01 %) | 3532.02 (+0.85 %) |
| sky130A_merge | no | fall | 20 | 3242.71 | 3173.54 (-2.13 %) | 3148.84 (-2.89 %) | 3286.52 (+1.35 %) | 3140.76 (-3.14 %) | 3223.01 (-0.61 %) |
| sky130A_merge | no | rise | 500 | 3686.14 | 3561.27 (-3.39 %) | 3552.84 (-3.62 %) | 3588.82 (-2.64 %) | 3637.60 (-1.32 %) | 3713.85 (+0.75 %) |
| sky130A_merge | no | fall | 500 | 3465.58 | 3397.28 (-1.97 %) | 3372.58 (-2.68 %) | 3511.01 (+1.31 %) | 3355.27 (-3.18 %) | 3444.77 (-0.60 %) |
| sky130A_mixed | yes | rise | 20 | 3958.58 | 3880.11 (-1.98 %) | 3879.12 (-2.01 %) | 3903.57 (-1.39 %) | 3991.29 (+0.83 %) | 4055.89 (+2.46 %) |
| sky130A_mixed | yes | fall | 20 | 3652.15 | 3569.86 (-2.25 %) | 3564.27 (-2.41 %) | 3668.84 (+0.46 %) | 3629.07 (-0.63 %) | 3693.63 (+1.14 %) |
| sky130A_mixed | yes | rise | 500 | 4080.05 | 3996.84 (-2.04 %) | 3995.85 (-2.06 %) | 4020.30 (-1.46 %) | 4105.05 (+0.61 %) | 4172.25 (+2.26 %) |
| sky130A_mixed | yes | fall | 500 | 3859.15 | 3772.50 (-2.25 %) | 3766.91 (-2.39 %) | 3871.19 (+0.31 %) | 3827.98 (-0.81 %) | 3895.39 (+0.94 %) |

### The stage where the error grows most

Each entry is the stage whose gate and wire add most to the error at the path's end, with the error that it adds in ps.

| path | input | slew ps | OpenSTA elmore | OpenSTA two pole | OpenSTA arnoldi | MVTM | current source |
|---|---|---|---|---|---|---|---|
| sky130A_ci | rise | 20 | u5 inv_2 -46.55 | u5 inv_2 -72.64 | u2 nand2_1 -37.00 | u2 nand2_1 -43.97 | u5 inv_2 -30.42 |
| sky130A_ci | fall | 20 | u5 inv_2 -47.59 | u5 inv_2 -57.50 | u6 nand2_1 -44.73 | u6 nand2_1 -57.47 | u4 buf_8 +65.42 |
| sky130A_ci | rise | 500 | u5 inv_2 -46.55 | u5 inv_2 -72.64 | u5 inv_2 -30.67 | u2 nand2_1 -43.41 | u5 inv_2 -30.42 |
| sky130A_ci | fall | 500 | u5 inv_2 -47.58 | u5 inv_2 -57.49 | u6 nand2_1 -44.73 | u6 nand2_1 -57.47 | u4 buf_8 +65.33 |
| sky130A_merge | rise | 20 | u5 inv_2 -47.59 | u5 inv_2 -57.50 | u6 nand2_1 -44.73 | u6 nand2_1 -57.47 | u4 buf_8 +69.25 |
| sky130A_merge | fall | 20 | u4 buf_8 +54.37 | u5 inv_2 -72.44 | u4 buf_8 +97.64 | u5 inv_2 -34.16 | u5 inv_2 -30.34 |
| sky130A_merge | rise | 500 | u5 inv_2 -47.58 | u5 inv_2 -57.49 | u6 nand2_1 -44.73 | u6 nand2_1 -57.47 | u4 buf_8 +69.17 |
| sky130A_merge | fall | 500 | u4 buf_8 +54.41 | u5 inv_2 -72.45 | u4 buf_8 +97.67 | u5 inv_2 -34.17 | u5 inv_2 -30.34 |
| sky130A_mixed | rise | 20 | u5 xor2_1 -30.53 | u5 xor2_1 -31.83 | u5 xor2_1 -30.95 | u6 buf_8 +57.47 | u6 buf_8 +67.86 |
| sky130A_mixed | fall | 20 | u3 inv_2 -34.91 | u3 inv_2 -37.42 | u3 inv_2 -26.77 | u4 mux2_1 +46.67 | u4 mux2_1 +51.09 |
| sky130A_mixed | rise | 500 | u5 xor2_1 -30.49 | u5 xor2_1 -31.79 | u5 xor2_1 -30.91 | u6 buf_8 +57.40 | u6 buf_8 +67.79 |
| sky130A_mixed | fall | 500 | u3 inv_2 -34.91 | u3 inv_2 -37.42 | u3 inv_2 -26.77 | u4 mux2_1 +46.66 | u4 mux2_1 +51.09 |

### SDF read-back

OpenSTA wrote each path's SDF under dmp_ceff_elmore (`write_sdf -digits 6`), and a fresh OpenSTA read the netlist with the SDF and no SPEF.

| path | slew ps | input | arrival ps | read back ps | difference ps |
|---|---|---|---|---|---|
| sky130A_ci | 20 | rise | 2969.5610 | 2969.5600 | -0.0010 |
| sky130A_ci | 20 | fall | 3738.7770 | 3738.7770 | +0.0000 |
| sky130A_ci | 500 | rise | 3170.9820 | 3170.9810 | -0.0010 |
| sky130A_ci | 500 | fall | 3962.5540 | 3962.5540 | +0.0000 |
| sky130A_merge | 20 | rise | 3359.8510 | 3359.8500 | -0.0010 |
| sky130A_merge | 20 | fall | 3173.5430 | 3173.5430 | +0.0000 |
| sky130A_merge | 500 | rise | 3561.2720 | 3561.2710 | -0.0010 |
| sky130A_merge | 500 | fall | 3397.2810 | 3397.2820 | +0.0010 |
| sky130A_mixed | 20 | rise | 3880.1110 | 3880.1110 | +0.0000 |
| sky130A_mixed | 20 | fall | 3569.8610 | 3569.8630 | +0.0020 |
| sky130A_mixed | 500 | rise | 3996.8400 | 3996.8400 | +0.0000 |
| sky130A_mixed | 500 | fall | 3772.5000 | 3772.5020 | +0.0020 |

### What OpenSTA's merging of slews costs

These paths put a stage in the side state of the smaller transition. OpenSTA hands on the largest slew over the pin pair's timing groups, so its slew at that stage's output is the other state's, against ngspice's slew of the state that runs. The last column is the path's end error less that of its gated twin. Every stage after the changed one switches on the other edge in the twin, so that column holds those stages' own differences as well, and the two slews measure the merging alone.

| path | stage | input | slew ps | OpenSTA slew at the output pin ps | ngspice ps | end error | gated twin | cost |
|---|---|---|---|---|---|---|---|---|
| sky130A_merge | u3 xor2_1 B=0 | rise | 20 | 1212.9 | 1227.6 | -4.07 % | sky130A_ci -4.78 % | +0.71 % |
| sky130A_merge | u3 xor2_1 B=0 | fall | 20 | 439.9 | 254.1 | -2.13 % | sky130A_ci -4.65 % | +2.52 % |
| sky130A_merge | u3 xor2_1 B=0 | rise | 500 | 1212.9 | 1227.6 | -3.39 % | sky130A_ci -3.98 % | +0.59 % |
| sky130A_merge | u3 xor2_1 B=0 | fall | 500 | 439.9 | 254.1 | -1.97 % | sky130A_ci -4.38 % | +2.41 % |

## ihp-sg13g2

Written by `numthreshwave paths --kit sky130A,ihp-sg13g2 --library build/lib --out build/paths-all --jobs 8 --report build/report/paths.md` at da0b355 with uncommitted changes, with the library file build/lib/ihp-sg13g2/sg13g2_stdcell_typ_1p20V_25C.lib and the T(V, C) tables in build/lib/ihp-sg13g2 from `numthreshwave characterise --kit ihp-sg13g2 --cells inv_2,nand2_1,xor2_1,and2_1,mux2_1,buf_8 --out build/lib/ihp-sg13g2 --jobs 8` at 0a8fda7. Each path ran once in ngspice on the kit's transistor netlists for each input edge at input slews of 20 ps and 500 ps. OpenSTA timed it with the library file and the path's SPEF in a fresh process per calculator, and MVTM and the table current source timed it stage by stage. Arrivals are in ps from the input's crossing, with the error against ngspice.

Gate: the arrival at the end of each gated path by OpenSTA with dmp_ceff_elmore lies within 10 % of ngspice. Verdict: PASS, 2 gated paths, worst -8.08 % on sg13g2_ci input fall at 20 ps.

### Arrival at the path's end

| path | gated | input | slew ps | ngspice | OpenSTA elmore | OpenSTA two pole | OpenSTA arnoldi | MVTM | current source |
|---|---|---|---|---|---|---|---|---|---|
| sg13g2_ci | yes | rise | 20 | 3486.39 | 3208.85 (-7.96 %) | 3123.42 (-10.41 %) | 3445.80 (-1.16 %) | 3294.14 (-5.51 %) | 3424.43 (-1.78 %) |
| sg13g2_ci | yes | fall | 20 | 3705.69 | 3406.19 (-8.08 %) | 3287.17 (-11.29 %) | 3605.48 (-2.70 %) | 3479.89 (-6.09 %) | 3613.70 (-2.48 %) |
| sg13g2_ci | yes | rise | 500 | 3704.90 | 3429.57 (-7.43 %) | 3344.14 (-9.74 %) | 3667.13 (-1.02 %) | 3464.79 (-6.48 %) | 3642.35 (-1.69 %) |
| sg13g2_ci | yes | fall | 500 | 3913.74 | 3615.62 (-7.62 %) | 3496.60 (-10.66 %) | 3818.19 (-2.44 %) | 3639.83 (-7.00 %) | 3821.64 (-2.35 %) |
| sg13g2_merge | no | rise | 20 | 3269.94 | 3040.50 (-7.02 %) | 2919.84 (-10.71 %) | 3277.00 (+0.22 %) | 3098.56 (-5.24 %) | 3218.07 (-1.59 %) |
| sg13g2_merge | no | fall | 20 | 3666.69 | 3420.48 (-6.71 %) | 3339.31 (-8.93 %) | 3600.31 (-1.81 %) | 3515.46 (-4.12 %) | 3631.93 (-0.95 %) |
| sg13g2_merge | no | rise | 500 | 3488.35 | 3261.21 (-6.51 %) | 3140.55 (-9.97 %) | 3498.13 (+0.28 %) | 3269.20 (-6.28 %) | 3435.88 (-1.50 %) |
| sg13g2_merge | no | fall | 500 | 3874.88 | 3629.91 (-6.32 %) | 3548.74 (-8.42 %) | 3812.87 (-1.60 %) | 3675.40 (-5.15 %) | 3839.81 (-0.91 %) |
| sg13g2_mixed | yes | rise | 20 | 2897.51 | 2793.42 (-3.59 %) | 2795.13 (-3.53 %) | 2830.99 (-2.30 %) | 2903.06 (+0.19 %) | 2983.85 (+2.98 %) |
| sg13g2_mixed | yes | fall | 20 | 2653.78 | 2535.40 (-4.46 %) | 2536.09 (-4.43 %) | 2623.82 (-1.13 %) | 2605.64 (-1.81 %) | 2678.26 (+0.92 %) |
| sg13g2_mixed | yes | rise | 500 | 3019.53 | 2911.80 (-3.57 %) | 2913.51 (-3.51 %) | 2949.46 (-2.32 %) | 3011.58 (-0.26 %) | 3103.22 (+2.77 %) |
| sg13g2_mixed | yes | fall | 500 | 2776.58 | 2654.87 (-4.38 %) | 2655.57 (-4.36 %) | 2742.76 (-1.22 %) | 2712.33 (-2.31 %) | 2798.73 (+0.80 %) |

### The stage where the error grows most

Each entry is the stage whose gate and wire add most to the error at the path's end, with the error that it adds in ps.

| path | input | slew ps | OpenSTA elmore | OpenSTA two pole | OpenSTA arnoldi | MVTM | current source |
|---|---|---|---|---|---|---|---|
| sg13g2_ci | rise | 20 | u6 nand2_1 -114.85 | u6 nand2_1 -175.74 | u1 inv_2 +44.07 | u6 nand2_1 -68.48 | u2 nand2_1 -19.73 |
| sg13g2_ci | fall | 20 | u6 nand2_1 -114.62 | u6 nand2_1 -205.31 | u6 nand2_1 -78.76 | u6 nand2_1 -113.66 | u6 nand2_1 -61.31 |
| sg13g2_ci | rise | 500 | u6 nand2_1 -114.85 | u6 nand2_1 -175.74 | u1 inv_2 +44.90 | u6 nand2_1 -68.48 | u2 nand2_1 -20.02 |
| sg13g2_ci | fall | 500 | u6 nand2_1 -114.61 | u6 nand2_1 -205.31 | u6 nand2_1 -78.76 | u6 nand2_1 -113.65 | u6 nand2_1 -61.31 |
| sg13g2_merge | rise | 20 | u6 nand2_1 -114.62 | u6 nand2_1 -205.31 | u6 nand2_1 -78.76 | u6 nand2_1 -113.66 | u6 nand2_1 -61.31 |
| sg13g2_merge | fall | 20 | u6 nand2_1 -114.85 | u6 nand2_1 -175.74 | u2 nand2_1 -63.33 | u6 nand2_1 -68.48 | u6 nand2_1 -17.10 |
| sg13g2_merge | rise | 500 | u6 nand2_1 -114.61 | u6 nand2_1 -205.31 | u6 nand2_1 -78.76 | u6 nand2_1 -113.65 | u6 nand2_1 -61.31 |
| sg13g2_merge | fall | 500 | u6 nand2_1 -114.85 | u6 nand2_1 -175.74 | u2 nand2_1 -61.33 | u6 nand2_1 -68.48 | u6 nand2_1 -17.10 |
| sg13g2_mixed | rise | 20 | u3 inv_2 -45.02 | u3 inv_2 -46.75 | u3 inv_2 -28.09 | u2 mux2_1 +50.90 | u2 mux2_1 +68.97 |
| sg13g2_mixed | fall | 20 | u5 xor2_1 -47.15 | u5 xor2_1 -50.31 | u1 and2_1 +35.66 | u5 xor2_1 -26.48 | u2 mux2_1 +36.80 |
| sg13g2_mixed | rise | 500 | u3 inv_2 -45.02 | u3 inv_2 -46.75 | u3 inv_2 -28.09 | u2 mux2_1 +50.70 | u2 mux2_1 +68.61 |
| sg13g2_mixed | fall | 500 | u5 xor2_1 -47.14 | u5 xor2_1 -50.31 | u5 xor2_1 -33.33 | u5 xor2_1 -26.47 | u2 mux2_1 +36.45 |

### SDF read-back

OpenSTA wrote each path's SDF under dmp_ceff_elmore (`write_sdf -digits 6`), and a fresh OpenSTA read the netlist with the SDF and no SPEF.

| path | slew ps | input | arrival ps | read back ps | difference ps |
|---|---|---|---|---|---|
| sg13g2_ci | 20 | rise | 3208.8510 | 3208.8510 | +0.0000 |
| sg13g2_ci | 20 | fall | 3406.1900 | 3406.1920 | +0.0020 |
| sg13g2_ci | 500 | rise | 3429.5700 | 3429.5700 | +0.0000 |
| sg13g2_ci | 500 | fall | 3615.6170 | 3615.6180 | +0.0010 |
| sg13g2_merge | 20 | rise | 3040.5040 | 3040.5040 | +0.0000 |
| sg13g2_merge | 20 | fall | 3420.4780 | 3420.4800 | +0.0020 |
| sg13g2_merge | 500 | rise | 3261.2080 | 3261.2080 | +0.0000 |
| sg13g2_merge | 500 | fall | 3629.9090 | 3629.9110 | +0.0020 |
| sg13g2_mixed | 20 | rise | 2793.4200 | 2793.4180 | -0.0020 |
| sg13g2_mixed | 20 | fall | 2535.3990 | 2535.3990 | +0.0000 |
| sg13g2_mixed | 500 | rise | 2911.8010 | 2911.7980 | -0.0030 |
| sg13g2_mixed | 500 | fall | 2654.8730 | 2654.8730 | +0.0000 |

### What OpenSTA's merging of slews costs

These paths put a stage in the side state of the smaller transition. OpenSTA hands on the largest slew over the pin pair's timing groups, so its slew at that stage's output is the other state's, against ngspice's slew of the state that runs. The last column is the path's end error less that of its gated twin. Every stage after the changed one switches on the other edge in the twin, so that column holds those stages' own differences as well, and the two slews measure the merging alone.

| path | stage | input | slew ps | OpenSTA slew at the output pin ps | ngspice ps | end error | gated twin | cost |
|---|---|---|---|---|---|---|---|---|
| sg13g2_merge | u3 xor2_1 B=0 | rise | 20 | 532.5 | 540.1 | -7.02 % | sg13g2_ci -7.96 % | +0.94 % |
| sg13g2_merge | u3 xor2_1 B=0 | fall | 20 | 371.5 | 202.5 | -6.71 % | sg13g2_ci -8.08 % | +1.37 % |
| sg13g2_merge | u3 xor2_1 B=0 | rise | 500 | 532.5 | 540.1 | -6.51 % | sg13g2_ci -7.43 % | +0.92 % |
| sg13g2_merge | u3 xor2_1 B=0 | fall | 500 | 371.5 | 202.5 | -6.32 % | sg13g2_ci -7.62 % | +1.30 % |
