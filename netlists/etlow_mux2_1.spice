* etlow cells build wrote this file: etlow_mux2_1, function ((A0&!S)|(A1&S)), twin sky130_fd_sc_hd__mux2_1
.subckt etlow_mux2_1 A0 A1 S VGND VNB VPB VPWR X
X0 sb S VGND VNB sky130_fd_pr__nfet_01v8 w=0.5 l=0.3 m=2 mult=2
X1 sb S VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15 m=3 mult=3
X2 a0b A0 VGND VNB sky130_fd_pr__nfet_01v8 w=0.5 l=0.3 m=4 mult=4
X3 a0b A0 VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15 m=6 mult=6
X4 a1b A1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.5 l=0.3 m=4 mult=4
X5 a1b A1 VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15 m=6 mult=6
X6 m sb a0b VNB sky130_fd_pr__nfet_01v8 w=0.5 l=0.3 m=4 mult=4
X7 m S a0b VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15 m=6 mult=6
X8 m S a1b VNB sky130_fd_pr__nfet_01v8 w=0.5 l=0.3 m=4 mult=4
X9 m sb a1b VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15 m=6 mult=6
X10 X m VGND VNB sky130_fd_pr__nfet_01v8 w=0.5 l=0.3 m=2 mult=2
X11 X m VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15 m=3 mult=3
.ends etlow_mux2_1
