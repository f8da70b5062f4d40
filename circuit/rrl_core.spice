* rrl_core: CH3, Rint and Cint, integrator and gm of the ripple-reduction loop, drawn as one cell

.subckt rrl_core in_p in_n ph1 ph1_b ph2 ph2_b rst gm_en vcm ib_int ib_gm fold_p fold_n int_p int_n vdd vss

* CH3, short held off
Xch3 in_p in_n ch3_p ch3_n ph1 ph1_b ph2 ph2_b vss vdd vdd vss chopper

* integrator
Xrc ch3_p ch3_n ix_p ix_n int_p int_n rst vcm vdd vss int_rc
Xint ix_p ix_n int_p int_n int_p int_n vcm ib_int vdd vss integrator

* gm, outputs crossed
* A positive integrator output pulls current from fold_p's opposite node, so it drives the
* amplifier output down and the loop is negative.
Xgm int_p int_n fold_n fold_p gm_en vcm ib_gm vdd vss gm
.ends rrl_core
