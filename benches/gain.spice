brochop gain: choppers running, code forced to mid-scale, RRL on, bridge stepped from -4 to +4 mV
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include readout_blocks.spice

.param vdd=1.8
.param t_step=1.5m
.param t_stop={t_step + 1.5m}
.param step=4m
.param code4=1 code3=0 code2=0 code1=0 code0=0
.include readout_forced.spice

.save v(outp) v(outn) v(exc) v(x)
.options klu
.tran 200n {t_stop}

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
