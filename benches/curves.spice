brochop curves for the datasheet: gain against frequency and input noise density, choppers held
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include readout_blocks.spice

.param vdd=1.8

Vdd vdd 0 {vdd}

* bridge, signal in one arm
Rarm1 vdd bp 1k
Rarm2 bp 0 1k
Rarm3 vdd inn 1k
Rarm4 inn 0 1k
Vin inp bp 0 ac 1

* CLK held high, so CH1 and CH2 pass straight through; RRL off, because with the choppers
* held its integrator would null the signal itself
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

Xdut inp inn outp outn clk ibias short_in int_rst gm_en latch_clk d0 d1 d2 d3 d4 cmp 0 0 vdd 0 readout
Coutp outp 0 10p
Coutn outn 0 10p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

ac dec 20 1 200k
let gain_db = db(v(outp) - v(outn))
let phase_deg = 180 / pi * cph(v(outp) - v(outn))
wrdata gain_ac.dat gain_db phase_deg
meas ac gain_10hz_db find gain_db at=10
meas ac f3db_hz when gain_db=gain_10hz_db-3 fall=1

noise v(xdut.amp_p, xdut.amp_n) Vin dec 10 1 1meg
setplot noise1
let density_nv = inoise_spectrum * 1e9
wrdata noise_density.dat density_nv
.endc
.end
