* dac: 5-bit current-steering offset trim at the OTA folding nodes

.subckt dac d0 d1 d2 d3 d4 fold_p fold_n copy ib vdd vss

* bias from ib
Xpb ib ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
* same unit as the OTA tail, so the replica tail follows it over temperature

* reference step
* A supply divider sets 26 mV across Xrs, centred on vdd/2. The step is a resistor ratio, so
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
Xrs ref_hi ref_lo vss sky130_fd_pr__res_high_po w=0.35 l=26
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
Xpra unit_ref ref_lo rep_tail rep_tail sky130_fd_pr__pfet_01v8_lvt w=320 l=8 ad=92.8 as=92.8 pd=640.58 ps=640.58
* W/L 40 at 1 uA matches the OTA pair's 960 at 24 uA; 2560 um2 keeps the step error under 2%
Xprb rep_b ref_hi rep_tail rep_tail sky130_fd_pr__pfet_01v8_lvt w=320 l=8 ad=92.8 as=92.8 pd=640.58 ps=640.58

* difference of the replica currents
Xnb rep_b rep_b vss vss sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xnbc unit_ref rep_b vss vss sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
* takes the smaller replica current back out of unit_ref
Xnd unit_ref unit_ref vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=8 ad=0.435 as=0.435 pd=3.58 ps=3.58
* carries the difference, about 0.39 uA, as 1.5 units

* unit bias filter
* The reference and replica noise reach the folding nodes in proportion to the code's imbalance,
* so the unit gates sit behind a low-pass near 3 kHz, well below the 32 kHz chopping frequency.
* The resistor carries no current and leaves the mirror ratio alone. It settles with a 60 us time
* constant, about a sixth of the time from supply ramp to the first trial of the trim.
Xrf1 unit_ref filter1 vss sky130_fd_pr__res_high_po w=0.35 l=98.5
Xrf2 filter1 filter2 vss sky130_fd_pr__res_high_po w=0.35 l=98.5
Xrf3 filter2 filter3 vss sky130_fd_pr__res_high_po w=0.35 l=98.5
Xrf4 filter3 filter4 vss sky130_fd_pr__res_high_po w=0.35 l=98.5
Xrf5 filter4 filter5 vss sky130_fd_pr__res_high_po w=0.35 l=98.5
Xrf6 filter5 filter6 vss sky130_fd_pr__res_high_po w=0.35 l=98.5
Xrf7 filter6 filter7 vss sky130_fd_pr__res_high_po w=0.35 l=98.5
Xrf8 filter7 filter8 vss sky130_fd_pr__res_high_po w=0.35 l=98.5
Xrf9 filter8 filter9 vss sky130_fd_pr__res_high_po w=0.35 l=98.5
Xrf10 filter9 filter10 vss sky130_fd_pr__res_high_po w=0.35 l=98.5
Xrf11 filter10 filter11 vss sky130_fd_pr__res_high_po w=0.35 l=98.5
Xrf12 filter11 filter12 vss sky130_fd_pr__res_high_po w=0.35 l=98.5
Xrf13 filter12 filter13 vss sky130_fd_pr__res_high_po w=0.35 l=98.5
Xrf14 filter13 filter14 vss sky130_fd_pr__res_high_po w=0.35 l=98.5
Xrf15 filter14 filter15 vss sky130_fd_pr__res_high_po w=0.35 l=98.5
Xrf16 filter15 filter16 vss sky130_fd_pr__res_high_po w=0.35 l=98.5
Xrf17 filter16 filter17 vss sky130_fd_pr__res_high_po w=0.35 l=98.5
Xrf18 filter17 filter18 vss sky130_fd_pr__res_high_po w=0.35 l=98.5
Xrf19 filter18 filter19 vss sky130_fd_pr__res_high_po w=0.35 l=98.5
Xrf20 filter19 unit_bias vss sky130_fd_pr__res_high_po w=0.35 l=98.5
* 2 Mohm
Xcf1 vss unit_bias vss vss sky130_fd_pr__nfet_01v8 w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58
Xcf2 vss unit_bias vss vss sky130_fd_pr__nfet_01v8 w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58
Xcf3 vss unit_bias vss vss sky130_fd_pr__nfet_01v8 w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58
Xcf4 vss unit_bias vss vss sky130_fd_pr__nfet_01v8 w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58
* gate capacitance, about 6.5 pF each in inversion; the oxide gives four times the MIM density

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

* copy for the amp's sink reference
* Two units: the dac's mean share of one folding node (15.5 units) over the amp's ratio of 7.75.
Xc0 copy unit_bias vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xc1 copy unit_bias vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58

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

Cunit_ref unit_ref vss 20f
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
