* etlow cells build wrote this file: etlow_nand2_1, function (!(A&B)), twin sky130_fd_sc_hd__nand2_1
.subckt etlow_nand2_1 A B VGND VNB VPB VPWR Y
X0 Y A n0 VNB sky130_fd_pr__nfet_01v8 w=0.5 l=0.3
X1 Y A n0 VNB sky130_fd_pr__nfet_01v8 w=0.5 l=0.3
X2 Y A n0 VNB sky130_fd_pr__nfet_01v8 w=0.5 l=0.3
X3 Y A n0 VNB sky130_fd_pr__nfet_01v8 w=0.5 l=0.3
X4 n0 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.5 l=0.3
X5 n0 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.5 l=0.3
X6 n0 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.5 l=0.3
X7 n0 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.5 l=0.3
X8 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.85 l=0.15
X9 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.85 l=0.15
X10 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.85 l=0.15
X11 Y B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.85 l=0.15
X12 Y B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.85 l=0.15
X13 Y B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.85 l=0.15
.ends etlow_nand2_1
