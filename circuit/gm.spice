* gm: source-degenerated transconductor of the ripple-reduction loop

.subckt gm in_p in_n out_p out_n en vcm ib vdd vss

* bias from ib
Xpb ib ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xpr bias_n ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 1 uA into the tail reference
Xnr bias_n bias_n vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* enable
Xni en_b en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xpi en_b en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* input switches
* Transmission gates, because the integrator outputs swing to vcm +/-0.5 V, where one lvt
* device alone is off at ss_cold. Disabled, the inputs float and both gates sit at vcm.
Xnsip in_p en gate_p vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xpsip in_p en_b gate_p vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xnscp vcm en_b gate_p vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xpscp vcm en gate_p vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xnsin in_n en gate_n vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xpsin in_n en_b gate_n vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xnscn vcm en_b gate_n vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xpscn vcm en gate_n vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* degenerated pair
* Each source has its own 1 uA tail and the degeneration runs between the sources, so no DC
* current flows in it and the tails keep their headroom at vcm - 0.25 V.
Xnmp drain_p gate_p source_p vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* 1/gm near 40 kohm against 600 kohm of degeneration
Xnmn drain_n gate_n source_n vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xntp source_p bias_n vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xntn source_n bias_n vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xrd1 source_p deg1 vss sky130_fd_pr__res_high_po w=0.35 l=85
Xrd2 deg1 deg2 vss sky130_fd_pr__res_high_po w=0.35 l=85
Xrd3 deg2 deg3 vss sky130_fd_pr__res_high_po w=0.35 l=85
Xrd4 deg3 deg4 vss sky130_fd_pr__res_high_po w=0.35 l=85
Xrd5 deg4 deg5 vss sky130_fd_pr__res_high_po w=0.35 l=85
Xrd6 deg5 deg6 vss sky130_fd_pr__res_high_po w=0.35 l=85
Xrd7 deg6 source_n vss sky130_fd_pr__res_high_po w=0.35 l=85
* 600 kohm: Gm = 2.7 uS, 1.35 uA at 0.5 V, 3.3 mV at the OTA input at tt

* output mirrors
* The drains sit on pfet diodes near vdd - 0.5 V and reach the folding nodes through a second
* mirror, so the pair keeps its headroom wherever the folding nodes sit.
Xpdp drain_p drain_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xpmp mirror_p drain_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xnqp mirror_p mirror_p vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xnop out_p mirror_p vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xpdn drain_n drain_n vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xpmn mirror_n drain_n vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xnqn mirror_n mirror_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xnon out_n mirror_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends gm
