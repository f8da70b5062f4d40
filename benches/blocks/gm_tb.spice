* gm testbench: transconductance, range at the OTA input and the disabled state

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../circuit/gm.spice

.param vdd=1.8
* folding-node level as printed by amp_tb at tt
.param vfold=0.52

vsup vdd 0 {vdd}
vcm vcm 0 {vdd/2}

* integrator outputs around vcm through 1 kohm, swept differentially
vid id 0 0
eip ip0 vcm id 0 0.5
ein in0 vcm id 0 -0.5
rip ip0 ip 1k
rin in0 in 1k

* enabled copy and disabled copy, each into two low-impedance loads at the folding-node level
vop1 op1 0 {vfold}
von1 on1 0 {vfold}
x1 ip in op1 on1 en1 vcm ib1 vgm1 0 gm
vgm1 vgm1 0 {vdd}
ven1 en1 0 {vdd}
iib1 ib1 0 2u

vop0 op0 0 {vfold}
von0 on0 0 {vfold}
x0 ip in op0 on0 0 vcm ib0 vdd 0 gm
iib0 ib0 0 2u

.control
set num_threads=1
save i(vgm1) i(vop1) i(von1) i(vop0) i(von0)
op
let idd_ua = -i(vgm1)*1e6
let sink_ua = -(i(vop1)+i(von1))*1e6
echo "idd_ua = $&idd_ua"
echo "sink_ua = $&sink_ua"

* differential output current, sink from out_p minus sink from out_n
dc vid -0.6 0.6 0.01
let idiff = i(von1)-i(vop1)
let idiff0 = i(von0)-i(vop0)
let gmv = deriv(idiff)
meas dc gm_s find gmv at=0
meas dc i_pos find idiff at=0.5
meas dc i_neg find idiff at=-0.5
meas dc i_off find idiff0 at=0.5
let gm_us = gm_s*1e6
* gm1 of one OTA input device as printed by amp_tb at tt
let gm1 = 408e-6
let range_mv = (i_pos-i_neg)/2/gm1*1000
let idiff_ua = i_pos*1e6
let en0_na = i_off*1e9
echo "gm_us = $&gm_us"
echo "idiff_ua = $&idiff_ua"
echo "range_mv = $&range_mv"
echo "en0_na = $&en0_na"
.endc
.end
