* etlow cells build wrote this file: etlow_a21oi_1, function (!((A1&A2)|B1)), twin sky130_fd_sc_hd__a21oi_1
.subckt etlow_a21oi_1 A1 A2 B1 VGND VNB VPB VPWR Y
X0 Y A1 n0 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.3 m=2 mult=2
X1 n0 A2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.3 m=2 mult=2
X2 Y B1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.3
X3 Y B1 p0 VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15 m=5 mult=5
X4 p0 A1 VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15 m=5 mult=5
X5 p0 A2 VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15 m=5 mult=5
.ends etlow_a21oi_1
