* etlow cells build wrote this file: etlow_inv_4, function (!A), twin sky130_fd_sc_hd__inv_4
.subckt etlow_inv_4 A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.5 l=0.3
X1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.5 l=0.3
X2 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.5 l=0.3
X3 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.5 l=0.3
X4 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.5 l=0.3
X5 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.5 l=0.3
X6 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.5 l=0.3
X7 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.5 l=0.3
X8 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
X9 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
X10 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
X11 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
X12 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
X13 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
X14 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
X15 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
X16 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
X17 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
X18 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
X19 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
.ends etlow_inv_4
