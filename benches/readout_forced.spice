* readout with its trim outputs driven from sources: code, integrator release and gm set by parameters
Vdd vdd 0 pwl(0 0 10u {vdd})
Vexc exc 0 pwl(0 0 10u {vdd})

* bridge of four 1 kohm arms, stepped from -step to +step at t_step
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

* input connected, integrator released at 20 us, gm on
Vshort short_in 0 0
Vrst int_rst 0 pwl(0 {vdd} 20u {vdd} 20.01u 0)
Vgm gm_en 0 {vdd}
Vlatch latch_clk 0 0
Vd4 d4 0 {code4 * vdd}
Vd3 d3 0 {code3 * vdd}
Vd2 d2 0 {code2 * vdd}
Vd1 d1 0 {code1 * vdd}
Vd0 d0 0 {code0 * vdd}

Xdut inp inn outp outn clk ibias short_in int_rst gm_en latch_clk d0 d1 d2 d3 d4 cmp 0 0 vdd 0 readout
Coutp outp 0 10p
Coutn outn 0 10p
