integrator with int_rc: gain, loop stability, supply current and ramp
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../circuit/integrator.spice
.include ../../circuit/int_rc.spice
.param vdd=1.8
.param lbig=1e12 cbig=1

vdd vdd 0 {vdd}
vcm vcm 0 {vdd/2}
vlo lo 0 0

* output loads: latch input pair, gm gates behind their series switches
.subckt outload out vss
cl out vss 100f
rs out g 1k
cg g vss 40f
.ends outload

* open-loop gain: OTA alone, DC feedback through big inductors
vdda vdda 0 {vdd}
iba iba 0 2u
xota ga_p ga_n oa_p oa_n oa_p oa_n vcm iba vdda 0 integrator
la1 oa_n ga_p {lbig}
la2 oa_p ga_n {lbig}
va_p va_p 0 dc 0 ac 0.5
va_n va_n 0 dc 0 ac -0.5
ca1 va_p ga_p {cbig}
ca2 va_n ga_n {cbig}
xla1 oa_p 0 outload
xla2 oa_n 0 outload

* differential loop broken at the OTA inputs
* The 100 Mohm across each Cint holds the DC point if a mismatch sample
* is run; its pole sits near 40 Hz, far below crossover.
vddb vddb 0 {vdd}
ibb ibb 0 2u
xrcb vcm vcm xb_p xb_n ob_p ob_n lo vcm vddb 0 int_rc
xotb gb_p gb_n ob_p ob_n ob_p ob_n vcm ibb vddb 0 integrator
rdb1 xb_p ob_n 100meg
rdb2 xb_n ob_p 100meg
lb1 xb_p gb_p {lbig}
lb2 xb_n gb_n {lbig}
vb_p vb_p 0 dc 0 ac 0.5
vb_n vb_n 0 dc 0 ac -0.5
cb1 vb_p gb_p {cbig}
cb2 vb_n gb_n {cbig}
xlb1 ob_p 0 outload
xlb2 ob_n 0 outload
* A replica OTA puts the input-pair capacitance back on xb_p, xb_n, where
* the broken loop would otherwise leave it out.
ibr ibr 0 2u
xotr xb_p xb_n or_p or_n or_p or_n vcm ibr vddb 0 integrator

* CMFB loop broken at the sense inputs
vddc vddc 0 {vdd}
ibc ibc 0 2u
xrcc vcm vcm xc_p xc_n oc_p oc_n lo vcm vddc 0 int_rc
xotc xc_p xc_n oc_p oc_n sc_p sc_n vcm ibc vddc 0 integrator
rdc1 xc_p oc_n 100meg
rdc2 xc_n oc_p 100meg
lc1 oc_p sc_p {lbig}
lc2 oc_n sc_n {lbig}
vc_cm vc_cm 0 dc 0 ac 1
cc1 vc_cm sc_p {cbig}
cc2 vc_cm sc_n {cbig}
xlc1 oc_p 0 outload
xlc2 oc_n 0 outload

* Rint and Cint alone: x held at vcm, 100 mV across Rint, AC on the output
vr_in vr_in vcm 0.1
vr_xp vr_xp vcm 0
vr_xn vr_xn vcm 0
vr_on vr_on vcm dc 0 ac 1
xrcr vr_in vcm vr_xp vr_xn vcm vr_on lo vcm vdd 0 int_rc

* ramp and reset: 50 mV differential through the CH3 switch resistance
vddt vddt 0 {vdd}
ibt ibt 0 2u
vt_p vt_p vcm 25m
vt_n vt_n vcm -25m
rt_p vt_p it_p 100
rt_n vt_n it_n 100
vrst rst_src 0 pwl(0 {vdd} 20u {vdd} 20.01u 0 1720u 0 1720.01u {vdd})
rrst rst_src rst 1k
xrct it_p it_n xt_p xt_n ot_p ot_n rst vcm vddt 0 int_rc
xott xt_p xt_n ot_p ot_n ot_p ot_n vcm ibt vddt 0 integrator
xlt1 ot_p 0 outload
xlt2 ot_n 0 outload

