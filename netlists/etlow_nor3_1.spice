* etlow cells build wrote this file: etlow_nor3_1, function (!((A|B)|C)), twin sky130_fd_sc_hd__nor3_1
.subckt etlow_nor3_1 A B C VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.3
X1 Y B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.3
X2 Y C VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.3
X3 Y A p0 VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
X4 Y A p0 VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
X5 Y A p0 VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
X6 Y A p0 VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
X7 Y A p0 VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
X8 Y A p0 VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
X9 Y A p0 VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
X10 Y A p0 VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
X11 Y A p0 VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
X12 Y A p0 VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
X13 p0 B p1 VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
X14 p0 B p1 VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
X15 p0 B p1 VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
X16 p0 B p1 VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
X17 p0 B p1 VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
X18 p0 B p1 VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
X19 p0 B p1 VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
X20 p0 B p1 VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
X21 p0 B p1 VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
X22 p0 B p1 VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
X23 p1 C VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
X24 p1 C VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
X25 p1 C VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
X26 p1 C VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
X27 p1 C VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
X28 p1 C VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
X29 p1 C VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
X30 p1 C VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
X31 p1 C VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
X32 p1 C VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
.ends etlow_nor3_1
