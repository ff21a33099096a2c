# Playback of the table current source in ngspice

Made by `numthreshwave playback --kit sky130A,ihp-sg13g2 --cell nand2_1 --arc A:Y:rise,A:Y:fall --slew 20p --load pi:Cn=20f,R=500,Cf=480f --report build/report/playback.md` at commit 669b547; the tables of sky130A come from `numthreshwave characterise --kit sky130A --cells inv_2,nand2_1,xor2_1,and2_4,mux2_1,buf_8 --out build/lib/sky130A --jobs 6` at commit 1212ae5; the tables of ihp-sg13g2 come from `numthreshwave characterise --kit ihp-sg13g2 --cells inv_2,nand2_1,xor2_1,and2_1,mux2_1,buf_8 --out build/lib/ihp-sg13g2 --jobs 6` at commit 1212ae5.

Each point solves the arc by the table current source, writes that source as an XSPICE `table2D` current source with C_o beside it into a stand-alone ngspice deck that drives the same load, and compares six crossings with the solve; the bound is 1 % or 0.5 ps (`rc_solver.crossing`). The grid share is the playback's crossing less the crossing on a time axis 4 times finer. The transistor-level crossings come from the reference run of `drive` at the same point and are reported, not judged.

```
sky130A sky130_fd_sc_hd__nand2_1 A-Y-rise_B1, slew 20 ps, load pi:Cn=20f,R=500,Cf=480f

crossing               solve ps  playback ps         playback error  grid share ps  transistor ps
near end, slew low      1201.05      1191.61        -9.44 ps  -0.79 %         +0.000        1190.65
near end, output        3516.85      3519.08        +2.23 ps  +0.06 %         +0.001        3517.45
near end, slew high     6578.52      6597.39       +18.86 ps  +0.29 %         +0.000        6584.96
far end, slew low       1434.92      1433.03        -1.89 ps  -0.13 %         +0.000        1432.08
far end, output         3760.35      3761.36        +1.00 ps  +0.03 %         +0.001        3759.76
far end, slew high      6837.32      6845.22        +7.90 ps  +0.12 %         +0.001        6832.86

near end at each threshold, playback less solve in ps: 0.1 -33.29, 0.15 +21.10, 0.2 -9.44, 0.25 +7.19, 0.3 -1.76, 0.35 +3.28, 0.4 +0.86, 0.45 +2.55, 0.5 +2.23, 0.55 +3.27, 0.6 +4.13, 0.65 +6.00, 0.7 +8.68, 0.75 +12.68, 0.8 +18.86 (plotted with the transistor level in build/playback/sky130A/sky130_fd_sc_hd__nand2_1/A-Y-rise_B1@20p/steps.png)
bound 1 % or 0.5 ps (rc_solver.crossing); the source's time axis has 733 points (2929 on the grid 4 times finer); the near end went back 0.59 % of the swing past the first threshold
within the bound at every crossing
```

```
sky130A sky130_fd_sc_hd__nand2_1 A-Y-fall_B1, slew 20 ps, load pi:Cn=20f,R=500,Cf=480f

crossing               solve ps  playback ps         playback error  grid share ps  transistor ps
near end, slew low       830.92       831.15        +0.23 ps  +0.03 %         +0.001         831.46
near end, output        2483.12      2484.61        +1.50 ps  +0.06 %         +0.002        2484.77
near end, slew high     4521.37      4536.32       +14.95 ps  +0.33 %         +0.002        4527.80
far end, slew low       1071.42      1072.14        +0.72 ps  +0.07 %         +0.001        1072.44
far end, output         2725.25      2726.29        +1.04 ps  +0.04 %         +0.001        2726.45
far end, slew high      4783.13      4788.57        +5.44 ps  +0.11 %         +0.002        4780.26

near end at each threshold, playback less solve in ps: 0.1 -1.23, 0.15 +2.30, 0.2 +0.23, 0.25 +1.50, 0.3 +0.80, 0.35 +1.28, 0.4 +1.10, 0.45 +1.37, 0.5 +1.50, 0.55 +2.00, 0.6 +3.04, 0.65 +5.23, 0.7 +7.79, 0.75 +10.52, 0.8 +14.95 (plotted with the transistor level in build/playback/sky130A/sky130_fd_sc_hd__nand2_1/A-Y-fall_B1@20p/steps.png)
bound 1 % or 0.5 ps (rc_solver.crossing); the source's time axis has 817 points (3265 on the grid 4 times finer); the near end went back 0.00 % of the swing past the first threshold
within the bound at every crossing
```

