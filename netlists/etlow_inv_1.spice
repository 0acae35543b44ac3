* etlow cells build wrote this file: etlow_inv_1, function (!A), twin sky130_fd_sc_hd__inv_1
.subckt etlow_inv_1 A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.5 l=0.3
X1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.5 l=0.3
X2 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
X3 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
X4 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
.ends etlow_inv_1
