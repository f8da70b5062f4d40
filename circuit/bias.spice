* bias: IBIAS mirrors to every block and the vcm divider

.subckt bias ibias vcm ib_amp ib_dac ib_gm ib_int ib_skp ib_skn vdd vss

* reference diode
* Self-cascode pairs share one gate. The long lower device sits at about 0.28 V
* drain voltage and the upper one saturates, so an output holds within 0.35% of the
* reference from 0.4 to 1.4 V on its pin.
Xrt ibias ibias mr vss sky130_fd_pr__nfet_01v8 w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58
Xrb mr ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58

* 2 uA outputs
* each a copy of the reference pair, 0.4% sigma
Xat ib_amp ibias ma vss sky130_fd_pr__nfet_01v8 w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58
Xab ma ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xdt ib_dac ibias md vss sky130_fd_pr__nfet_01v8 w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58
Xdb md ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xgt ib_gm ibias mg vss sky130_fd_pr__nfet_01v8 w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58
Xgb mg ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xit ib_int ibias mi vss sky130_fd_pr__nfet_01v8 w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58
Xib mi ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xpt ib_skp ibias mp vss sky130_fd_pr__nfet_01v8 w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58
Xpb mp ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xnt ib_skn ibias mn vss sky130_fd_pr__nfet_01v8 w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58
Xnb mn ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58

* vcm divider
* 4 x 225 kohm a side, 1 uA from a 1.8 V supply
Xru1 vdd vu1 vss sky130_fd_pr__res_high_po w=0.35 l=225
Xru2 vu1 vu2 vss sky130_fd_pr__res_high_po w=0.35 l=225
Xru3 vu2 vu3 vss sky130_fd_pr__res_high_po w=0.35 l=225
Xru4 vu3 vcm vss sky130_fd_pr__res_high_po w=0.35 l=225
Xrd1 vcm vd1 vss sky130_fd_pr__res_high_po w=0.35 l=225
Xrd2 vd1 vd2 vss sky130_fd_pr__res_high_po w=0.35 l=225
Xrd3 vd2 vd3 vss sky130_fd_pr__res_high_po w=0.35 l=225
Xrd4 vd3 vss vss sky130_fd_pr__res_high_po w=0.35 l=225
* 3.6 pF against chopper kickback, 100 kHz corner with the 450 kohm source
Xcv1 vcm vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xcv2 vcm vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* estimated wire load
Cw1 ibias vss 20f
Cw2 vcm vss 20f
.ends bias
