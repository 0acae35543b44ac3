* etlow cells build wrote this file: etlow_mux2_1, function ((A0&!S)|(A1&S)), twin sky130_fd_sc_hd__mux2_1
.subckt etlow_mux2_1 A0 A1 S VGND VNB VPB VPWR X
X0 sb S VGND VNB sky130_fd_pr__nfet_01v8 w=0.5 l=0.3
X1 sb S VGND VNB sky130_fd_pr__nfet_01v8 w=0.5 l=0.3
X2 sb S VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
X3 sb S VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
X4 sb S VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
X5 a0b A0 VGND VNB sky130_fd_pr__nfet_01v8 w=0.5 l=0.3
X6 a0b A0 VGND VNB sky130_fd_pr__nfet_01v8 w=0.5 l=0.3
X7 a0b A0 VGND VNB sky130_fd_pr__nfet_01v8 w=0.5 l=0.3
X8 a0b A0 VGND VNB sky130_fd_pr__nfet_01v8 w=0.5 l=0.3
X9 a0b A0 VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
X10 a0b A0 VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
X11 a0b A0 VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
X12 a0b A0 VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
X13 a0b A0 VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
X14 a0b A0 VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
X15 a1b A1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.5 l=0.3
X16 a1b A1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.5 l=0.3
X17 a1b A1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.5 l=0.3
X18 a1b A1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.5 l=0.3
X19 a1b A1 VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
X20 a1b A1 VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
X21 a1b A1 VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
X22 a1b A1 VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
X23 a1b A1 VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
X24 a1b A1 VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
X25 m sb a0b VNB sky130_fd_pr__nfet_01v8 w=0.5 l=0.3
X26 m sb a0b VNB sky130_fd_pr__nfet_01v8 w=0.5 l=0.3
X27 m sb a0b VNB sky130_fd_pr__nfet_01v8 w=0.5 l=0.3
X28 m sb a0b VNB sky130_fd_pr__nfet_01v8 w=0.5 l=0.3
X29 m S a0b VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
X30 m S a0b VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
X31 m S a0b VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
X32 m S a0b VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
X33 m S a0b VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
X34 m S a0b VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
X35 m S a1b VNB sky130_fd_pr__nfet_01v8 w=0.5 l=0.3
X36 m S a1b VNB sky130_fd_pr__nfet_01v8 w=0.5 l=0.3
X37 m S a1b VNB sky130_fd_pr__nfet_01v8 w=0.5 l=0.3
X38 m S a1b VNB sky130_fd_pr__nfet_01v8 w=0.5 l=0.3
X39 m sb a1b VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
X40 m sb a1b VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
X41 m sb a1b VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
X42 m sb a1b VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
X43 m sb a1b VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
X44 m sb a1b VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
X45 X m VGND VNB sky130_fd_pr__nfet_01v8 w=0.5 l=0.3
X46 X m VGND VNB sky130_fd_pr__nfet_01v8 w=0.5 l=0.3
X47 X m VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
X48 X m VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
X49 X m VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
.ends etlow_mux2_1
