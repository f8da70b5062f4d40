brochop OTA offset: choppers held, bridge input swept for DAC codes 0 and 31 to find each null
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include readout_blocks.spice

.param vdd=1.8
.param code_high=0

Vdd vdd 0 {vdd}

* balanced bridge, with the swept input in series with its positive output
Rarm1 vdd bp 1k
Rarm2 bp 0 1k
Rarm3 vdd inn 1k
Rarm4 inn 0 1k
Vin inp bp 0

* clock held high, so CH1 and CH2 stay in phase 1
Vclk clk 0 {vdd}
Ibias vdd ibias 2u
Rbias_leak ibias 0 100meg

* input connected, integrator in reset, gm off, code 0 or 31
Vshort short_in 0 0
Vrst int_rst 0 {vdd}
Vgm gm_en 0 0
Vlatch latch_clk 0 0
Vd4 d4 0 {code_high*vdd}
Vd3 d3 0 {code_high*vdd}
Vd2 d2 0 {code_high*vdd}
Vd1 d1 0 {code_high*vdd}
Vd0 d0 0 {code_high*vdd}

Xdut inp inn outp outn clk ibias short_in int_rst gm_en latch_clk d0 d1 d2 d3 d4 cmp vdd 0 readout
Coutp outp 0 10p
Coutn outn 0 10p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc Vin -40m 40m 0.5m
let input = v(inp) - v(inn)
let out = v(xdut.amp_p) - v(xdut.amp_n)
wrdata null0.dat input out
alterparam code_high=1
reset
dc Vin -40m 40m 0.5m
let input = v(inp) - v(inn)
let out = v(xdut.amp_p) - v(xdut.amp_n)
wrdata null31.dat input out
.endc
.end
