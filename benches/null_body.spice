* null run body: no mismatch, code forced to 16, RRL on, bridge balanced
.include readout_blocks.spice
.param vdd=1.8

Vdd vdd 0 pwl(0 0 10u {vdd})
Vexc exc 0 pwl(0 0 10u {vdd})
Rarm1 exc inp 1k
Rarm2 inp 0 1k
Rarm3 exc inn 1k
Rarm4 inn 0 1k

Vclk clk_src 0 pulse(0 {vdd} 0 10n 10n {15.625u - 10n} 31.25u)
Rclk clk_src clk 1k
Ibias vdd_bias ibias 2u
Vbias_src vdd_bias 0 {vdd}
Rbias_leak ibias 0 100meg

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

.save v(xdut.ch2_p) v(xdut.ch2_n)
.tran 50n 3m

.control
set num_threads=1
run
let ch2 = v(xdut.ch2_p) - v(xdut.ch2_n)
meas tran ch2_mean avg ch2 from=2.6875m to=3m
let offset_uv = ch2_mean / 100 * 1e6
print offset_uv
.endc
