* feedback: input and feedback resistors of the closed-loop amplifier

.subckt feedback in_p in_n x_p x_n out_p out_n vss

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
Xrfp18 rfp17 rfp18 vss sky130_fd_pr__res_high_po w=1.41 l=42.39
Xrfp19 rfp18 rfp19 vss sky130_fd_pr__res_high_po w=1.41 l=42.39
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
Xrfn18 rfn17 rfn18 vss sky130_fd_pr__res_high_po w=1.41 l=42.39
Xrfn19 rfn18 rfn19 vss sky130_fd_pr__res_high_po w=1.41 l=42.39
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

.ends feedback
