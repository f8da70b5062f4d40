* amp: folded-cascode OTA with class-A Miller output stage and CMFB

.subckt amp in_p in_n out_p out_n sense_p sense_n fold_p fold_n sink_ref cc_a cc_a_b cc_b cc_b_b cc_c cc_c_b vcm ib vdd vss

* bias from ib
Xpb ib ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
* 2 uA reference, near weak inversion so the tail saturates at about 0.1 V
Xpr bias_n ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
Xnr bias_n bias_n vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* unit nfet for the sinks, Vov near 0.15 V
Xpc bias_cn ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
Xnc bias_cn bias_cn fold_ref vss sky130_fd_pr__nfet_01v8 w=2.2 l=2 ad=0.638 as=0.638 pd=4.98 ps=4.98
* replica of the nfet cascode at its current density
Xnf fold_ref fold_ref lift vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xrlift lift vss vss sky130_fd_pr__res_high_po w=0.35 l=78
* 79 kohm lifts the folding nodes by 0.16 V, to about 0.68 V at tt, so the degenerated sinks
* keep their headroom. Poly here tracks the poly under the sinks.
Xnt bias_top bias_n vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xptd bias_top bias_top vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
* reference of the top loads, strong inversion, doubled with them so they keep 9 uA
Xnp bias_cp bias_n vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xpp bias_cp bias_cp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Same device type as the cascodes, run 0.3 V to 0.4 V above its threshold. The top loads then
* sit 0.1 V or more above their Vdsat at every corner.
Xpq bias_t ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
Xnq bias_t bias_t vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
* low-Vdsat reference for the nfet CMFB tails

* input pair
Xpt tail ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 m=24
* 48 uA, keeps saturated with 0.27 V at ss_cold and 1.71 V
Xp1p fold_p in_p tail tail sky130_fd_pr__pfet_01v8_lvt w=480 l=0.5 ad=139.2 as=139.2 pd=960.58 ps=960.58
* gm1 about 0.42 mS at 24 uA, deep in weak inversion. 240 um2 halves the flicker noise at 32 kHz
* and gives 0.7 mV Vth sigma; short L keeps Vsg low for the tail.
Xp1n fold_n in_n tail tail sky130_fd_pr__pfet_01v8_lvt w=480 l=0.5 ad=139.2 as=139.2 pd=960.58 ps=960.58

* folding sink reference
* The dac sinks a copy of two unit currents from sink_ref, so the fixed sinks give up 15.5 units,
* the dac's mean share of each folding node. Their sum then holds at every corner, and so does the
* current left to the CMFB sinks.
Xps sink_ref ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=26.8 l=2 ad=7.772 as=7.772 pd=54.18 ps=54.18
* 3.35 uA, for 26 uA a sink before the dac copy comes out
Xnsr sink_ref sink_ref sink_deg vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xrsr sink_deg vss vss sky130_fd_pr__res_high_po w=1.41 l=335
* 7.75 times the sinks' degeneration, as the sinks are 7.75 times its width

* folding sinks
Xnsp fold_p sink_ref deg_p vss sky130_fd_pr__nfet_01v8 w=31 l=4 ad=8.99 as=8.99 pd=62.58 ps=62.58
* about 22 uA at tt, beside the dac's mean share of 4 uA
Xnsn fold_n sink_ref deg_n vss sky130_fd_pr__nfet_01v8 w=31 l=4 ad=8.99 as=8.99 pd=62.58 ps=62.58
Xrdp deg_p vss vss sky130_fd_pr__res_high_po w=1.41 l=42.2
* 10 kohm against 1/gm near 3 kohm: the sinks' noise current falls to about that of the resistor
Xrdn deg_n vss vss sky130_fd_pr__res_high_po w=1.41 l=42.2

* CMFB sinks
* 4 to 6 uA at every corner. Degenerated to the old transconductance, so the CMFB loop keeps its
* crossover, with a Vdsat near 0.12 V instead of 0.5 V.
Xnkp fold_p cm_ctl cm_deg_p vss sky130_fd_pr__nfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xnkn fold_n cm_ctl cm_deg_n vss sky130_fd_pr__nfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xrkp cm_deg_p vss vss sky130_fd_pr__res_high_po w=0.35 l=33
* 33 kohm
Xrkn cm_deg_n vss vss sky130_fd_pr__res_high_po w=0.35 l=33

* cascodes and top loads
Xncp mid_p bias_cn fold_p vss sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
* 9 uA, intrinsic gain near 300 sets the first-stage gain
Xncn mid_n bias_cn fold_n vss sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xpcp mid_p bias_cp load_p vdd sky130_fd_pr__pfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
* The cascode and the top load share the output device's Vsg, which is only 0.38 V at fs 85 C.
* A regular pfet needs 0.11 V of Vdsat there, where the lvt one needed 0.37 V.
Xpcn mid_n bias_cp load_n vdd sky130_fd_pr__pfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
Xplp load_p bias_top vdd vdd sky130_fd_pr__pfet_01v8 w=72 l=4 ad=20.88 as=20.88 pd=144.6 ps=144.6
* 9 uA fixed, regular pfet for its small mismatch, wide for a Vdsat of 0.13 V or less
Xpln load_n bias_top vdd vdd sky130_fd_pr__pfet_01v8 w=72 l=4 ad=20.88 as=20.88 pd=144.6 ps=144.6

