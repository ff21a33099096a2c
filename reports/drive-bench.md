# Drive methods benchmark

MVTM, single Ceff and the ngspice reference were timed on the same arc, slew and load in one process run of `bench/drive.py`, once per kit, on two cores (`taskset -c 6,7`) while other cores ran characterisations. Ratios matter here, not absolute times, because the times move with the load on the machine. The commands were `.venv/bin/python bench/drive.py --out build/bench/drive-ihp.md` and `.venv/bin/python bench/drive.py --kit sky130A --cell sky130_fd_sc_hd__nand2_1 --out build/bench/drive-sky.md`. The uncommitted change named below was the risk run's report, written just before, and no source file.

## ihp-sg13g2

`bench/drive.py` at commit 9a2023d with uncommitted changes on 2 cores, ngspice-45, ihp-sg13g2 sg13g2_nand2_1 A:Y:fall (B), slew 20 ps, load pi:Cn=20f,R=500,Cf=480f. MVTM and Ceff are means over 20 calls after one untimed call. ngspice ran from an empty cache, and the further points are 5 loads of the same shape in one block of the same session. The CPU of ngspice rows adds this process's CPU to that of the ngspice process.

| method | calls | mean wall ms | mean CPU ms | of the CPU, ngspice ms |
|---|---|---|---|---|
| MVTM | 20 | 33.86 | 33.86 | - |
| Ceff | 20 | 1.75 | 1.75 | - |
| ngspice, first point | 1 | 2015.67 | 2000.91 | 1980.0 |
| of it, session start and model load | 1 | 164.65 | 160.00 | 160.0 |
| ngspice, per further point | 5 | 1538.23 | 1540.34 | 1536.0 |

| ratio | wall, per further point | CPU, per further point | wall, first point with model load | CPU, first point with model load |
|---|---|---|---|---|
| ngspice / MVTM | 45.4 | 45.5 | 59.5 | 59.1 |
| ngspice / Ceff | 879.1 | 880.2 | 1,152.0 | 1,143.3 |
| MVTM / Ceff | 19.4 | 19.3 | 19.4 | 19.3 |

| method | gate delay ps | near-end slew ps | wire delay ps |
|---|---|---|---|
| MVTM | 1848.29 | 2827.97 | 243.63 |
| Ceff | 1825.33 | 2408.78 | 239.98 |
| ngspice | 1849.17 | 2821.65 | 242.72 |

## sky130A

`bench/drive.py` at commit 9a2023d with uncommitted changes on 2 cores, ngspice-45, sky130A sky130_fd_sc_hd__nand2_1 A:Y:fall (B), slew 20 ps, load pi:Cn=20f,R=500,Cf=480f. MVTM and Ceff are means over 20 calls after one untimed call. ngspice ran from an empty cache, and the further points are 5 loads of the same shape in one block of the same session. The CPU of ngspice rows adds this process's CPU to that of the ngspice process.

| method | calls | mean wall ms | mean CPU ms | of the CPU, ngspice ms |
|---|---|---|---|---|
| MVTM | 20 | 29.21 | 29.12 | - |
| Ceff | 20 | 1.62 | 1.62 | - |
| ngspice, first point | 1 | 6411.50 | 6394.19 | 6290.0 |
| of it, session start and model load | 1 | 5440.20 | 5430.00 | 5430.0 |
| ngspice, per further point | 5 | 910.47 | 913.90 | 910.0 |

| ratio | wall, per further point | CPU, per further point | wall, first point with model load | CPU, first point with model load |
|---|---|---|---|---|
| ngspice / MVTM | 31.2 | 31.4 | 219.5 | 219.6 |
| ngspice / Ceff | 563.3 | 565.3 | 3,966.4 | 3,955.1 |
| MVTM / Ceff | 18.1 | 18.0 | 18.1 | 18.0 |

| method | gate delay ps | near-end slew ps | wire delay ps |
|---|---|---|---|
| MVTM | 2484.84 | 3690.12 | 242.11 |
| Ceff | 2468.02 | 3282.14 | 240.00 |
| ngspice | 2485.14 | 3696.34 | 241.68 |
