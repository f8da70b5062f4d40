* feedback: input and feedback resistors of the closed-loop amplifier, with the gain steps
* Gain steps: each Rf string is a T. Its middle nodes t_p, t_n (18 segments from either end) are
* joined through one of three shunts, so the feedback resistance grows to
* R1 + R2 + R1 R2 / Rsh, with R1 = R2 = 180.7 kohm and Rsh the shunt's half:
*   40 dB: no shunt, 361.4 kohm     46 dB: 88.5 kohm, 730 kohm
*   54 dB: 22.1 kohm, 1.84 Mohm     60 dB: 9.52 kohm, 3.79 Mohm
* (shunts a little under the ideal ratios, for the loop gain, settling and RRL lost at each gain)
* The loop's feedback factor falls to 1/1000 while no resistor grows, so the strings' own
* capacitance keeps its poles far above the loop crossover (a 3.6 Mohm string would put them
* near it), and the outputs see no new load. Each shunt's switch sits at its middle, at the
* output common mode, where a 0.2 V overdrive holds at every corner and its Ron is a fixed
* small share of the shunt. The shunt carries only the differential feedback current.

.subckt feedback in_p in_n x_p x_n out_p out_n s46 s46_b s54 s54_b s60 s60_b vdd vss

* input resistors
Xrip in_p x_p vss sky130_fd_pr__res_high_po w=2.82 l=24.85
* 3.0 kohm at tt, 11.8 nV/rtHz for the pair at ss_hot where 7.49 kohm gave 18.7
Xrin in_n x_n vss sky130_fd_pr__res_high_po w=2.82 l=24.85

* feedback resistors
* Each Rf is 36 segments of 10.04 kohm (361.4 kohm at tt), so the string's own capacitance is
* spread along it as it will be in layout. 361.4 / (3.0 + 0.5 + 0.09) = 100.7 with the bridge leg
* and the CH1 switch. Rs and Ron do not follow the poly corners and now weigh 16% of the input
* side, so the gain moves by -0.25 dB (ff_cold) to +0.18 dB (ss_hot) about tt. Rf sits 0.6% above
* the tt value to centre that spread.
Xrfp1 x_p rfp1 vss sky130_fd_pr__res_high_po w=1.41 l=42.39
Xrfp2 rfp1 rfp2 vss sky130_fd_pr__res_high_po w=1.41 l=42.39
Xrfp3 rfp2 rfp3 vss sky130_fd_pr__res_high_po w=1.41 l=42.39
Xrfp4 rfp3 rfp4 vss sky130_fd_pr__res_high_po w=1.41 l=42.39
Xrfp5 rfp4 rfp5 vss sky130_fd_pr__res_high_po w=1.41 l=42.39
Xrfp6 rfp5 rfp6 vss sky130_fd_pr__res_high_po w=1.41 l=42.39
Xrfp7 rfp6 rfp7 vss sky130_fd_pr__res_high_po w=1.41 l=42.39
Xrfp8 rfp7 rfp8 vss sky130_fd_pr__res_high_po w=1.41 l=42.39
Xrfp9 rfp8 rfp9 vss sky130_fd_pr__res_high_po w=1.41 l=42.39
Xrfp10 rfp9 rfp10 vss sky130_fd_pr__res_high_po w=1.41 l=42.39
Xrfp11 rfp10 rfp11 vss sky130_fd_pr__res_high_po w=1.41 l=42.39
Xrfp12 rfp11 rfp12 vss sky130_fd_pr__res_high_po w=1.41 l=42.39
Xrfp13 rfp12 rfp13 vss sky130_fd_pr__res_high_po w=1.41 l=42.39
Xrfp14 rfp13 rfp14 vss sky130_fd_pr__res_high_po w=1.41 l=42.39
Xrfp15 rfp14 rfp15 vss sky130_fd_pr__res_high_po w=1.41 l=42.39
Xrfp16 rfp15 rfp16 vss sky130_fd_pr__res_high_po w=1.41 l=42.39
Xrfp17 rfp16 rfp17 vss sky130_fd_pr__res_high_po w=1.41 l=42.39
Xrfp18 rfp17 t_p vss sky130_fd_pr__res_high_po w=1.41 l=42.39
Xrfp19 t_p rfp19 vss sky130_fd_pr__res_high_po w=1.41 l=42.39
Xrfp20 rfp19 rfp20 vss sky130_fd_pr__res_high_po w=1.41 l=42.39
Xrfp21 rfp20 rfp21 vss sky130_fd_pr__res_high_po w=1.41 l=42.39
Xrfp22 rfp21 rfp22 vss sky130_fd_pr__res_high_po w=1.41 l=42.39
Xrfp23 rfp22 rfp23 vss sky130_fd_pr__res_high_po w=1.41 l=42.39
Xrfp24 rfp23 rfp24 vss sky130_fd_pr__res_high_po w=1.41 l=42.39
Xrfp25 rfp24 rfp25 vss sky130_fd_pr__res_high_po w=1.41 l=42.39
Xrfp26 rfp25 rfp26 vss sky130_fd_pr__res_high_po w=1.41 l=42.39
Xrfp27 rfp26 rfp27 vss sky130_fd_pr__res_high_po w=1.41 l=42.39
Xrfp28 rfp27 rfp28 vss sky130_fd_pr__res_high_po w=1.41 l=42.39
Xrfp29 rfp28 rfp29 vss sky130_fd_pr__res_high_po w=1.41 l=42.39
Xrfp30 rfp29 rfp30 vss sky130_fd_pr__res_high_po w=1.41 l=42.39
Xrfp31 rfp30 rfp31 vss sky130_fd_pr__res_high_po w=1.41 l=42.39
Xrfp32 rfp31 rfp32 vss sky130_fd_pr__res_high_po w=1.41 l=42.39
Xrfp33 rfp32 rfp33 vss sky130_fd_pr__res_high_po w=1.41 l=42.39
Xrfp34 rfp33 rfp34 vss sky130_fd_pr__res_high_po w=1.41 l=42.39
Xrfp35 rfp34 rfp35 vss sky130_fd_pr__res_high_po w=1.41 l=42.39
Xrfp36 rfp35 out_n vss sky130_fd_pr__res_high_po w=1.41 l=42.39