* output stage
Xpop out_p mid_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=1 ad=8.7 as=8.7 pd=60.58 ps=60.58
* gm2 about 0.23 mS at 21 uA; its Vsg puts mid near 1.18 V, inside the cascode headroom
Xpon out_n mid_n vdd vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=1 ad=8.7 as=8.7 pd=60.58 ps=60.58
Xnop out_p bias_n vss vss sky130_fd_pr__nfet_01v8 w=36 l=4 ad=10.44 as=10.44 pd=72.58 ps=72.58
* 21 uA class-A sink, pulls 5 pF of load through 0.5 V in well under 1 us
Xnon out_n bias_n vss vss sky130_fd_pr__nfet_01v8 w=36 l=4 ad=10.44 as=10.44 pd=72.58 ps=72.58

* Miller compensation
Xrzp1 mid_p zero1_p vss sky130_fd_pr__res_high_po w=1.41 l=85.49
Xrzp2 zero1_p zero_p vss sky130_fd_pr__res_high_po w=1.41 l=85.49
* 40 kohm moves the zero into the left half plane near the output pole
Xrzn1 mid_n zero1_n vss sky130_fd_pr__res_high_po w=1.41 l=85.49
Xrzn2 zero1_n zero_n vss sky130_fd_pr__res_high_po w=1.41 l=85.49
* 0.58 pF at 40 dB, loop crossover near 0.87 MHz at beta = 1/100. The differential Miller
* capacitance follows the feedback factor, so the crossover, the closed-loop time constant and the
* chopped settling loss stay those of 40 dB at every gain. The common-mode loop also closes through
* these capacitors and needs the whole 0.58 pF at every gain (with a tenth it crosses near 10 MHz
* with 11 deg), so no piece is ever taken out: a switched piece is turned across instead, from
* this side's zero node to the other side's output. There it adds to the common-mode capacitance
* and subtracts from the differential one. In half units of 29 fF, 11 always on the same side and
* 9 switched: same side minus across gives 20, 10, 4 and 2 half units, 1, 1/2, 1/5 and 1/10.
Xccp zero_p out_p sky130_fd_pr__cap_mim_m3_1 w=12.61 l=12.61
* 11 half units, 0.32 pF
Xccn zero_n out_n sky130_fd_pr__cap_mim_m3_1 w=12.61 l=12.61
Xcap za_p out_p sky130_fd_pr__cap_mim_m3_1 w=3.8 l=3.8
* piece a, 1 half unit: same side unless 60 dB
Xcan za_n out_n sky130_fd_pr__cap_mim_m3_1 w=3.8 l=3.8
Xcbp zb_p out_p sky130_fd_pr__cap_mim_m3_1 w=6.58 l=6.58
* piece b, 3 half units: same side at 40 and 46 dB
Xcbn zb_n out_n sky130_fd_pr__cap_mim_m3_1 w=6.58 l=6.58
Xccp_c zc_p out_p sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
* piece c, 5 half units: same side at 40 dB
Xccn_c zc_n out_n sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
* pfet switches at the zero nodes, which sit near 1.1 V at every corner: a 0.5 V overdrive, about
* 2 kohm beside the 40 kohm of Rz. The same-side switch takes cc_x, the across one cc_x_b.
Xsap za_p cc_a zero_p vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xsan za_n cc_a zero_n vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xxap za_p cc_a_b zero_n vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xxan za_n cc_a_b zero_p vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xsbp zb_p cc_b zero_p vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xsbn zb_n cc_b zero_n vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xxbp zb_p cc_b_b zero_n vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xxbn zb_n cc_b_b zero_p vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xscp zc_p cc_c zero_p vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xscn zc_n cc_c zero_n vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xxcp zc_p cc_c_b zero_n vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xxcn zc_n cc_c_b zero_p vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

