opamp2 testbench: follower with the Sallen-Key network, loop broken at in_n
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../circuit/opamp2.spice

.param vdd=1.8
.param vcm={vdd/2}

Vdd vdd 0 {vdd}
Vss vss 0 0
Iib ib vss 2u

* source and filter network
* ideal copies of the sallen_key values: R1 = R2 = 4.39 Mohm, C1 = 50.9 pF, C2 = 25.5 pF
Vin src vss {vcm} ac 0
Rsrc src in 100
R1 in x 4.394Meg
R2 x inp 4.394Meg
C1 x out 50.9p
C2 inp vss 25.45p
Cload out vss 10p

Xdut inp inn out ib vdd vss opamp2

* loop break at in_n
* the inductor closes the follower at DC, the capacitor injects the test signal
Lbreak out inn 1e9
Cinject inn inj 1
Vinject inj vss 0 ac 1

.control
set num_threads=1
save v(src) v(in) v(inp) v(inn) v(out) i(Vdd)

op
let idd = -i(Vdd)*1e6
let offset = (v(out)-v(in))*1000
echo "idd_ua = $&idd"
echo "offset_mv = $&offset"
let lo = v(src)-0.3
let hi = v(src)+0.3
set sweeplo = "$&lo"
set sweephi = "$&hi"

ac dec 40 0.1 1e9
* The filter returns part of the output to in_p, so the loop gain is the returned
* differential input over the injected one, and the open-loop gain is out over that input.
let vdiff = v(inp)-v(inn)
let gain = v(out)/vdiff
let loop = (v(out)-v(inp))/vdiff
let gaindb = db(gain)
let loopdb = db(loop)
let loopph = 180/pi*cph(loop)
meas ac dc_gain_db find gaindb at=0.1
meas ac ugf_hz when loopdb=0
meas ac phase_ugf find loopph when loopdb=0
* remove whole turns picked up by the unwrapped phase
let turns = floor(loopph[0]/360+0.5)
let pm = 180+phase_ugf-360*turns
echo "pm_deg = $&pm"

* follower over vcm +/- 0.3 V
dc Vin $sweeplo $sweephi 0.005
let error = abs(v(out)-v(in))*1000
meas dc follow_err_mv max error
.endc
.end
