* feedback: input and feedback resistors of the closed-loop amplifier

.subckt feedback in_p in_n x_p x_n out_p out_n vss

* input resistors
Xrip in_p x_p vss sky130_fd_pr__res_high_po w=1.41 l=31.3
* 7.49 kohm at tt
Xrin in_n x_n vss sky130_fd_pr__res_high_po w=1.41 l=31.3

* feedback resistors
* Each Rf is 36 segments of 22.46 kohm (808.4 kohm at tt), so the string's own capacitance is
* spread along it as it will be in layout. 808.4 / (7.49 + 0.5 + 0.09) = 100.1 with the bridge leg
* and the CH1 switch, and a loop gain near 60 dB takes 0.006 dB off, which gives 40.00 dB at tt.
* Rs and Ron do not follow the poly corners, so the gain moves by about +/-0.09 dB with them,
* evenly about tt.
Xrfp1 x_p rfp1 vss sky130_fd_pr__res_high_po w=1.41 l=96.3
Xrfp2 rfp1 rfp2 vss sky130_fd_pr__res_high_po w=1.41 l=96.3
Xrfp3 rfp2 rfp3 vss sky130_fd_pr__res_high_po w=1.41 l=96.3
Xrfp4 rfp3 rfp4 vss sky130_fd_pr__res_high_po w=1.41 l=96.3
Xrfp5 rfp4 rfp5 vss sky130_fd_pr__res_high_po w=1.41 l=96.3
Xrfp6 rfp5 rfp6 vss sky130_fd_pr__res_high_po w=1.41 l=96.3
Xrfp7 rfp6 rfp7 vss sky130_fd_pr__res_high_po w=1.41 l=96.3
Xrfp8 rfp7 rfp8 vss sky130_fd_pr__res_high_po w=1.41 l=96.3
Xrfp9 rfp8 rfp9 vss sky130_fd_pr__res_high_po w=1.41 l=96.3
Xrfp10 rfp9 rfp10 vss sky130_fd_pr__res_high_po w=1.41 l=96.3
Xrfp11 rfp10 rfp11 vss sky130_fd_pr__res_high_po w=1.41 l=96.3
Xrfp12 rfp11 rfp12 vss sky130_fd_pr__res_high_po w=1.41 l=96.3
Xrfp13 rfp12 rfp13 vss sky130_fd_pr__res_high_po w=1.41 l=96.3
Xrfp14 rfp13 rfp14 vss sky130_fd_pr__res_high_po w=1.41 l=96.3
Xrfp15 rfp14 rfp15 vss sky130_fd_pr__res_high_po w=1.41 l=96.3
Xrfp16 rfp15 rfp16 vss sky130_fd_pr__res_high_po w=1.41 l=96.3
Xrfp17 rfp16 rfp17 vss sky130_fd_pr__res_high_po w=1.41 l=96.3
Xrfp18 rfp17 rfp18 vss sky130_fd_pr__res_high_po w=1.41 l=96.3
Xrfp19 rfp18 rfp19 vss sky130_fd_pr__res_high_po w=1.41 l=96.3
Xrfp20 rfp19 rfp20 vss sky130_fd_pr__res_high_po w=1.41 l=96.3
Xrfp21 rfp20 rfp21 vss sky130_fd_pr__res_high_po w=1.41 l=96.3
Xrfp22 rfp21 rfp22 vss sky130_fd_pr__res_high_po w=1.41 l=96.3
Xrfp23 rfp22 rfp23 vss sky130_fd_pr__res_high_po w=1.41 l=96.3
Xrfp24 rfp23 rfp24 vss sky130_fd_pr__res_high_po w=1.41 l=96.3
Xrfp25 rfp24 rfp25 vss sky130_fd_pr__res_high_po w=1.41 l=96.3
Xrfp26 rfp25 rfp26 vss sky130_fd_pr__res_high_po w=1.41 l=96.3
Xrfp27 rfp26 rfp27 vss sky130_fd_pr__res_high_po w=1.41 l=96.3
Xrfp28 rfp27 rfp28 vss sky130_fd_pr__res_high_po w=1.41 l=96.3
Xrfp29 rfp28 rfp29 vss sky130_fd_pr__res_high_po w=1.41 l=96.3
Xrfp30 rfp29 rfp30 vss sky130_fd_pr__res_high_po w=1.41 l=96.3
Xrfp31 rfp30 rfp31 vss sky130_fd_pr__res_high_po w=1.41 l=96.3
Xrfp32 rfp31 rfp32 vss sky130_fd_pr__res_high_po w=1.41 l=96.3
Xrfp33 rfp32 rfp33 vss sky130_fd_pr__res_high_po w=1.41 l=96.3
Xrfp34 rfp33 rfp34 vss sky130_fd_pr__res_high_po w=1.41 l=96.3
Xrfp35 rfp34 rfp35 vss sky130_fd_pr__res_high_po w=1.41 l=96.3
Xrfp36 rfp35 out_n vss sky130_fd_pr__res_high_po w=1.41 l=96.3

