brochop gain change: trim at enable (40 dB), gain pins to 60 dB after DONE, offset and ripple 1 ms later, then a bridge step
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include readout_blocks.spice
.include ../circuit/brochop.spice

.param vdd=1.8
.param t_en=50u
* DONE rises 21 periods (0.66 ms) after EN; the pins move 0.75 ms after EN
.param t_gain={t_en + 0.75m}
* read window: ten chopping periods from 1 ms after the switch; a period later the bridge steps
* by 0.4 mV and eight more periods give the CH2 gain that refers the offset to the input
.param t_step={t_gain + 1m + 11 * 31.25u}
.param t_stop={t_step + 8 * 31.25u}
.param step=0.4m

.include startup_stimulus.spice

* gain pins: 40 dB until t_gain, then 60 dB, through 1 kohm as the other logic pins
Vg_src g_src 0 pwl(0 0 {t_gain} 0 {t_gain + 10n} {vdd})
Rg1 g_src g1 1k
Rg0 g_src g0 1k

.save v(xdut.xreadout.ch2_p) v(xdut.xreadout.ch2_n) v(en) v(g1) v(done) v(exc) v(x)
+ v(code4) v(code3) v(code2) v(code1) v(code0)

.options klu
.tran 200n {t_stop}

.control
set num_threads=1
* as in the start-up bench: keep trtol at its default of 7 beside the co-simulated logic
set xtrtol=7
run
linearize
let ch2 = v(xdut.xreadout.ch2_p) - v(xdut.xreadout.ch2_n)
let bridge = v(exc) * v(x)
let en = v(en)
let gain_pin = v(g1)
let done = v(done)
let code4 = v(code4)
let code3 = v(code3)
let code2 = v(code2)
let code1 = v(code1)
let code0 = v(code0)
set wr_singlescale
set wr_vecnames
wrdata gain_change.dat ch2 bridge en gain_pin done code4 code3 code2 code1 code0
.endc
.end