Xrfn1 x_n rfn1 vss sky130_fd_pr__res_high_po w=1.41 l=42.39
Xrfn2 rfn1 rfn2 vss sky130_fd_pr__res_high_po w=1.41 l=42.39
Xrfn3 rfn2 rfn3 vss sky130_fd_pr__res_high_po w=1.41 l=42.39
Xrfn4 rfn3 rfn4 vss sky130_fd_pr__res_high_po w=1.41 l=42.39
Xrfn5 rfn4 rfn5 vss sky130_fd_pr__res_high_po w=1.41 l=42.39
Xrfn6 rfn5 rfn6 vss sky130_fd_pr__res_high_po w=1.41 l=42.39
Xrfn7 rfn6 rfn7 vss sky130_fd_pr__res_high_po w=1.41 l=42.39
Xrfn8 rfn7 rfn8 vss sky130_fd_pr__res_high_po w=1.41 l=42.39
Xrfn9 rfn8 rfn9 vss sky130_fd_pr__res_high_po w=1.41 l=42.39
Xrfn10 rfn9 rfn10 vss sky130_fd_pr__res_high_po w=1.41 l=42.39
Xrfn11 rfn10 rfn11 vss sky130_fd_pr__res_high_po w=1.41 l=42.39
Xrfn12 rfn11 rfn12 vss sky130_fd_pr__res_high_po w=1.41 l=42.39
Xrfn13 rfn12 rfn13 vss sky130_fd_pr__res_high_po w=1.41 l=42.39
Xrfn14 rfn13 rfn14 vss sky130_fd_pr__res_high_po w=1.41 l=42.39
Xrfn15 rfn14 rfn15 vss sky130_fd_pr__res_high_po w=1.41 l=42.39
Xrfn16 rfn15 rfn16 vss sky130_fd_pr__res_high_po w=1.41 l=42.39
Xrfn17 rfn16 rfn17 vss sky130_fd_pr__res_high_po w=1.41 l=42.39
Xrfn18 rfn17 t_n vss sky130_fd_pr__res_high_po w=1.41 l=42.39
Xrfn19 t_n rfn19 vss sky130_fd_pr__res_high_po w=1.41 l=42.39
Xrfn20 rfn19 rfn20 vss sky130_fd_pr__res_high_po w=1.41 l=42.39
Xrfn21 rfn20 rfn21 vss sky130_fd_pr__res_high_po w=1.41 l=42.39
Xrfn22 rfn21 rfn22 vss sky130_fd_pr__res_high_po w=1.41 l=42.39
Xrfn23 rfn22 rfn23 vss sky130_fd_pr__res_high_po w=1.41 l=42.39
Xrfn24 rfn23 rfn24 vss sky130_fd_pr__res_high_po w=1.41 l=42.39
Xrfn25 rfn24 rfn25 vss sky130_fd_pr__res_high_po w=1.41 l=42.39
Xrfn26 rfn25 rfn26 vss sky130_fd_pr__res_high_po w=1.41 l=42.39
Xrfn27 rfn26 rfn27 vss sky130_fd_pr__res_high_po w=1.41 l=42.39
Xrfn28 rfn27 rfn28 vss sky130_fd_pr__res_high_po w=1.41 l=42.39
Xrfn29 rfn28 rfn29 vss sky130_fd_pr__res_high_po w=1.41 l=42.39
Xrfn30 rfn29 rfn30 vss sky130_fd_pr__res_high_po w=1.41 l=42.39
Xrfn31 rfn30 rfn31 vss sky130_fd_pr__res_high_po w=1.41 l=42.39
Xrfn32 rfn31 rfn32 vss sky130_fd_pr__res_high_po w=1.41 l=42.39
Xrfn33 rfn32 rfn33 vss sky130_fd_pr__res_high_po w=1.41 l=42.39
Xrfn34 rfn33 rfn34 vss sky130_fd_pr__res_high_po w=1.41 l=42.39
Xrfn35 rfn34 rfn35 vss sky130_fd_pr__res_high_po w=1.41 l=42.39
Xrfn36 rfn35 out_p vss sky130_fd_pr__res_high_po w=1.41 l=42.39

