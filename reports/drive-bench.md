# Drive methods benchmark

MVTM, the table current source, single Ceff and the ngspice reference were timed on the same arc, slew and load in one process run of `bench/drive.py` for each case below, on two cores (`taskset -c 0,1`) while other cores ran a characterisation. Ratios matter here, not absolute times, because the times move with the load on the machine. The tables were those of a `make characterise` at eead819 whose blocks came from the cache (build/lib-cached), the same values that the run from an empty cache at eead819 writes. The commands were `.venv/bin/python bench/drive.py --tables build/lib-cached --out build/bench/drive-ihp.md`, `.venv/bin/python bench/drive.py --tables build/lib-cached --kit sky130A --cell sky130_fd_sc_hd__nand2_1 --out build/bench/drive-sky.md` and, for a case where the driver is time-variant, `.venv/bin/python bench/drive.py --tables build/lib-cached --kit sky130A --cell sky130_fd_sc_hd__inv_2 --slew 500p --load pi:Cn=2f,R=1022,Cf=200f --out build/bench/drive-sky-inv.md`.

The table current source costs 0.8 to 1.2 times an MVTM solve, against a limit of 10 times.

## ihp-sg13g2 nand2_1

`bench/drive.py` at commit eead819 on 2 cores, ngspice-45, ihp-sg13g2 sg13g2_nand2_1 A:Y:fall (B), slew 20 ps, load pi:Cn=20f,R=500,Cf=480f. MVTM, the table current source and Ceff are means over 20 calls after one untimed call. ngspice ran from an empty cache, and the further points are 5 loads of the same shape in one block of the same session. The CPU of ngspice rows adds this process's CPU to that of the ngspice process.

| method | calls | mean wall ms | mean CPU ms | of the CPU, ngspice ms |
|---|---|---|---|---|
| MVTM | 20 | 4.04 | 4.04 | - |
| current source | 20 | 4.57 | 4.44 | - |
| Ceff | 20 | 0.93 | 0.93 | - |
| ngspice, first point | 1 | 391.41 | 378.34 | 360.0 |
| of it, session start and model load | 1 | 223.23 | 220.00 | 220.0 |
| ngspice, per further point | 5 | 154.67 | 156.19 | 152.0 |

| ratio | wall, per further point | CPU, per further point | wall, first point with model load | CPU, first point with model load |
|---|---|---|---|---|
| ngspice / MVTM | 38.3 | 38.7 | 96.9 | 93.6 |
| ngspice / Ceff | 166.2 | 167.8 | 420.6 | 406.5 |
| MVTM / Ceff | 4.3 | 4.3 | 4.3 | 4.3 |
| current source / MVTM | 1.1 | 1.1 | 1.1 | 1.1 |

| method | gate delay ps | near-end slew ps | wire delay ps |
|---|---|---|---|
| MVTM | 1848.29 | 2827.97 | 243.63 |
| current source | 1847.71 | 2828.00 | 243.63 |
| Ceff | 1825.00 | 2408.79 | 239.98 |
| ngspice | 1848.84 | 2821.65 | 242.72 |

## sky130A nand2_1

`bench/drive.py` at commit eead819 on 2 cores, ngspice-45, sky130A sky130_fd_sc_hd__nand2_1 A:Y:fall (B), slew 20 ps, load pi:Cn=20f,R=500,Cf=480f. MVTM, the table current source and Ceff are means over 20 calls after one untimed call. ngspice ran from an empty cache, and the further points are 5 loads of the same shape in one block of the same session. The CPU of ngspice rows adds this process's CPU to that of the ngspice process.

| method | calls | mean wall ms | mean CPU ms | of the CPU, ngspice ms |
|---|---|---|---|---|
| MVTM | 20 | 8.29 | 8.29 | - |
| current source | 20 | 6.46 | 6.46 | - |
| Ceff | 20 | 1.33 | 1.33 | - |
| ngspice, first point | 1 | 10234.13 | 10105.77 | 9850.0 |
| of it, session start and model load | 1 | 9917.66 | 9780.00 | 9780.0 |
| ngspice, per further point | 5 | 63.06 | 62.24 | 58.0 |

| ratio | wall, per further point | CPU, per further point | wall, first point with model load | CPU, first point with model load |
|---|---|---|---|---|
| ngspice / MVTM | 7.6 | 7.5 | 1,234.1 | 1,218.8 |
| ngspice / Ceff | 47.5 | 46.8 | 7,702.3 | 7,605.1 |
| MVTM / Ceff | 6.2 | 6.2 | 6.2 | 6.2 |
| current source / MVTM | 0.8 | 0.8 | 0.8 | 0.8 |

| method | gate delay ps | near-end slew ps | wire delay ps |
|---|---|---|---|
| MVTM | 2484.84 | 3690.12 | 242.11 |
| current source | 2483.12 | 3690.44 | 242.13 |
| Ceff | 2467.79 | 3282.14 | 240.00 |
| ngspice | 2484.77 | 3696.34 | 241.68 |

## sky130A inv_2 at 500 ps on a shielded load

`bench/drive.py` at commit eead819 on 2 cores, ngspice-45, sky130A sky130_fd_sc_hd__inv_2 A:Y:fall (no side inputs), slew 500 ps, load pi:Cn=2f,R=1022,Cf=200f. MVTM, the table current source and Ceff are means over 20 calls after one untimed call. ngspice ran from an empty cache, and the further points are 5 loads of the same shape in one block of the same session. The CPU of ngspice rows adds this process's CPU to that of the ngspice process.

| method | calls | mean wall ms | mean CPU ms | of the CPU, ngspice ms |
|---|---|---|---|---|
| MVTM | 20 | 5.48 | 5.48 | - |
| current source | 20 | 6.45 | 6.45 | - |
| Ceff | 20 | 2.78 | 2.78 | - |
| ngspice, first point | 1 | 9898.90 | 9804.89 | 9590.0 |
| of it, session start and model load | 1 | 9626.52 | 9530.00 | 9530.0 |
| ngspice, per further point | 5 | 58.59 | 60.00 | 56.0 |

| ratio | wall, per further point | CPU, per further point | wall, first point with model load | CPU, first point with model load |
|---|---|---|---|---|
| ngspice / MVTM | 10.7 | 10.9 | 1,806.5 | 1,789.3 |
| ngspice / Ceff | 21.1 | 21.6 | 3,559.4 | 3,525.6 |
| MVTM / Ceff | 2.0 | 2.0 | 2.0 | 2.0 |
| current source / MVTM | 1.2 | 1.2 | 1.2 | 1.2 |

| method | gate delay ps | near-end slew ps | wire delay ps |
|---|---|---|---|
| MVTM | 246.54 | 433.41 | 211.84 |
| current source | 354.32 | 450.14 | 197.45 |
| Ceff | 293.84 | 225.03 | 168.61 |
| ngspice | 359.77 | 454.69 | 191.96 |