```
ihp-sg13g2 sg13g2_nand2_1 A-Y-rise_B1, slew 20 ps, load pi:Cn=20f,R=500,Cf=480f

crossing               solve ps  playback ps         playback error  grid share ps  transistor ps
near end, slew low       317.28       318.28        +1.00 ps  +0.32 %         -0.000         317.89
near end, output        1211.19      1212.37        +1.18 ps  +0.10 %         +0.000        1211.30
near end, slew high     2477.15      2486.10        +8.95 ps  +0.36 %         -0.001        2479.78
far end, slew low        561.91       561.85        -0.06 ps  -0.01 %         -0.000         561.48
far end, output         1459.39      1459.86        +0.48 ps  +0.03 %         +0.000        1458.80
far end, slew high      2743.94      2746.21        +2.27 ps  +0.08 %         +0.000        2740.10

near end at each threshold, playback less solve in ps: 0.1 +8.15, 0.15 -1.12, 0.2 +1.00, 0.25 -0.20, 0.3 +0.67, 0.35 +0.30, 0.4 +0.76, 0.45 +0.78, 0.5 +1.18, 0.55 +1.50, 0.6 +2.11, 0.65 +2.88, 0.7 +4.08, 0.75 +5.90, 0.8 +8.95 (plotted with the transistor level in build/playback/ihp-sg13g2/sg13g2_nand2_1/A-Y-rise_B1@20p/steps.png)
bound 1 % or 0.5 ps (rc_solver.crossing); the source's time axis has 965 points (3857 on the grid 4 times finer); the near end went back 0.00 % of the swing past the first threshold
within the bound at every crossing
```

```
ihp-sg13g2 sg13g2_nand2_1 A-Y-fall_B1, slew 20 ps, load pi:Cn=20f,R=500,Cf=480f

crossing               solve ps  playback ps         playback error  grid share ps  transistor ps
near end, slew low       577.94       588.48       +10.53 ps  +1.82 %         +0.001         588.41
near end, output        1847.71      1849.25        +1.54 ps  +0.08 %         +0.001        1848.84
near end, slew high     3405.94      3416.99       +11.05 ps  +0.32 %         +0.001        3410.06
far end, slew low        829.78       829.58        -0.19 ps  -0.02 %         +0.001         829.51
far end, output         2091.34      2091.97        +0.63 ps  +0.03 %         +0.001        2091.56
far end, slew high      3668.34      3672.00        +3.65 ps  +0.10 %         +0.001        3665.44

near end at each threshold, playback less solve in ps: 0.1 +28.35, 0.15 -16.40, 0.2 +10.53, 0.25 -5.79, 0.3 +4.19, 0.35 -1.79, 0.4 +2.00, 0.45 -0.08, 0.5 +1.54, 0.55 +1.12, 0.6 +2.28, 0.65 +3.01, 0.7 +4.80, 0.75 +7.12, 0.8 +11.05 (plotted with the transistor level in build/playback/ihp-sg13g2/sg13g2_nand2_1/A-Y-fall_B1@20p/steps.png)
bound 1 % or 0.5 ps (rc_solver.crossing); the source's time axis has 941 points (3761 on the grid 4 times finer); the near end went back 0.00 % of the swing past the first threshold
listed miss: near-end slew low crossing +10.53 ps (+1.82 %) (signoff/pending: near-end slew low crossing +10.53 ps (+1.82 %) of the playback against the current source's solve at slew 20 ps on pi:Cn=20f,R=500,Cf=480f; the playback gives 588.48 ps and the transistor-level run 588.41 ps against the solve's 577.94 ps, so the solve's steps after MVTM's first step carry the error, alternating in sign over the first thresholds)
```

Verdict: PASS