Xrfn1 x_n rfn1 vss sky130_fd_pr__res_high_po w=1.41 l=96.3
Xrfn2 rfn1 rfn2 vss sky130_fd_pr__res_high_po w=1.41 l=96.3
Xrfn3 rfn2 rfn3 vss sky130_fd_pr__res_high_po w=1.41 l=96.3
Xrfn4 rfn3 rfn4 vss sky130_fd_pr__res_high_po w=1.41 l=96.3
Xrfn5 rfn4 rfn5 vss sky130_fd_pr__res_high_po w=1.41 l=96.3
Xrfn6 rfn5 rfn6 vss sky130_fd_pr__res_high_po w=1.41 l=96.3
Xrfn7 rfn6 rfn7 vss sky130_fd_pr__res_high_po w=1.41 l=96.3
Xrfn8 rfn7 rfn8 vss sky130_fd_pr__res_high_po w=1.41 l=96.3
Xrfn9 rfn8 rfn9 vss sky130_fd_pr__res_high_po w=1.41 l=96.3
Xrfn10 rfn9 rfn10 vss sky130_fd_pr__res_high_po w=1.41 l=96.3
Xrfn11 rfn10 rfn11 vss sky130_fd_pr__res_high_po w=1.41 l=96.3
Xrfn12 rfn11 rfn12 vss sky130_fd_pr__res_high_po w=1.41 l=96.3
Xrfn13 rfn12 rfn13 vss sky130_fd_pr__res_high_po w=1.41 l=96.3
Xrfn14 rfn13 rfn14 vss sky130_fd_pr__res_high_po w=1.41 l=96.3
Xrfn15 rfn14 rfn15 vss sky130_fd_pr__res_high_po w=1.41 l=96.3
Xrfn16 rfn15 rfn16 vss sky130_fd_pr__res_high_po w=1.41 l=96.3
Xrfn17 rfn16 rfn17 vss sky130_fd_pr__res_high_po w=1.41 l=96.3
Xrfn18 rfn17 rfn18 vss sky130_fd_pr__res_high_po w=1.41 l=96.3
Xrfn19 rfn18 rfn19 vss sky130_fd_pr__res_high_po w=1.41 l=96.3
Xrfn20 rfn19 rfn20 vss sky130_fd_pr__res_high_po w=1.41 l=96.3
Xrfn21 rfn20 rfn21 vss sky130_fd_pr__res_high_po w=1.41 l=96.3
Xrfn22 rfn21 rfn22 vss sky130_fd_pr__res_high_po w=1.41 l=96.3
Xrfn23 rfn22 rfn23 vss sky130_fd_pr__res_high_po w=1.41 l=96.3
Xrfn24 rfn23 rfn24 vss sky130_fd_pr__res_high_po w=1.41 l=96.3
Xrfn25 rfn24 rfn25 vss sky130_fd_pr__res_high_po w=1.41 l=96.3
Xrfn26 rfn25 rfn26 vss sky130_fd_pr__res_high_po w=1.41 l=96.3
Xrfn27 rfn26 rfn27 vss sky130_fd_pr__res_high_po w=1.41 l=96.3
Xrfn28 rfn27 rfn28 vss sky130_fd_pr__res_high_po w=1.41 l=96.3
Xrfn29 rfn28 rfn29 vss sky130_fd_pr__res_high_po w=1.41 l=96.3
Xrfn30 rfn29 rfn30 vss sky130_fd_pr__res_high_po w=1.41 l=96.3
Xrfn31 rfn30 rfn31 vss sky130_fd_pr__res_high_po w=1.41 l=96.3
Xrfn32 rfn31 rfn32 vss sky130_fd_pr__res_high_po w=1.41 l=96.3
Xrfn33 rfn32 rfn33 vss sky130_fd_pr__res_high_po w=1.41 l=96.3
Xrfn34 rfn33 rfn34 vss sky130_fd_pr__res_high_po w=1.41 l=96.3
Xrfn35 rfn34 rfn35 vss sky130_fd_pr__res_high_po w=1.41 l=96.3
Xrfn36 rfn35 out_p vss sky130_fd_pr__res_high_po w=1.41 l=96.3

.ends feedback
