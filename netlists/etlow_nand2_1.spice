* etlow cells build wrote this file: etlow_nand2_1, function (!(A&B)), twin sky130_fd_sc_hd__nand2_1
.subckt etlow_nand2_1 A B VGND VNB VPB VPWR Y
X0 Y A n0 VNB sky130_fd_pr__nfet_01v8 w=0.5 l=0.3 m=4 mult=4
X1 n0 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.5 l=0.3 m=4 mult=4
X2 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.85 l=0.15 m=3 mult=3
X3 Y B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.85 l=0.15 m=3 mult=3
.ends etlow_nand2_1
