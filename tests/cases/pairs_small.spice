* pairs_small, a hand-written extracted cell with known twin capacitances
.subckt pairs_small in_p in_n out_p out_n bias_n vdd vss
X0 in_p net_1_0 vss sky130_fd_pr__res_high_po_0p35 l=10
X1 net_1_0 out_p vss sky130_fd_pr__res_high_po_0p35 l=10
X2 in_n net_2_0 vss sky130_fd_pr__res_high_po_0p35 l=10
X3 net_2_0 out_n vss sky130_fd_pr__res_high_po_0p35 l=10
X4 xa_fold_a bias_n vss vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X5 xa_fold_b bias_n vss vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
C0 in_p vss 10f
C1 in_n vss 1.2e-14
C2 out_p net_1_0 3f
C3 out_n net_2_0 1.5f
C4 in_p in_n 2f
C5 in_p vdd 0.4f
C6 xa_fold_a out_p 5f
C7 xa_fold_b out_n 5.2e-15
C8 out_p vss 4f
C9 out_p vss 1f
C10 out_n vss 5f
.ends pairs_small
