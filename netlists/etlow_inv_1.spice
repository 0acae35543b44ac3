* etlow cells build wrote this file: etlow_inv_1, function (!A), twin sky130_fd_sc_hd__inv_1
.subckt etlow_inv_1 A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.5 l=0.3 m=2 mult=2
X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15 m=3 mult=3
.ends etlow_inv_1
