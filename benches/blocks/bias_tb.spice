bias testbench: output currents at 1.2 V, vcm and compliance of one output
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../circuit/bias.spice

.param vdd=1.8
.param vpin=1.2

Vdd vdd 0 {vdd}
Vss vss 0 0

* reference current with its source resistance
Iref vdd ibias 2u
Rref vdd ibias 100Meg

* each output held at a PMOS diode level
Vamp amp vss {vpin}
Vdac dac vss {vpin}
Vgm gm vss {vpin}
Vint int vss {vpin}
Vskp skp vss {vpin}
Vskn skn vss {vpin}

Xdut ibias vcm amp dac gm int skp skn vdd vss bias

.control
set num_threads=1
save v(vdd) v(ibias) v(vcm) i(Vdd) i(Vamp) i(Vdac) i(Vgm) i(Vint) i(Vskp) i(Vskn)

op
let ib_amp_ua = -i(Vamp)*1e6
let ib_dac_ua = -i(Vdac)*1e6
let ib_gm_ua = -i(Vgm)*1e6
let ib_int_ua = -i(Vint)*1e6
let ib_skp_ua = -i(Vskp)*1e6
let ib_skn_ua = -i(Vskn)*1e6
let vcm_v = v(vcm)
* the reference hangs from the same supply, so idd counts it with the divider
let idd_ua = -i(Vdd)*1e6
let iref_ua = 2+(v(vdd)-v(ibias))/100
print ib_amp_ua ib_dac_ua ib_gm_ua ib_int_ua ib_skp_ua ib_skn_ua vcm_v idd_ua iref_ua

* compliance of one output, against the current that enters ibias
dc Vamp 0.4 1.4 0.01
let iref = 2e-6+(v(vdd)-v(ibias))/100e6
let error = abs(-i(Vamp)-iref)/iref*100
meas dc current_err_pct max error
.endc
.end
