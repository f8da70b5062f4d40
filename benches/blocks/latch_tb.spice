latch decisions, offset and supply current
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../circuit/latch.spice
.param vdd=1.8

* Supplies ramp from zero and the run uses uic, so the latch reaches its
* state through the transient and never from an operating point.
vdd vdd 0 pwl(0 0 5u {vdd})
vcm vcm 0 pwl(0 0 5u {vdd/2})
vclk clk_src 0 pulse(0 {vdd} 20u 10n 10n {15.625u-10n} 31.25u)
rclk clk_src clk 1k

* differential input, changed while clk is low
* +1, -1, +5, -5, +1, -1 mV, then -1 to +1 mV in 0.1 mV steps
vdp in_p_s vcm pwl(
+ 0 0 10.00u 0.00m 10.10u 0.50m 41.25u 0.50m 41.35u -0.50m 72.50u -0.50m
+ 72.60u 2.50m 103.75u 2.50m 103.85u -2.50m 135.00u -2.50m 135.10u 0.50m 166.25u 0.50m
+ 166.35u -0.50m 197.50u -0.50m 197.60u -0.50m 228.75u -0.50m 228.85u -0.45m 260.00u -0.45m
+ 260.10u -0.40m 291.25u -0.40m 291.35u -0.35m 322.50u -0.35m 322.60u -0.30m 353.75u -0.30m
+ 353.85u -0.25m 385.00u -0.25m 385.10u -0.20m 416.25u -0.20m 416.35u -0.15m 447.50u -0.15m
+ 447.60u -0.10m 478.75u -0.10m 478.85u -0.05m 510.00u -0.05m 510.10u 0.00m 541.25u 0.00m
+ 541.35u 0.05m 572.50u 0.05m 572.60u 0.10m 603.75u 0.10m 603.85u 0.15m 635.00u 0.15m
+ 635.10u 0.20m 666.25u 0.20m 666.35u 0.25m 697.50u 0.25m 697.60u 0.30m 728.75u 0.30m
+ 728.85u 0.35m 760.00u 0.35m 760.10u 0.40m 791.25u 0.40m 791.35u 0.45m 822.50u 0.45m
+ 822.60u 0.50m )
vdn in_n_s vcm pwl(
+ 0 0 10.00u -0.00m 10.10u -0.50m 41.25u -0.50m 41.35u 0.50m 72.50u 0.50m
+ 72.60u -2.50m 103.75u -2.50m 103.85u 2.50m 135.00u 2.50m 135.10u -0.50m 166.25u -0.50m
+ 166.35u 0.50m 197.50u 0.50m 197.60u 0.50m 228.75u 0.50m 228.85u 0.45m 260.00u 0.45m
+ 260.10u 0.40m 291.25u 0.40m 291.35u 0.35m 322.50u 0.35m 322.60u 0.30m 353.75u 0.30m
+ 353.85u 0.25m 385.00u 0.25m 385.10u 0.20m 416.25u 0.20m 416.35u 0.15m 447.50u 0.15m
+ 447.60u 0.10m 478.75u 0.10m 478.85u 0.05m 510.00u 0.05m 510.10u -0.00m 541.25u -0.00m
+ 541.35u -0.05m 572.50u -0.05m 572.60u -0.10m 603.75u -0.10m 603.85u -0.15m 635.00u -0.15m
+ 635.10u -0.20m 666.25u -0.20m 666.35u -0.25m 697.50u -0.25m 697.60u -0.30m 728.75u -0.30m
+ 728.85u -0.35m 760.00u -0.35m 760.10u -0.40m 791.25u -0.40m 791.35u -0.45m 822.50u -0.45m
+ 822.60u -0.50m )
rin_p in_p_s in_p 1k
rin_n in_n_s in_n 1k

xlatch in_p in_n clk q vdd 0 latch
cq q 0 10f

* The input steps are 0.1 mV on 0.9 V nodes, far below the default reltol.
.options reltol=1e-6 vntol=1e-9

.save v(q) v(in_p) v(in_n) v(clk) i(vdd)

.control
set num_threads=1
tran 100n 868.75u 0 100n uic

* q just before the next rising edge: decided on edge k and held
let nedge = 27
let vd = vector(nedge)
let dec = vector(nedge)
let k = 0
while k < nedge
  let tk = 20u + k*31.25u
  let tq = tk + 28u
  let tv = tk + 5u
  meas tran qk find v(q) at=$&tq
  meas tran vk find v(in_p) at=$&tv
  meas tran wk find v(in_n) at=$&tv
  let dec[k] = qk gt 0.9
  let vd[k] = 1000*(vk-wk)
  let k = k + 1
end

let dec_p1mv = dec[0]
let dec_m1mv = dec[1]
let dec_p5mv = dec[2]
let dec_m5mv = dec[3]
let errors = (dec[0] eq 0) + (dec[1] eq 1) + (dec[2] eq 0) + (dec[3] eq 1) + (dec[4] eq 0) + (dec[5] eq 1)
echo "dec_p1mv = $&dec_p1mv"
echo "dec_m1mv = $&dec_m1mv"
echo "dec_p5mv = $&dec_p5mv"
echo "dec_m5mv = $&dec_m5mv"
echo "decision_errors = $&errors"

* offset: midpoint of the first 0 -> 1 step of the fine ramp
let offset_mv = 99
let k = 7
while k < nedge
  if dec[k] gt 0.5
    if dec[k-1] lt 0.5
      if offset_mv gt 98
        let offset_mv = (vd[k]+vd[k-1])/2
      end
    end
  end
  let k = k + 1
end
echo "offset_mv = $&offset_mv"

meas tran idd_avg avg i(vdd) from=50u to=863.75u
let idd_ua = -1e6*idd_avg
echo "idd_ua = $&idd_ua"
.endc
.end
