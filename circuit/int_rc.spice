* int_rc: input resistors, integrating capacitors and reset switches

.subckt int_rc in_p in_n x_p x_n out_p out_n rst vcm vdd vss

* vcm is not connected: in reset the OTA holds its outputs at its own
* common mode through the closed switches.

* reset complement
xip rst_b rst vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xin rst_b rst vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* Rint, 2 Mohm per side in ten 200 kohm segments
* Rint Cint = 80 us, and 0.5 V from the amplifier draws only 0.25 uA
xrp0 in_p rp1 vss sky130_fd_pr__res_high_po w=0.35 l=199
xrp1 rp1 rp2 vss sky130_fd_pr__res_high_po w=0.35 l=199
xrp2 rp2 rp3 vss sky130_fd_pr__res_high_po w=0.35 l=199
xrp3 rp3 rp4 vss sky130_fd_pr__res_high_po w=0.35 l=199
xrp4 rp4 rp5 vss sky130_fd_pr__res_high_po w=0.35 l=199
xrp5 rp5 rp6 vss sky130_fd_pr__res_high_po w=0.35 l=199
xrp6 rp6 rp7 vss sky130_fd_pr__res_high_po w=0.35 l=199
xrp7 rp7 rp8 vss sky130_fd_pr__res_high_po w=0.35 l=199
xrp8 rp8 rp9 vss sky130_fd_pr__res_high_po w=0.35 l=199
xrp9 rp9 x_p vss sky130_fd_pr__res_high_po w=0.35 l=199

xrn0 in_n rn1 vss sky130_fd_pr__res_high_po w=0.35 l=199
xrn1 rn1 rn2 vss sky130_fd_pr__res_high_po w=0.35 l=199
xrn2 rn2 rn3 vss sky130_fd_pr__res_high_po w=0.35 l=199
xrn3 rn3 rn4 vss sky130_fd_pr__res_high_po w=0.35 l=199
xrn4 rn4 rn5 vss sky130_fd_pr__res_high_po w=0.35 l=199
xrn5 rn5 rn6 vss sky130_fd_pr__res_high_po w=0.35 l=199
xrn6 rn6 rn7 vss sky130_fd_pr__res_high_po w=0.35 l=199
xrn7 rn7 rn8 vss sky130_fd_pr__res_high_po w=0.35 l=199
xrn8 rn8 rn9 vss sky130_fd_pr__res_high_po w=0.35 l=199
xrn9 rn9 x_n vss sky130_fd_pr__res_high_po w=0.35 l=199

* Cint, 22 x 1.82 pF per side (40 pF, 0.02 mm2)
* Top plates (c0) face the virtual ground so that the bottom-plate
* parasitic, once drawn, loads the OTA output instead of its input.
xcp0 x_p out_n sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcp1 x_p out_n sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcp2 x_p out_n sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcp3 x_p out_n sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcp4 x_p out_n sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcp5 x_p out_n sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcp6 x_p out_n sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcp7 x_p out_n sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcp8 x_p out_n sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcp9 x_p out_n sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcp10 x_p out_n sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcp11 x_p out_n sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcp12 x_p out_n sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcp13 x_p out_n sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcp14 x_p out_n sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcp15 x_p out_n sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcp16 x_p out_n sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcp17 x_p out_n sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcp18 x_p out_n sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcp19 x_p out_n sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcp20 x_p out_n sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcp21 x_p out_n sky130_fd_pr__cap_mim_m3_1 w=30 l=30

xcn0 x_n out_p sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcn1 x_n out_p sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcn2 x_n out_p sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcn3 x_n out_p sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcn4 x_n out_p sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcn5 x_n out_p sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcn6 x_n out_p sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcn7 x_n out_p sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcn8 x_n out_p sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcn9 x_n out_p sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcn10 x_n out_p sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcn11 x_n out_p sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcn12 x_n out_p sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcn13 x_n out_p sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcn14 x_n out_p sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcn15 x_n out_p sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcn16 x_n out_p sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcn17 x_n out_p sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcn18 x_n out_p sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcn19 x_n out_p sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcn20 x_n out_p sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcn21 x_n out_p sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* reset switches across Cint
* About 30 kohm at mid-rail, so a reset period is more than 20 time constants.
* The long channels keep the off leakage (2 Tohm at ff, 85 C), which acts as
* a resistor across Cint, far from limiting the integrator's DC gain.
xsp1 x_p rst out_n vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsp2 x_p rst_b out_n vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsn1 x_n rst out_p vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsn2 x_n rst_b out_p vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

.ends int_rc
