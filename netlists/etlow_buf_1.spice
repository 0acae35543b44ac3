* etlow cells build wrote this file: etlow_buf_1, function (A), twin sky130_fd_sc_hd__buf_1
.subckt etlow_buf_1 A VGND VNB VPB VPWR X
X0 ab A VGND VNB sky130_fd_pr__nfet_01v8 w=0.5 l=0.3 m=2 mult=2
X1 ab A VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15 m=3 mult=3
X2 X ab VGND VNB sky130_fd_pr__nfet_01v8 w=0.5 l=0.3 m=2 mult=2
X3 X ab VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15 m=3 mult=3
.ends etlow_buf_1