* shunts between the T nodes, same width as the strings so the ratios hold over the poly corners
Xr46p t_p m46_p vss sky130_fd_pr__res_high_po w=1.41 l=382.5
* 88.5 kohm: (200 / 100 - 1) x 361.4 kohm = 180.7^2 / 90.4, and 2% less to centre the corners
* on 46.02 dB (45.84 to 46.03 dB with 90.4 kohm)
Xr46n t_n m46_n vss sky130_fd_pr__res_high_po w=1.41 l=382.5
Xr54p t_p m54_p vss sky130_fd_pr__res_high_po w=1.41 l=94.52
* 22.1 kohm: 4 x 361.4 kohm more with 22.6 kohm, 2% less to centre the corners on 53.98 dB
* (53.69 to 53.95 dB with 22.6 kohm)
Xr54n t_n m54_n vss sky130_fd_pr__res_high_po w=1.41 l=94.52
Xr60p t_p m60_p vss sky130_fd_pr__res_high_po w=1.41 l=40.07
* 9.52 kohm: 9 x 361.4 kohm more with 10.04 kohm, 5% less for the loop gain and settling lost at
* 60 dB; 59.87 to 60.24 dB over the corners
Xr60n t_n m60_n vss sky130_fd_pr__res_high_po w=1.41 l=40.07

* shunt switches, lvt transmission gates at the output common mode
Xs46n m46_p s46 m46_n vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* under 0.3 kohm at ss_cold, 0.2% of the 181 kohm shunt
Xs46p m46_p s46_b m46_n vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xs54n m54_p s54 m54_n vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
* about 0.1 kohm, 0.3% of the 45 kohm shunt
Xs54p m54_p s54_b m54_n vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
Xs60n m60_p s60 m60_n vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
* about 60 ohm, 0.3% of the 20 kohm shunt, 0.03 dB
Xs60p m60_p s60_b m60_n vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 ad=11.6 as=11.6 pd=80.58 ps=80.58

.ends feedback