.save v(vdd) v(oa_p) v(oa_n) v(ga_p) v(ga_n) v(xb_p) v(xb_n) v(gb_p) v(gb_n)
.save i(vr_xp) v(oc_p) v(oc_n) v(sc_p) v(sc_n) v(ot_p) v(ot_n) i(vdda)

.control
set num_threads=1

* operating point: supply current, common mode, Rint
op
let idd_ua = -1e6*i(vdda)
let out_cm_err_mv = 1000*((v(oa_p)+v(oa_n))/2-v(vdd)/2)
let rint_mohm = 0.1/i(vr_xp)/1e6
echo "idd_ua = $&idd_ua"
echo "out_cm_err_mv = $&out_cm_err_mv"
echo "rint_mohm = $&rint_mohm"
set rint_val = "$&rint_mohm"

* open-loop gain, loop gains and Cint
ac dec 20 0.01 1g
let gain_db = db((v(oa_p)-v(oa_n))/(v(ga_p)-v(ga_n)))
let tdiff = -(v(xb_p)-v(xb_n))/(v(gb_p)-v(gb_n))
let tcm = -(v(oc_p)+v(oc_n))/(v(sc_p)+v(sc_n))
let tdiff_db = db(tdiff)
let tcm_db = db(tcm)
let tdiff_ph = 180/pi*cph(tdiff)
let tcm_ph = 180/pi*cph(tcm)
let cint_f = mag(i(vr_xp))/(2*pi*frequency)
meas ac dc_gain_db find gain_db at=0.1
meas ac ugf_hz when tdiff_db=0 fall=1
meas ac ph_u find tdiff_ph when tdiff_db=0 fall=1
meas ac cm_ugf_hz when tcm_db=0 fall=1
meas ac cm_ph_u find tcm_ph when tcm_db=0 fall=1
meas ac cint find cint_f at=1k
let pm_deg = 180+ph_u
let cmfb_pm_deg = 180+cm_ph_u
let ugf_mhz = ugf_hz/1e6
let cmfb_ugf_mhz = cm_ugf_hz/1e6
let cint_pf = cint*1e12
let rc_us = $rint_val*cint_pf
echo "dc_gain_db = $&dc_gain_db"
echo "ugf_mhz = $&ugf_mhz"
echo "pm_deg = $&pm_deg"
echo "cmfb_ugf_mhz = $&cmfb_ugf_mhz"
echo "cmfb_pm_deg = $&cmfb_pm_deg"
echo "cint_pf = $&cint_pf"
echo "rc_us = $&rc_us"
set rc_val = "$&rc_us"

* ramp and reset
* The loop-break inductors and capacitors would hold the transient to tiny
* steps, so those loops are closed for this run.
foreach el la1 la2 lb1 lb2 lc1 lc2
  alter $el = 1e-9
end
foreach el ca1 ca2 cb1 cb2 cc1 cc2
  alter $el = 1e-18
end
tran 100n 1.8m
let vod = v(ot_p)-v(ot_n)
let voc = (v(ot_p)+v(ot_n))/2-v(vdd)/2
meas tran ta when vod=0.1 rise=1
meas tran tb when vod=0.3 rise=1
meas tran tc when vod=0.7 rise=1
meas tran td when vod=0.95 rise=1
meas tran vod_end find vod at=1719u
meas tran voc_max max voc from=20u to=1720u
meas tran voc_min min voc from=20u to=1720u
meas tran t_cleared when vod=0.01 fall=1
meas tran vod_reset find vod at=1790u
let tau_us = 1e6*0.05*(tb-ta)/0.2
let tau_over_rc = tau_us/$rc_val
let tau_late_us = 1e6*0.05*(td-tc)/0.25
let cm_drift_mv = 1000*max(abs(voc_max),abs(voc_min))
let reset_time_us = 1e6*(t_cleared-1720u)
let reset_out_mv = 1000*vod_reset
echo "tau_us = $&tau_us"
echo "tau_over_rc = $&tau_over_rc"
echo "tau_late_us = $&tau_late_us"
echo "swing_diff_v = $&vod_end"
echo "cm_drift_mv = $&cm_drift_mv"
echo "reset_time_us = $&reset_time_us"
echo "reset_out_mv = $&reset_out_mv"
.endc
.end
