* rrl_atten: the CH2 outputs into the RRL core, attenuated at 54 and 60 dB
* The RRL's unity-gain frequency grows with the gain, fu = A (Gm / gm1) / (2 pi Rint Cint). Near
* the chopping frequency the loop then takes part of the chopped signal itself: with fu at 9 to
* 17 kHz at 60 dB the gain read 59.06 to 60.34 dB over the corners, 4 to 19% below the resistor
* ratio. So the core's input is divided here: about 1/2 at 54 dB and 1/3 at 60 dB, and fu stays
* at 2 to 6 kHz at every setting. The RRL then holds the integrator input, not CH2, at the
* integrator's offset, so the ripple floor at CH2 grows by the same factors: at 60 dB a quarter
* read 4.6 mV of ripple in one of two seeds at tt (5 mV allowed), so 60 dB takes a third. At 40 and 46 dB the series resistors are
* bypassed and no shunt is in, so the trim, which always runs at 40 dB, sees the core as before.
* The core's input is Rint, 2 Mohm to the integrator's virtual ground behind CH3.

.subckt rrl_atten in_p in_n out_p out_n e1 e1_b s54 s54_b s60 s60_b vdd vss

* series resistors, 2 x 200 kohm a side, the Rint segment
Xrs_p1 in_p rs_p vss sky130_fd_pr__res_high_po w=0.35 l=199
Xrs_p2 rs_p out_p vss sky130_fd_pr__res_high_po w=0.35 l=199
Xrs_n1 in_n rs_n vss sky130_fd_pr__res_high_po w=0.35 l=199
Xrs_n2 rs_n out_n vss sky130_fd_pr__res_high_po w=0.35 l=199

* bypass at 40 and 46 dB (e1 low): in series with the 2 Mohm of Rint, a few kohm shift fu by 0.3%
Xbp_n in_p e1_b out_p vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xbp_p in_p e1 out_p vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xbn_n in_n e1_b out_n vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xbn_p in_n e1 out_n vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

* shunts between the outputs, each switched at its middle, at the common mode
* 54 dB: 600 kohm a half, 600 || 2000 = 462 kohm against 400: 0.54
Xh54_p1 out_p h54_p1 vss sky130_fd_pr__res_high_po w=0.35 l=199
Xh54_p2 h54_p1 h54_p2 vss sky130_fd_pr__res_high_po w=0.35 l=199
Xh54_p3 h54_p2 m54_p vss sky130_fd_pr__res_high_po w=0.35 l=199
Xh54_n1 out_n h54_n1 vss sky130_fd_pr__res_high_po w=0.35 l=199
Xh54_n2 h54_n1 h54_n2 vss sky130_fd_pr__res_high_po w=0.35 l=199
Xh54_n3 h54_n2 m54_n vss sky130_fd_pr__res_high_po w=0.35 l=199
Xs54_n m54_p s54 m54_n vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xs54_p m54_p s54_b m54_n vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 60 dB: 250 kohm a half, 250 || 2000 = 222 kohm against 400: 0.36
Xh60_p out_p m60_p vss sky130_fd_pr__res_high_po w=0.35 l=249
Xh60_n out_n m60_n vss sky130_fd_pr__res_high_po w=0.35 l=249
Xs60_n m60_p s60 m60_n vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xs60_p m60_p s60_b m60_n vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* estimated wire load
Cw_out_p out_p vss 10f
Cw_out_n out_n vss 10f
.ends rrl_atten
