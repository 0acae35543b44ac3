* etlow cells build wrote this file: etlow_inv_4, function (!A), twin sky130_fd_sc_hd__inv_4
.subckt etlow_inv_4 A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.5 l=0.3 m=8 mult=8
X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15 m=12 mult=12
.ends etlow_inv_4
