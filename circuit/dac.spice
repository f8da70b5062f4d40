* dac: 5-bit current-steering offset trim at the OTA folding nodes

.subckt dac d0 d1 d2 d3 d4 fold_p fold_n ib vdd vss

* bias from ib
Xpb ib ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
* same unit as the OTA tail, so the replica tail follows it over temperature

* reference step
* A supply divider sets 25 mV across Xrs, centred on vdd/2. The step is a resistor ratio, so
* poly corners cancel and the span only follows the supply (+/-5%).
Xru1 vdd upper1 vss sky130_fd_pr__res_high_po w=0.35 l=98.5
Xru2 upper1 upper2 vss sky130_fd_pr__res_high_po w=0.35 l=98.5
Xru3 upper2 upper3 vss sky130_fd_pr__res_high_po w=0.35 l=98.5
Xru4 upper3 upper4 vss sky130_fd_pr__res_high_po w=0.35 l=98.5
Xru5 upper4 upper5 vss sky130_fd_pr__res_high_po w=0.35 l=98.5
Xru6 upper5 upper6 vss sky130_fd_pr__res_high_po w=0.35 l=98.5
Xru7 upper6 upper7 vss sky130_fd_pr__res_high_po w=0.35 l=98.5
Xru8 upper7 upper8 vss sky130_fd_pr__res_high_po w=0.35 l=98.5
Xru9 upper8 ref_hi vss sky130_fd_pr__res_high_po w=0.35 l=98.5
Xrs ref_hi ref_lo vss sky130_fd_pr__res_high_po w=0.35 l=25
Xrl1 ref_lo lower1 vss sky130_fd_pr__res_high_po w=0.35 l=98.5
Xrl2 lower1 lower2 vss sky130_fd_pr__res_high_po w=0.35 l=98.5
Xrl3 lower2 lower3 vss sky130_fd_pr__res_high_po w=0.35 l=98.5
Xrl4 lower3 lower4 vss sky130_fd_pr__res_high_po w=0.35 l=98.5
Xrl5 lower4 lower5 vss sky130_fd_pr__res_high_po w=0.35 l=98.5
Xrl6 lower5 lower6 vss sky130_fd_pr__res_high_po w=0.35 l=98.5
Xrl7 lower6 lower7 vss sky130_fd_pr__res_high_po w=0.35 l=98.5
Xrl8 lower7 lower8 vss sky130_fd_pr__res_high_po w=0.35 l=98.5
Xrl9 lower8 vss vss sky130_fd_pr__res_high_po w=0.35 l=98.5
* 1.8 Mohm in all, 1 uA

* replica of the OTA input pair
* The pair runs at the OTA pair's current per square, so its current split for the fixed step
* scales with gm1 and the span stays near 31 Iu / gm1 = 20.5 mV from -40 C to 85 C.
Xpt rep_tail ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
* 2 uA tail, with its node near the OTA tail level since the gates sit at vdd/2
Xpra unit_bias ref_lo rep_tail rep_tail sky130_fd_pr__pfet_01v8_lvt w=160 l=8 ad=46.4 as=46.4 pd=320.58 ps=320.58
* W/L 20 at 1 uA matches the OTA pair's 480 at 24 uA; 1280 um2 keeps the step error near 2%
Xprb rep_b ref_hi rep_tail rep_tail sky130_fd_pr__pfet_01v8_lvt w=160 l=8 ad=46.4 as=46.4 pd=320.58 ps=320.58

* difference of the replica currents
Xnb rep_b rep_b vss vss sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xnbc unit_bias rep_b vss vss sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
* takes the smaller replica current back out of unit_bias
Xnd unit_bias unit_bias vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=8 ad=0.435 as=0.435 pd=3.58 ps=3.58
* carries the difference, about 0.39 uA, as 1.5 units

* unit sinks
* Iu about 0.26 uA at tt, strong inversion for matching; one instance per unit
Xu0_0 bit0 unit_bias vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xu1_0 bit1 unit_bias vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xu1_1 bit1 unit_bias vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xu2_0 bit2 unit_bias vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xu2_1 bit2 unit_bias vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xu2_2 bit2 unit_bias vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xu2_3 bit2 unit_bias vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xu3_0 bit3 unit_bias vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xu3_1 bit3 unit_bias vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xu3_2 bit3 unit_bias vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xu3_3 bit3 unit_bias vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xu3_4 bit3 unit_bias vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xu3_5 bit3 unit_bias vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xu3_6 bit3 unit_bias vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xu3_7 bit3 unit_bias vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xu4_0 bit4 unit_bias vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xu4_1 bit4 unit_bias vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xu4_2 bit4 unit_bias vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xu4_3 bit4 unit_bias vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xu4_4 bit4 unit_bias vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xu4_5 bit4 unit_bias vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xu4_6 bit4 unit_bias vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xu4_7 bit4 unit_bias vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xu4_8 bit4 unit_bias vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xu4_9 bit4 unit_bias vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xu4_10 bit4 unit_bias vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xu4_11 bit4 unit_bias vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xu4_12 bit4 unit_bias vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xu4_13 bit4 unit_bias vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xu4_14 bit4 unit_bias vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xu4_15 bit4 unit_bias vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58

* steering switches
Xsp0 fold_p d0 bit0 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xsn0 fold_n d0_b bit0 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xsp1 fold_p d1 bit1 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xsn1 fold_n d1_b bit1 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xsp2 fold_p d2 bit2 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xsn2 fold_n d2_b bit2 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xsp3 fold_p d3 bit3 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xsn3 fold_n d3_b bit3 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xsp4 fold_p d4 bit4 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xsn4 fold_n d4_b bit4 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* complements
Xni0 d0_b d0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xpi0 d0_b d0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xni1 d1_b d1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xpi1 d1_b d1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xni2 d2_b d2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xpi2 d2_b d2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xni3 d3_b d3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xpi3 d3_b d3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xni4 d4_b d4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xpi4 d4_b d4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

Cunit_bias unit_bias vss 20f
* estimated wire load
Cbit4 bit4 vss 10f
* estimated wire load
Cbit3 bit3 vss 5f
* estimated wire load
Cfold_p fold_p vss 10f
* estimated wire load
Cfold_n fold_n vss 10f
* estimated wire load
.ends dac
