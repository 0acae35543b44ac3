.param
+ sw_tox_lv_nom = 4.148E-09
+ sw_tox_hv_nom = 11.60E-09

.param
* Separate Tox Corners from Monte Carlo for fet ff and ss
+ sw_tox_lv = {sw_tox_lv_corner+sw_tox_lv_mc}
+ sw_func_tox_lv_ratio = {sw_tox_lv/sw_tox_lv_nom}
+ sw_func_nsd_pw_cj = {sw_nsd_pw_cj/1.35E-03}

.param
+ sw_mm_vth0_sky130_fd_pr__nfet_01v8 = 3.356e-03 ;  Nmos VT

.param
+ sw_tox_lv_mc = 0
+ sw_vth0_sky130_fd_pr__nfet_01v8_mc = 0


*    statistics{
*       process{
*          vary sw_tox_lv_mc             dist=gauss   std=0.375e-10*process_mc_factor
*          vary sw_polycd                dist=gauss   std=1.5e-9*process_mc_factor
*          vary sw_nw_rs_mult            dist=lnorm   std=0.12*process_mc_factor
*          vary sw_nldd                  dist=gauss   std=2.5*process_mc_factor       percent=yes
*          vary sw_nsd_pw_cj             dist=gauss   std=2.5*process_mc_factor       percent=yes
*       }
*    }
