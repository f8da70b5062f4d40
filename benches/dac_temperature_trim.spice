brochop trim at one temperature extreme, with 9 mV more offset on the OTA input pair
.include header.spice
.include cells.spice
.include $ROOT/circuit/sallen_key.spice
.include $ROOT/circuit/readout.spice
.include brochop.spice

.param t_en=50u
.param t_step=1
.param t_stop={t_en + 0.7m}
.param step=0
.include $ROOT/benches/startup_stimulus.spice

.save v(done) v(code4) v(code3) v(code2) v(code1) v(code0)
.options klu
.tran 200n {t_stop}

.control
set num_threads=1
* The co-simulated trim logic makes ngspice drop trtol to 1 for the whole circuit, which
* halves the step at every clock edge. Keep the default of 7, as the null run has it.
set xtrtol=7
* a Vth shift of one input device is an input offset of the same size
let shifted = @m.xdut.xreadout.xamp.xp1p.msky130_fd_pr__pfet_01v8_lvt[delvto] + 9m
alter @m.xdut.xreadout.xamp.xp1p.msky130_fd_pr__pfet_01v8_lvt[delvto] = $&shifted
run
let done = v(done)
let code4 = v(code4)
let code3 = v(code3)
let code2 = v(code2)
let code1 = v(code1)
let code0 = v(code0)
set wr_singlescale
set wr_vecnames
wrdata trim.dat done code4 code3 code2 code1 code0
.endc
.end
