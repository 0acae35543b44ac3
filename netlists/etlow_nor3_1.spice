* etlow cells build wrote this file: etlow_nor3_1, function (!((A|B)|C)), twin sky130_fd_sc_hd__nor3_1
.subckt etlow_nor3_1 A B C VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.3
X1 Y B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.3
X2 Y C VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.3
X3 Y A p0 VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15 m=10 mult=10
X4 p0 B p1 VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15 m=10 mult=10
X5 p1 C VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15 m=10 mult=10
.ends etlow_nor3_1
