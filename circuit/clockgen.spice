* clockgen: non-overlapping two-phase clock with aligned complements

.subckt clockgen clk ph1 ph1_b ph2 ph2_b vdd vss

* input buffer
xi1p clk_b clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi1n clk_b clk vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xi2p clk_i clk_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi2n clk_i clk_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* cross-coupled NOR pair
* n1 = NOR(clk_b, ph2), n2 = NOR(clk_i, ph1): each phase may rise only
* after the other has fallen at the output pin
xn1a n1_s clk_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn1b n1 ph2 n1_s vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn1c n1 clk_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xn1d n1 ph2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

xn2a n2_s clk_i vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn2b n2 ph1 n2_s vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn2c n2 clk_i vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xn2d n2 ph1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* delay lines
* Three long-channel inverters per phase set most of the gap (about 1.5 ns
* each at tt). The fourth is fast, so the splitter gets a sharp edge.
xd11p d11 n1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=2.2 ad=0.24 as=0.24 pd=2.26 ps=2.26
xd11n d11 n1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2.2 ad=0.12 as=0.12 pd=1.42 ps=1.42
xd12p d12 d11 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=2.2 ad=0.24 as=0.24 pd=2.26 ps=2.26
xd12n d12 d11 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2.2 ad=0.12 as=0.12 pd=1.42 ps=1.42
xd13p d13 d12 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=2.2 ad=0.24 as=0.24 pd=2.26 ps=2.26
xd13n d13 d12 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2.2 ad=0.12 as=0.12 pd=1.42 ps=1.42
xd14p d14 d13 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd14n d14 d13 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

xd21p d21 n2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=2.2 ad=0.24 as=0.24 pd=2.26 ps=2.26
xd21n d21 n2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2.2 ad=0.12 as=0.12 pd=1.42 ps=1.42
xd22p d22 d21 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=2.2 ad=0.24 as=0.24 pd=2.26 ps=2.26
xd22n d22 d21 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2.2 ad=0.12 as=0.12 pd=1.42 ps=1.42
xd23p d23 d22 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=2.2 ad=0.24 as=0.24 pd=2.26 ps=2.26
xd23n d23 d22 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2.2 ad=0.12 as=0.12 pd=1.42 ps=1.42
xd24p d24 d23 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd24n d24 d23 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* phase splitters
* The true output goes through two inverters, the complement through an
* always-on transmission gate and one inverter, so both edges leave together.
xa11p a11 d14 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xa11n a11 d14 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xa12p ph1 a11 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xa12n ph1 a11 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xb11n d14 vdd b11 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xb11p d14 vss b11 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb12p ph1_b b11 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xb12n ph1_b b11 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

xa21p a21 d24 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xa21n a21 d24 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xa22p ph2 a21 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xa22n ph2 a21 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xb21n d24 vdd b21 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xb21p d24 vss b21 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb22p ph2_b b21 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xb22n ph2_b b21 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* estimated wire load
cw1 n1 vss 2f
cw2 n2 vss 2f
cw3 ph1 vss 5f
cw4 ph1_b vss 5f
cw5 ph2 vss 5f
cw6 ph2_b vss 5f

.ends clockgen
