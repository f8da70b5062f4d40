brochop noise: .noise with the choppers held, an estimate of the chopped readout's input noise
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include readout_blocks.spice

.param vdd=1.8

Vdd vdd 0 {vdd}

* bridge of four 1 kohm arms; Vin is the input that the noise is referred to
Rarm1 vdd bp 1k
Rarm2 bp 0 1k
Rarm3 vdd inn 1k
Rarm4 inn 0 1k
Vin inp bp 0 ac 1

* clock held high: CH1 and CH2 stay in phase 1, so the amplifier's density near 32 kHz is
* what chopping moves to the 1 to 200 Hz band
Vclk clk 0 {vdd}
Ibias vdd ibias 2u
Rbias_leak ibias 0 100meg
Vshort short_in 0 0
Vrst int_rst 0 {vdd}
Vgm gm_en 0 0
Vlatch latch_clk 0 0
Vd4 d4 0 {vdd}
Vd3 d3 0 0
Vd2 d2 0 0
Vd1 d1 0 0
Vd0 d0 0 0

Xdut inp inn outp outn clk ibias short_in int_rst gm_en latch_clk d0 d1 d2 d3 d4 cmp vdd 0 readout
Coutp outp 0 10p
Coutn outn 0 10p

* The filters come after CH2, so their own noise is not chopped. A separate pair, fed from a
* quiet mid-rail source as the amplifier output would, gives it.
Vfilter fin_src 0 {vdd/2} ac 1
Rfilter_p fin_src fin_p 100
Rfilter_n fin_src fin_n 100
Ifilter_p fib_p 0 2u
Ifilter_n fib_n 0 2u
Xfilter_p fin_p fout_p fib_p vdd 0 sallen_key
Xfilter_n fin_n fout_n fib_n vdd 0 sallen_key
Cfout_p fout_p 0 10p
Cfout_n fout_n 0 10p

.control
set num_threads=1
noise v(xdut.amp_p, xdut.amp_n) Vin lin 3 31k 33k
noise v(fout_p, fout_n) Vfilter lin 200 1 200
let density = noise1.inoise_spectrum[1]
let filter = noise4.onoise_total / 100
let density_nv = density * 1e9
let filter_uvrms = filter * 1e6
let noise_uvrms = 1e6 * sqrt(density * density * 199 + filter * filter)
print density_nv filter_uvrms noise_uvrms
.endc
.end
