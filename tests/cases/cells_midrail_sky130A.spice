* Mid-rail output, sky130

.subckt sky130_fd_sc_hd__midrail A VGND VNB VPB VPWR Y
X0 Y VPWR VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X1 Y VGND VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=2e+06u l=150000u
X2 VGND A VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
.ends
