.subckt  sky130_fd_pr__nfet_01v8  d g s b  mult=1
+ 
.param  l = 1 w = 1 nf = 1 ad = 0 as = 0 pd = 0 ps = 0 nrd = {0.14/w} nrs = {0.14/w}
+ sa = 0 sb = 0 sd = 0
+ swx_vth = {sw_vth0_sky130_fd_pr__nfet_01v8+sw_mm_vth0_sky130_fd_pr__nfet_01v8*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)+sw_vth0_sky130_fd_pr__nfet_01v8_mc}
+ swx_nrds = {89.1*nf/w+443.5}

Msky130_fd_pr__nfet_01v8  d g s b nshort_model l = {l} w = {w} ad = {ad} as = {as} pd = {pd} ps = {ps} nrd = {nrd} nrs = {nrs} sa = {sa} sb = {sb} sd = {sd} nf = {nf}
* + deltox = 0.3*(sw_tox_lv_corner - sw_tox_lv_nom) + sw_tox_lv_mc + sw_mm_tox_lv * mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)
+ delvto = {swx_vth*(0.008*8/l+0.992)*(0.035*7/w+0.965)*(0.001*56/(w*l)+0.999)}



.model nshort_model.1 nmos
+ wint = {2.1859E-8+sw_activecd} wl = 0 wln = 1
+ lint = {1.1932E-8-sw_polycd} ll = 0 lln = 1
+ cgso = {2.449068E-10/sw_func_tox_lv_ratio} cgdo = {2.449068E-10/sw_func_tox_lv_ratio} cgbo = {1E-13/sw_func_tox_lv_ratio}
+ jsws = 6E-10 cjs = {sw_nsd_pw_cj} mjs = 0.44
+ mjsws = 9E-4 cjsws = {3.67354204E-11*sw_func_nsd_pw_cj} cjswgs = {2.38232788E-10*sw_func_nsd_pw_cj}
.ends sky130_fd_pr__nfet_01v8

.subckt  sky130_fd_pr__nfet_g5v0d16v0 d g s b mult=1
+ 
.param  w = 5 l = 0.7 nf = 1 sa = 0 sb = 0 sd = 0

rldd d d1  r = {(1/w)*5906.5*sw_nw_rs_mult*1.03} tc1 = 1.483e-3 tc2 = 7.824e-6
.ends sky130_fd_pr__nfet_g5v0d16v0