* CMFB sense pairs
* At 1.71 V an nfet pair loses its low side and a pfet pair its high side before the outputs
* reach vcm +/-0.5 V, so each output drives one of each. Their degenerated slopes are equal, so
* the sum stays odd about vcm and the common mode holds over the whole swing. Each pair has a
* tail per source and the resistor between the sources, which costs no headroom.
Xncsp cm_ctl sense_p ns_p vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
* 1 uA per source, weak inversion
Xncrp vdd vcm nr_p vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
Xntsp ns_p bias_t vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xntrp nr_p bias_t vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xrnp1 ns_p rnp1 vss sky130_fd_pr__res_high_po w=0.35 l=93.3
Xrnp2 rnp1 rnp2 vss sky130_fd_pr__res_high_po w=0.35 l=93.3
Xrnp3 rnp2 rnp3 vss sky130_fd_pr__res_high_po w=0.35 l=93.3
Xrnp4 rnp3 rnp4 vss sky130_fd_pr__res_high_po w=0.35 l=93.3
Xrnp5 rnp4 nr_p vss sky130_fd_pr__res_high_po w=0.35 l=93.3
* 470 kohm: linear to 0.55 V of input difference at 1 uA per source
Xpcsp cm_pin sense_p ps_p ps_p sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
Xpcrp vss vcm pr_p pr_p sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
Xptsp ps_p ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xptrp pr_p ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xrpp1 ps_p rpp1 vss sky130_fd_pr__res_high_po w=0.35 l=93.3
Xrpp2 rpp1 rpp2 vss sky130_fd_pr__res_high_po w=0.35 l=93.3
Xrpp3 rpp2 rpp3 vss sky130_fd_pr__res_high_po w=0.35 l=93.3
Xrpp4 rpp3 rpp4 vss sky130_fd_pr__res_high_po w=0.35 l=93.3
Xrpp5 rpp4 pr_p vss sky130_fd_pr__res_high_po w=0.35 l=93.3

Xncsn cm_ctl sense_n ns_n vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
Xncrn vdd vcm nr_n vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
Xntsn ns_n bias_t vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xntrn nr_n bias_t vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xrnn1 ns_n rnn1 vss sky130_fd_pr__res_high_po w=0.35 l=93.3
Xrnn2 rnn1 rnn2 vss sky130_fd_pr__res_high_po w=0.35 l=93.3
Xrnn3 rnn2 rnn3 vss sky130_fd_pr__res_high_po w=0.35 l=93.3
Xrnn4 rnn3 rnn4 vss sky130_fd_pr__res_high_po w=0.35 l=93.3
Xrnn5 rnn4 nr_n vss sky130_fd_pr__res_high_po w=0.35 l=93.3
Xpcsn cm_pin sense_n ps_n ps_n sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
Xpcrn vss vcm pr_n pr_n sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
Xptsn ps_n ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xptrn pr_n ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xrpn1 ps_n rpn1 vss sky130_fd_pr__res_high_po w=0.35 l=93.3
Xrpn2 rpn1 rpn2 vss sky130_fd_pr__res_high_po w=0.35 l=93.3
Xrpn3 rpn2 rpn3 vss sky130_fd_pr__res_high_po w=0.35 l=93.3
Xrpn4 rpn3 rpn4 vss sky130_fd_pr__res_high_po w=0.35 l=93.3
Xrpn5 rpn4 pr_n vss sky130_fd_pr__res_high_po w=0.35 l=93.3

* pfet sense currents folded up to cm_ctl
Xnm1 cm_pin cm_pin vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xnm2 cm_up cm_pin vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xpm1 cm_up cm_up vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xpm2 cm_ctl cm_up vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* CMFB integrating node
* cm_ctl takes the pfet sense current in and the nfet sense current out, so it integrates their
* difference. The CMFB sinks then take whatever the dac and gm leave and the output common mode
* stays within 15 mV of vcm. The series RC gives the loop a zero near 0.3 MHz and caps its gain
* above it; a diode load here left 0.1 V to 0.3 V of common-mode error.
Xrc1 cm_ctl cm_zero vss sky130_fd_pr__res_high_po w=0.35 l=49.2
* 50 kohm sets the CMFB unity-gain frequency near 1.5 MHz
Xco1 cm_zero vss sky130_fd_pr__cap_mim_m3_1 w=26 l=26
Xco2 cm_zero vss sky130_fd_pr__cap_mim_m3_1 w=26 l=26
Xco3 cm_zero vss sky130_fd_pr__cap_mim_m3_1 w=26 l=26
Xco4 cm_zero vss sky130_fd_pr__cap_mim_m3_1 w=26 l=26
Xco5 cm_zero vss sky130_fd_pr__cap_mim_m3_1 w=26 l=26
Xco6 cm_zero vss sky130_fd_pr__cap_mim_m3_1 w=26 l=26
Xco7 cm_zero vss sky130_fd_pr__cap_mim_m3_1 w=26 l=26
Xco8 cm_zero vss sky130_fd_pr__cap_mim_m3_1 w=26 l=26
* 10.8 pF in eight plates: the zero near 0.3 MHz keeps 52 deg of CMFB margin with low passives

Cmid_p mid_p vss 10f
* estimated wire load
Cmid_n mid_n vss 10f
* estimated wire load
Cfold_p fold_p vss 15f
* estimated wire load, shared with dac and gm
Cfold_n fold_n vss 15f
* estimated wire load, shared with dac and gm
Ctail tail vss 10f
* estimated wire load
Ccm_ctl cm_ctl vss 5f
* estimated wire load
Cout_p out_p vss 20f
* estimated wire load
Cout_n out_n vss 20f
* estimated wire load
.ends amp
