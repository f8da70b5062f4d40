chopper switch resistance and short mode
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../circuit/chopper.spice
.param vdd=1.8

vdd vdd 0 {vdd}
vhi hi_src 0 {vdd}
vlo lo_src 0 0
rhi hi_src hi 1k
rlo lo_src lo 1k

* straight path, ph1 on
vcm1 in1 0 0.9
xch1 in1 in1 out1p out1n hi lo lo hi lo hi vdd 0 chopper
itest1 out1p 0 10u

* crossed path, ph2 on
vcm2 in2 in1 0
xch2 in2 in2 out2p out2n lo hi hi lo lo hi vdd 0 chopper
itest2 out2n 0 10u

* short mode with both phases high
vsp sp_src 0 {vdd/2+0.005}
vsn sn_src 0 {vdd/2-0.3}
rsp sp_src sp 500
rsn sn_src sn 500
vref ref 0 {vdd/2}
xch3 sp sn out3p out3n hi lo hi lo hi lo vdd 0 chopper
rl3p out3p ref 7.5k
rl3n out3n ref 7.5k

.save v(vdd) v(in1) v(out1p) v(in2) v(out2n) v(sp) v(out3p) v(out3n)

.control
set num_threads=1
op
let short_err_p_mv = 1000*(v(out3p)-v(sp))
let short_err_n_mv = 1000*(v(out3n)-v(sp))
echo "short_err_p_mv = $&short_err_p_mv"
echo "short_err_n_mv = $&short_err_n_mv"

dc vcm1 0.5 1.2 0.01
let half = v(vdd)[0]/2
let ron1 = (v(in1)-v(out1p))/10u
let ron2 = (v(in2)-v(out2n))/10u
let ron = ron1
let k = 0
while k < length(ron)
  if ron2[k] > ron1[k]
    let ron[k] = ron2[k]
  end
  let k = k + 1
end
meas dc ron_at_vcm_ohm find ron at=$&half
let ron_max_ohm = vecmax(ron)
let ron_min_ohm = vecmin(ron)
let ron_mismatch_ohm = vecmax(abs(ron1-ron2))
echo "ron_min_ohm = $&ron_min_ohm"
echo "ron_max_ohm = $&ron_max_ohm"
echo "ron_mismatch_ohm = $&ron_mismatch_ohm"
.endc
.end
