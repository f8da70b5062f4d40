* opamp2: two-stage Miller op-amp for the Sallen-Key output filters

.subckt opamp2 in_p in_n out ib vdd vss

* reference diode
* 2 uA near weak inversion, so every copy saturates at about 0.08 V
Xpb ib ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* cascode and sink bias
* 1 uA into the sink diode
Xpn nb ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xnb nb nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 1 uA into a weak diode, ncas near 0.9 V leaves the sinks 0.24 V
Xpk ncas ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xnk ncas ncas vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=6 ad=0.145 as=0.145 pd=1.58 ps=1.58
* 1 uA out of a weak diode, pcas leaves the top mirror 0.35 V
Xnc pcas nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xpc pcas pcas vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58

* input pair
* tail 4 uA, twice the reference
Xpt tail ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
* We keep the pair at minimum L because the lvt pfet Vsg falls steeply with L: at
* ss_cold and 2 uA it is about 0.45 V here against 0.55 V at L = 0.5, and the
* follower must reach 1.155 V from a 1.71 V supply. Four instances a side (84 um2)
* set the offset, since this device mismatches by about 11 mV um. Wells tied to tail.
Xp1a f1 in_p tail tail sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 ad=17.4 as=17.4 pd=120.58 ps=120.58
Xp1b f1 in_p tail tail sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 ad=17.4 as=17.4 pd=120.58 ps=120.58
Xp1c f1 in_p tail tail sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 ad=17.4 as=17.4 pd=120.58 ps=120.58
Xp1d f1 in_p tail tail sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 ad=17.4 as=17.4 pd=120.58 ps=120.58
Xp2a f2 in_n tail tail sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 ad=17.4 as=17.4 pd=120.58 ps=120.58
Xp2b f2 in_n tail tail sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 ad=17.4 as=17.4 pd=120.58 ps=120.58
Xp2c f2 in_n tail tail sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 ad=17.4 as=17.4 pd=120.58 ps=120.58
Xp2d f2 in_n tail tail sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 ad=17.4 as=17.4 pd=120.58 ps=120.58

* folded cascode
* The pair's own ro is only about 0.4 Mohm at L = 0.35, so it drains into low-impedance
* folding nodes; a plain mirror load held the first stage to 21 dB.
* sinks 3x the sink diode, pair current plus about 1.5 uA a branch
Xn1s f1 nb vss vss sky130_fd_pr__nfet_01v8 w=6 l=8 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xn2s f2 nb vss vss sky130_fd_pr__nfet_01v8 w=6 l=8 ad=1.74 as=1.74 pd=12.58 ps=12.58
* cascodes near 35 uS
Xn1c o1 ncas f1 vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xn2c o2 ncas f2 vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* wide-swing cascoded mirror, diode side on o2, long L for matching
Xp3 t1 o2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xp4 t2 o2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xp3c o1 pcas t1 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xp4c o2 pcas t2 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* output stage
* 11 uA, wide for gm near 220 uS against the 10 pF load
Xn6 out o1 vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
* 5x the reference
Xp7 out ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=100 l=1 ad=29 as=29 pd=200.58 ps=200.58

* Miller compensation
* 13 kohm, zero into the left half plane
Xrz o1 nz vss sky130_fd_pr__res_high_po w=0.35 l=12
* 3.6 pF, unity gain near 1.8 MHz with gm1 near 52 uS
Xcc1 nz out sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xcc2 nz out sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* estimated wire load
Cw1 o1 vss 5f
Cw2 tail vss 5f
Cw3 out vss 10f
.ends opamp2
