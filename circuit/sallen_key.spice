* sallen_key: unity-gain Butterworth low-pass near 1 kHz

.subckt sallen_key in out ib vdd vss

* We use 4.4 Mohm resistors so that C2 and C1 stay near 25 and 51 pF (42 MIM units,
* about 0.04 mm2 a filter); their noise is about 0.4 uV/rtHz at the output.

* input resistor R1
* ten segments of 0.44 Mohm
Xr1_0 in r1_1 vss sky130_fd_pr__res_high_po w=0.35 l=440
Xr1_1 r1_1 r1_2 vss sky130_fd_pr__res_high_po w=0.35 l=440
Xr1_2 r1_2 r1_3 vss sky130_fd_pr__res_high_po w=0.35 l=440
Xr1_3 r1_3 r1_4 vss sky130_fd_pr__res_high_po w=0.35 l=440
Xr1_4 r1_4 r1_5 vss sky130_fd_pr__res_high_po w=0.35 l=440
Xr1_5 r1_5 r1_6 vss sky130_fd_pr__res_high_po w=0.35 l=440
Xr1_6 r1_6 r1_7 vss sky130_fd_pr__res_high_po w=0.35 l=440
Xr1_7 r1_7 r1_8 vss sky130_fd_pr__res_high_po w=0.35 l=440
Xr1_8 r1_8 r1_9 vss sky130_fd_pr__res_high_po w=0.35 l=440
Xr1_9 r1_9 x vss sky130_fd_pr__res_high_po w=0.35 l=440

* second resistor R2
Xr2_0 x r2_1 vss sky130_fd_pr__res_high_po w=0.35 l=440
Xr2_1 r2_1 r2_2 vss sky130_fd_pr__res_high_po w=0.35 l=440
Xr2_2 r2_2 r2_3 vss sky130_fd_pr__res_high_po w=0.35 l=440
Xr2_3 r2_3 r2_4 vss sky130_fd_pr__res_high_po w=0.35 l=440
Xr2_4 r2_4 r2_5 vss sky130_fd_pr__res_high_po w=0.35 l=440
Xr2_5 r2_5 r2_6 vss sky130_fd_pr__res_high_po w=0.35 l=440
Xr2_6 r2_6 r2_7 vss sky130_fd_pr__res_high_po w=0.35 l=440
Xr2_7 r2_7 r2_8 vss sky130_fd_pr__res_high_po w=0.35 l=440
Xr2_8 r2_8 r2_9 vss sky130_fd_pr__res_high_po w=0.35 l=440
Xr2_9 r2_9 y vss sky130_fd_pr__res_high_po w=0.35 l=440

* feedback capacitor C1
* 28 units of 1.82 pF, twice C2 for Q = 0.707
Xc1_0 x out sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xc1_1 x out sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xc1_2 x out sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xc1_3 x out sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xc1_4 x out sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xc1_5 x out sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xc1_6 x out sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xc1_7 x out sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xc1_8 x out sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xc1_9 x out sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xc1_10 x out sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xc1_11 x out sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xc1_12 x out sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xc1_13 x out sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xc1_14 x out sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xc1_15 x out sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xc1_16 x out sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xc1_17 x out sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xc1_18 x out sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xc1_19 x out sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xc1_20 x out sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xc1_21 x out sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xc1_22 x out sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xc1_23 x out sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xc1_24 x out sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xc1_25 x out sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xc1_26 x out sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xc1_27 x out sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* ground capacitor C2
* 14 units, 25.5 pF
Xc2_0 y vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xc2_1 y vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xc2_2 y vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xc2_3 y vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xc2_4 y vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xc2_5 y vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xc2_6 y vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xc2_7 y vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xc2_8 y vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xc2_9 y vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xc2_10 y vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xc2_11 y vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xc2_12 y vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xc2_13 y vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* follower
Xamp y out out ib vdd vss opamp2

* estimated wire load
Cwx x vss 20f
Cwy y vss 10f
.ends sallen_key
