* etlow cells build wrote this file: etlow_a21oi_1, function (!((A1&A2)|B1)), twin sky130_fd_sc_hd__a21oi_1
.subckt etlow_a21oi_1 A1 A2 B1 VGND VNB VPB VPWR Y
X0 Y A1 n0 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.3
X1 Y A1 n0 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.3
X2 n0 A2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.3
X3 n0 A2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.3
X4 Y B1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.3
X5 Y B1 p0 VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
X6 Y B1 p0 VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
X7 Y B1 p0 VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
X8 Y B1 p0 VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
X9 Y B1 p0 VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
X10 p0 A1 VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
X11 p0 A1 VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
X12 p0 A1 VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
X13 p0 A1 VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
X14 p0 A1 VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
X15 p0 A2 VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
X16 p0 A2 VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
X17 p0 A2 VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
X18 p0 A2 VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
X19 p0 A2 VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
.ends etlow_a21oi_1
