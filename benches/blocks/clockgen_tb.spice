clockgen non-overlap, duty and supply current
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../circuit/clockgen.spice
.include ../../circuit/chopper.spice
.param vdd=1.8

vdd vdd 0 {vdd}
vddl vddl 0 {vdd}
vclk clk_src 0 pulse(0 {vdd} 1u 10n 10n {15.625u-10n} 31.25u)
rclk clk_src clk 1k

xclk clk ph1 ph1_b ph2 ph2_b vdd 0 clockgen

* three choppers on the phase lines
vcm cm 0 {vdd/2}
xch1 cm cm o1p o1n ph1 ph1_b ph2 ph2_b 0 vddl vddl 0 chopper
xch2 cm cm o2p o2n ph1 ph1_b ph2 ph2_b 0 vddl vddl 0 chopper
xch3 cm cm o3p o3n ph1 ph1_b ph2 ph2_b 0 vddl vddl 0 chopper
rl1p o1p cm 7.5k
rl1n o1n cm 7.5k
rl2p o2p cm 100k
rl2n o2n cm 100k
rl3p o3p cm 1meg
rl3n o3n cm 1meg

* routing to the three choppers
cr1 ph1 0 60f
cr2 ph1_b 0 60f
cr3 ph2 0 60f
cr4 ph2_b 0 60f

.save v(vdd) v(clk) v(ph1) v(ph1_b) v(ph2) v(ph2_b) i(vdd) i(vddl)

.control
set num_threads=1
tran 5n 96u 30u
let half = v(vdd)[0]/2
meas tran t1r when v(ph1)=$&half rise=1
meas tran t1f when v(ph1)=$&half fall=1
meas tran t2r when v(ph2)=$&half rise=1
meas tran t2f when v(ph2)=$&half fall=1
meas tran t1r2 when v(ph1)=$&half rise=2
meas tran t2f2 when v(ph2)=$&half fall=2
meas tran t1bf when v(ph1_b)=$&half fall=1
meas tran t1br when v(ph1_b)=$&half rise=1
meas tran t2bf when v(ph2_b)=$&half fall=1
meas tran t2br when v(ph2_b)=$&half rise=1
meas tran tc when v(clk)=$&half fall=1
meas tran idd_avg avg i(vdd) from=31.25u to=93.75u
meas tran iddl_avg avg i(vddl) from=31.25u to=93.75u
let gap_ns = 1e9*min(t2r-t1f, t1r2-t2f2)
let duty = (t1f-t1r)/31.25u
let skew_ph1_ns = 1e9*max(abs(t1bf-t1r), abs(t1br-t1f))
let skew_ph2_ns = 1e9*max(abs(t2bf-t2r), abs(t2br-t2f))
let delay_ns = 1e9*(t1f-tc)
let idd_ua = -1e6*idd_avg
let idd_chopper_ua = -1e6*iddl_avg/3
echo "gap_ns = $&gap_ns"
echo "duty = $&duty"
echo "skew_ph1_ns = $&skew_ph1_ns"
echo "skew_ph2_ns = $&skew_ph2_ns"
echo "delay_ns = $&delay_ns"
echo "idd_ua = $&idd_ua"
echo "idd_chopper_ua = $&idd_chopper_ua"
.endc
.end
