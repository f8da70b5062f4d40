* Sallen-Key network of sallen_key, lumped into one device each, around an opamp2 whose follower
* loop is broken at its inverting input
Rflt_src vcm flt_in 100
Xflt_r1 flt_in flt_x 0 sky130_fd_pr__res_high_po w=0.35 l=4400
Xflt_r2 flt_x flt_y 0 sky130_fd_pr__res_high_po w=0.35 l=4400
Xflt_c1 flt_x flt_out sky130_fd_pr__cap_mim_m3_1 w=30 l=840
Xflt_c2 flt_y 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=420
Xflt_amp flt_y flt_gn flt_out flt_ib vdd 0 opamp2
Iflt_b flt_ib 0 2u
Cflt_load flt_out 0 10p
Lflt flt_out flt_gn {lbreak}
Cflt inj_cm flt_gn {cbreak}
