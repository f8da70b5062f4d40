brochop gain: choppers running, code 16, RRL on, bridge stepped from -5 to +5 mV
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include readout_blocks.spice

.param vdd=1.8
.param step=5m
.param t_step={30 * 31.25u}
.param t_tail=2.5m
.param lead=0 correction=0

* supplies on from the operating point
Vdd vdd 0 {vdd}
Vexc exc 0 {vdd}

* bridge of four 1 kohm arms: -lead * step - correction at the operating point, -step from 1 us,
* +step from t_step
Vx x 0 pwl(0 {(-lead*step - correction)/vdd} 1u {-step/vdd} {t_step} {-step/vdd} {t_step + 1u} {step/vdd})
Rarm1 exc inp r='1k*(1 - v(x))'
Rarm2 inp 0 r='1k*(1 + v(x))'
Rarm3 exc inn r='1k*(1 + v(x))'
Rarm4 inn 0 r='1k*(1 - v(x))'

Vclk clk_src 0 pulse(0 {vdd} 0 10n 10n {15.625u - 10n} 31.25u)
Rclk clk_src clk 1k
Ibias vdd ibias 2u
Rbias_leak ibias 0 100meg

* code 16, input connected, integrator released at 20 us, gm on
Vshort short_in 0 0
Vrst int_rst 0 pwl(0 {vdd} 20u {vdd} 20.01u 0)
Vgm gm_en 0 {vdd}
Vlatch latch_clk 0 0
Vd4 d4 0 {vdd}
Vd3 d3 0 0
Vd2 d2 0 0
Vd1 d1 0 0
Vd0 d0 0 0

Xdut inp inn outp outn clk ibias short_in int_rst gm_en latch_clk d0 d1 d2 d3 d4 cmp vdd 0 readout
Coutp outp 0 10p
Coutn outn 0 10p

.save v(outp) v(outn) v(exc) v(x)
.options klu
.tran 200n {t_step + t_tail}

.control
set num_threads=1

* The static operating point holds the DAC's code-16 imbalance and the amplifier's own offset at
* the output (about 60 mV), which chopping takes out. Left there, the filters would start that
* far from their chopped level and ring for 1.5 ms. So we read that output at a balanced bridge
* and take the operating point again with the bridge moved by it over the nominal gain of 100.
op
let offset = v(outp) - v(outn)
let correction = offset / 100
let offset_mv = offset * 1e3
echo "op_offset_mv = $&offset_mv"
alterparam lead = 1
alterparam correction = $&correction
reset

run
linearize
let out = v(outp) - v(outn)
let bridge = v(exc) * v(x)
set wr_singlescale
set wr_vecnames
wrdata gain.dat out bridge
.endc
.end
