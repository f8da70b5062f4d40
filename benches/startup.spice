brochop start-up: trim at enable, RRL, balanced bridge to 3 ms after EN, then a 4 mV bridge step
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include readout_blocks.spice
.include ../circuit/brochop.spice

.param vdd=1.8
.param t_en=50u
.param t_step={t_en + 3m}
.param t_stop={t_step + 1.5m}
.param step=4m

* supplies, ramped together
Vdd vdd 0 pwl(0 0 10u {vdd})
Vexc exc 0 pwl(0 0 10u {vdd})

* bridge of four 1 kohm arms, dR/R stepped so the open-circuit output steps by 4 mV
Vx x 0 pwl(0 0 {t_step} 0 {t_step + 1u} {step/vdd})
Rarm1 exc inp r='1k*(1 - v(x))'
Rarm2 inp 0 r='1k*(1 + v(x))'
Rarm3 exc inn r='1k*(1 + v(x))'
Rarm4 inn 0 r='1k*(1 - v(x))'

* clock, enable and bias reference
Vclk clk_src 0 pulse(0 {vdd} 0 10n 10n {15.625u - 10n} 31.25u)
Rclk clk_src clk 1k
Ven en_src 0 pwl(0 0 {t_en} 0 {t_en + 10n} {vdd})
Ren en_src en 1k
Ibias vdd_bias ibias 2u
Vbias_src vdd_bias 0 {vdd}
Rbias_leak ibias 0 100meg

Xdut vdd 0 inp inn outp outn clk en ibias done code4 code3 code2 code1 code0 brochop

* loads
Coutp outp 0 10p
Coutn outn 0 10p
Cdone done 0 10p
Ccode4 code4 0 10p
Ccode3 code3 0 10p
Ccode2 code2 0 10p
Ccode1 code1 0 10p
Ccode0 code0 0 10p

.save v(xdut.xreadout.ch2_p) v(xdut.xreadout.ch2_n) v(xdut.xreadout.amp_p) v(xdut.xreadout.amp_n) v(outp) v(outn) v(en) v(inp) v(inn) v(exc) v(x)
+ v(code4) v(code3) v(code2) v(code1) v(code0) v(xdut.short_in) vdd#branch

.tran 50n {t_stop}

.control
set num_threads=1
run
linearize
let ch2 = v(xdut.xreadout.ch2_p) - v(xdut.xreadout.ch2_n)
let out = v(outp) - v(outn)
let amp = v(xdut.xreadout.amp_p) - v(xdut.xreadout.amp_n)
let bridge = v(exc) * v(x)
let idd = -vdd#branch
let en = v(en)
let short = v(xdut.short_in)
let code4 = v(code4)
let code3 = v(code3)
let code2 = v(code2)
let code1 = v(code1)
let code0 = v(code0)
set wr_singlescale
set wr_vecnames
wrdata startup.dat ch2 amp out bridge idd en short code4 code3 code2 code1 code0
.endc
.end
