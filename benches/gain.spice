brochop gain: choppers running, code forced to mid-scale, RRL on, bridge stepped from -4 to +4 mV
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include readout_blocks.spice

.param vdd=1.8
.param t_step=1.5m
.param t_stop={t_step + 1.5m}
.param step=4m

Vdd vdd 0 pwl(0 0 10u {vdd})
Vexc exc 0 pwl(0 0 10u {vdd})

* bridge of four 1 kohm arms
Vx x 0 pwl(0 {-step/vdd} {t_step} {-step/vdd} {t_step + 1u} {step/vdd})
Rarm1 exc inp r='1k*(1 - v(x))'
Rarm2 inp 0 r='1k*(1 + v(x))'
Rarm3 exc inn r='1k*(1 + v(x))'
Rarm4 inn 0 r='1k*(1 - v(x))'

Vclk clk_src 0 pulse(0 {vdd} 0 10n 10n {15.625u - 10n} 31.25u)
Rclk clk_src clk 1k
Ibias vdd_bias ibias 2u
Vbias_src vdd_bias 0 {vdd}
Rbias_leak ibias 0 100meg

* trim outputs held: input connected, code 16, integrator released at 20 us, gm on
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
.tran 50n {t_stop}

.control
set num_threads=1
run
linearize
let out = v(outp) - v(outn)
let bridge = v(exc) * v(x)
set wr_singlescale
set wr_vecnames
wrdata gain.dat out bridge
.endc
.end
