sallen_key testbench: response from a 100 ohm source at vcm into 10 pF
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../circuit/opamp2.spice
.include ../../circuit/sallen_key.spice

.param vdd=1.8
.param vcm={vdd/2}

Vdd vdd 0 {vdd}
Vss vss 0 0
Iib ib vss 2u

* CH2 output as seen by the filter
Vin src vss {vcm} ac 1
Rsrc src in 100

Xdut in out ib vdd vss sallen_key
Cload out vss 10p

.control
set num_threads=1
save v(src) v(in) v(out) i(Vdd)

op
let idd = -i(Vdd)*1e6
let offset = (v(out)-v(src))*1000
echo "idd_ua = $&idd"
echo "offset_mv = $&offset"
let lo = v(src)-0.3
let hi = v(src)+0.3
set sweeplo = "$&lo"
set sweephi = "$&hi"

ac dec 50 1 1e6
let gaindb = db(v(out)/v(src))
meas ac dc_gain_db find gaindb at=1
meas ac gain_10hz_db find gaindb at=10
let corner = dc_gain_db-3
meas ac f3db_hz when gaindb=corner fall=1
meas ac gain_max max gaindb
let peak = gain_max-dc_gain_db
echo "peak_db = $&peak"
meas ac gain_32k find gaindb at=32e3
let att = dc_gain_db-gain_32k
echo "att_32k_db = $&att"

* follower over vcm +/- 0.3 V
dc Vin $sweeplo $sweephi 0.005
let error = abs(v(out)-v(src))*1000
meas dc follow_err_mv max error
.endc
.end
