* amp testbench: closed-loop gain, open-loop gain, differential loop and CMFB stability

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../circuit/amp.spice
.include ../../circuit/feedback.spice
.include ../../circuit/dac.spice
.include ../../circuit/gm.spice

.param vdd=1.8
.param rbridge=500
.param rswitch=90

* Each loop is broken with a huge inductor, which keeps the closed-loop operating point, and the
* test signal enters through a huge capacitor. Both break points are gates.
.param lbreak=1e12
.param cbreak=1

vsup vdd 0 {vdd}
vcm vcm 0 {vdd/2}

* readout around the amp: bridge legs, CH1, feedback, dac at code 16, gm disabled, output loads
.subckt readout bp bn xp xn ap an op on sp sn vcm vamp vdac vgm vss
xfb cp cn xp xn op on vss vamp vss vamp vss vamp vamp vss feedback
xamp ap an op on sp sn fold_p fold_n sink_ref vss vamp vss vamp vss vamp vcm ib_amp vamp vss amp
xdac vss vss vss vss vdac fold_p fold_n sink_ref ib_dac vdac vss dac
xgm vcm vcm fold_p fold_n vss vcm ib_gm vgm vss gm
iamp ib_amp vss 2u
idac ib_dac vss 2u
igm ib_gm vss 2u

* bridge legs and CH1 switch
rsp bp b1p {rbridge}
rsn bn b1n {rbridge}
ronp b1p cp {rswitch}
ronn b1n cn {rswitch}

* CH2 and Sallen-Key input: R1, then the filter's first capacitor, which its follower holds near vcm
rch2p op s2p 100
rch2n on s2n 100
cs2p s2p vss 3p
cs2n s2n vss 3p
rskp s2p skp 150k
rskn s2n skn 150k
cskp skp vcm 1n
cskn skn vcm 1n

* CH3, Rint to the integrator virtual ground
rch3p op s3p 100
rch3n on s3n 100
cs3p s3p vss 1p
cs3n s3n vss 1p
rintp s3p vcm 1Meg
rintn s3n vcm 1Meg
.ends readout

* bridge near vdd/2, 1 V differential AC
vbc bc 0 {vdd/2}
vbd bd 0 dc 0 ac 1
ebp bp bc bd 0 0.5
ebn bn bc bd 0 -0.5

* copy 1: closed loop, with its own supplies for the current readings
vamp1 vamp1 0 {vdd}
vdac1 vdac1 0 {vdd}
vgm1 vgm1 0 {vdd}
x1 bp bn a1p a1n a1p a1n o1p o1n o1p o1n vcm vamp1 vdac1 vgm1 0 readout

* copy 2: differential loop broken at the amp inputs
x2 bc bc x2p x2n a2p a2n o2p o2n o2p o2n vcm vdd vdd vdd 0 readout
l2p x2p a2p {lbreak}
l2n x2n a2n {lbreak}
vt2 t2 0 dc 0 ac 1
et2p t2p 0 t2 0 0.5
et2n t2n 0 t2 0 -0.5
c2p t2p a2p {cbreak}
c2n t2n a2n {cbreak}

* copy 3: common-mode loop broken at the sense inputs
x3 bc bc a3p a3n a3p a3n o3p o3n s3p s3n vcm vdd vdd vdd 0 readout
l3p o3p s3p {lbreak}
l3n o3n s3n {lbreak}
vt3 t3 0 dc 0 ac 1
c3p t3 s3p {cbreak}
c3n t3 s3n {cbreak}

.control
set num_threads=1
save v(bp) v(bn) v(o1p) v(o1n) v(x1.fold_p) i(vamp1) i(vdac1) i(vgm1)
save v(a2p) v(a2n) v(x2p) v(x2n) v(o2p) v(o2n) v(s3p) v(s3n) v(o3p) v(o3n)
save @m.x1.xamp.xp1p.msky130_fd_pr__pfet_01v8_lvt[gm]

* operating point
op
let idd_ua = -i(vamp1)*1e6
let dac_idd_ua = -i(vdac1)*1e6
let gm_idd_ua = -i(vgm1)*1e6
let out_cm_v = (v(o1p)+v(o1n))/2
let fold_v = v(x1.fold_p)
let gm1_us = @m.x1.xamp.xp1p.msky130_fd_pr__pfet_01v8_lvt[gm]*1e6
echo "idd_ua = $&idd_ua"
echo "dac_idd_ua = $&dac_idd_ua"
echo "gm_idd_ua = $&gm_idd_ua"
echo "out_cm_v = $&out_cm_v"
echo "fold_v = $&fold_v"
echo "gm1_us = $&gm1_us"

* gains and loop responses
ac dec 20 0.1 1e9
let gcl = (v(o1p)-v(o1n))/(v(bp)-v(bn))
let aol = (v(o2p)-v(o2n))/(v(a2p)-v(a2n))
let tdiff = -(v(x2p)-v(x2n))/(v(a2p)-v(a2n))
let tcm = -(v(o3p)+v(o3n))/(v(s3p)+v(s3n))
let tdiff_db = db(tdiff)
let tdiff_ph = 180/pi*cph(tdiff)
let tcm_db = db(tcm)
let tcm_ph = 180/pi*cph(tcm)
meas ac gain_db find vdb(gcl) at=10
meas ac ol_gain_db find vdb(aol) at=0.1
meas ac loop_gain_db find tdiff_db at=0.1
meas ac loop_ugf_hz when tdiff_db=0
meas ac loop_phase find tdiff_ph when tdiff_db=0
meas ac cmfb_ugf_hz when tcm_db=0
meas ac cmfb_phase find tcm_ph when tcm_db=0
* phases are unwrapped from 0.1 Hz, so bring the margins back into -180..180
let loop_pm_deg = 180 + loop_phase
let cmfb_pm_deg = 180 + cmfb_phase
while loop_pm_deg > 180
  let loop_pm_deg = loop_pm_deg - 360
end
while loop_pm_deg < -180
  let loop_pm_deg = loop_pm_deg + 360
end
while cmfb_pm_deg > 180
  let cmfb_pm_deg = cmfb_pm_deg - 360
end
while cmfb_pm_deg < -180
  let cmfb_pm_deg = cmfb_pm_deg + 360
end
let tau_ns = 1e9/(2*pi*loop_ugf_hz)
echo "loop_pm_deg = $&loop_pm_deg"
echo "cmfb_pm_deg = $&cmfb_pm_deg"
echo "tau_ns = $&tau_ns"

* output swing: +/-10 mV at the bridge asks for vcm +/-0.5 V on each output
dc vbd -10m 10m 10m
let vod = v(o1p)-v(o1n)
let swing_gain_db = db((vod[2]-vod[0])/20m)
let out_high_v = v(o1p)[2]
let out_low_v = v(o1p)[0]
let swing_cm_v = (v(o1p)[2]+v(o1n)[2])/2
echo "swing_gain_db = $&swing_gain_db"
echo "out_high_v = $&out_high_v"
echo "out_low_v = $&out_low_v"
echo "swing_cm_v = $&swing_cm_v"
.endc
.end
