* Mid-rail output, sg13g2

.subckt sg13g2_midrail Y A VDD VSS
XN0 Y VDD VSS VSS sg13_lv_nmos w=500.00n l=130.00n ng=1 m=1
XP0 Y VSS VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 m=1
XN1 VSS A VSS VSS sg13_lv_nmos w=500.00n l=130.00n ng=1 m=1
.ends
