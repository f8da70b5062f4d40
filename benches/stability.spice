brochop stability: one .ac run, each feedback loop broken in its own copy of the circuit
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include readout_blocks.spice

.param vdd=1.8
* Each loop is broken at a gate: a huge inductor keeps the DC path and the test signal enters
* through a huge capacitor. The gate's own capacitance then hangs on the source, so a replica
* of the broken block loads the returning node in its place.
.param lbreak=1e12
.param cbreak=1

Vdd vdd 0 {vdd}
Vcm vcm 0 {vdd/2}
Vinj_p inj_p 0 0 ac 0.5
Vinj_n inj_n 0 0 ac -0.5
Vinj_cm inj_cm 0 0 ac 1

* OTA differential loop, with CH1, the bridge, Rin, Rf and every load of the amplifier output
Rota_bp vcm ota_inp 500
Rota_bn vcm ota_inn 500
Xota_ch1 ota_inp ota_inn ota_c1p ota_c1n vdd 0 0 vdd 0 vdd vdd 0 chopper
Xota_fb ota_c1p ota_c1n ota_xp ota_xn ota_op ota_on 0 feedback
Lota_p ota_xp ota_gp {lbreak}
Lota_n ota_xn ota_gn {lbreak}
Cota_p inj_p ota_gp {cbreak}
Cota_n inj_n ota_gn {cbreak}
Xota_replica ota_xp ota_xn ota_rop ota_ron ota_rop ota_ron ota_rfp ota_rfn vcm ota_ibr vdd 0 amp
Iota_r ota_ibr 0 2u
Xota_amp ota_gp ota_gn ota_op ota_on ota_op ota_on ota_fp ota_fn vcm ota_iba vdd 0 amp
Iota_a ota_iba 0 2u
Xota_dac 0 0 0 0 vdd ota_fp ota_fn ota_ibd vdd 0 dac
Iota_d ota_ibd 0 2u
Xota_gm vcm vcm ota_fn ota_fp 0 vcm ota_ibg vdd 0 gm
Iota_g ota_ibg 0 2u
Xota_ch2 ota_op ota_on ota_c2p ota_c2n vdd 0 0 vdd 0 vdd vdd 0 chopper
Xota_skp ota_c2p ota_fop ota_ibp vdd 0 sallen_key
Xota_skn ota_c2n ota_fon ota_ibn vdd 0 sallen_key
Iota_p ota_ibp 0 2u
Iota_n ota_ibn 0 2u
Cota_fop ota_fop 0 10p
Cota_fon ota_fon 0 10p
Xota_ch3 ota_c2p ota_c2n ota_c3p ota_c3n vdd 0 0 vdd 0 vdd vdd 0 chopper
Xota_rc ota_c3p ota_c3n ota_ixp ota_ixn ota_ip ota_in vdd vcm vdd 0 int_rc
Xota_int ota_ixp ota_ixn ota_ip ota_in ota_ip ota_in vcm ota_ibi vdd 0 integrator
Iota_i ota_ibi 0 2u

* OTA common-mode loop, sense branch: broken at the sense inputs, amp inputs held
* The output common mode also returns through Rf to the input pair, and the pair's tail turns
* it into positive feedback with a loop gain of 8 to 100 at DC. A copy broken at the sense inputs
* alone keeps that path closed, so it has a right-half-plane pole and T reads negative at DC. We
* break both branches, each in its own copy with the other held, and add their return ratios,
* which gives the loop gain at the amplifier output.
Rcm_bp vcm cm_inp 500
Rcm_bn vcm cm_inn 500
Xcm_ch1 cm_inp cm_inn cm_c1p cm_c1n vdd 0 0 vdd 0 vdd vdd 0 chopper
Xcm_fb cm_c1p cm_c1n cm_xp cm_xn cm_op cm_on 0 feedback
Lcm_xp cm_xp cm_hp {lbreak}
Lcm_xn cm_xn cm_hn {lbreak}
Ccm_xp 0 cm_hp {cbreak}
Ccm_xn 0 cm_hn {cbreak}
Xcm_replica cm_xp cm_xn cm_rop cm_ron cm_rop cm_ron cm_rfp cm_rfn vcm cm_ibr vdd 0 amp
Icm_r cm_ibr 0 2u
Xcm_amp cm_hp cm_hn cm_op cm_on cm_sp cm_sn cm_fp cm_fn vcm cm_iba vdd 0 amp
Lcm_p cm_op cm_sp {lbreak}
Lcm_n cm_on cm_sn {lbreak}
Ccm_p inj_cm cm_sp {cbreak}
Ccm_n inj_cm cm_sn {cbreak}
Icm_a cm_iba 0 2u
Xcm_dac 0 0 0 0 vdd cm_fp cm_fn cm_ibd vdd 0 dac
Icm_d cm_ibd 0 2u
Xcm_gm vcm vcm cm_fn cm_fp 0 vcm cm_ibg vdd 0 gm
Icm_g cm_ibg 0 2u
Xcm_ch2 cm_op cm_on cm_c2p cm_c2n vdd 0 0 vdd 0 vdd vdd 0 chopper
Xcm_skp cm_c2p cm_fop cm_ibp vdd 0 sallen_key
Xcm_skn cm_c2n cm_fon cm_ibn vdd 0 sallen_key
Icm_p cm_ibp 0 2u
Icm_n cm_ibn 0 2u
Ccm_fop cm_fop 0 10p
Ccm_fon cm_fon 0 10p
Xcm_ch3 cm_c2p cm_c2n cm_c3p cm_c3n vdd 0 0 vdd 0 vdd vdd 0 chopper
Xcm_rc cm_c3p cm_c3n cm_ixp cm_ixn cm_ip cm_in vdd vcm vdd 0 int_rc
Xcm_int cm_ixp cm_ixn cm_ip cm_in cm_ip cm_in vcm cm_ibi vdd 0 integrator
Icm_i cm_ibi 0 2u

* OTA common-mode loop, Rf branch: broken at the amp inputs, sense inputs held
Rcmx_bp vcm cmx_inp 500
Rcmx_bn vcm cmx_inn 500
Xcmx_ch1 cmx_inp cmx_inn cmx_c1p cmx_c1n vdd 0 0 vdd 0 vdd vdd 0 chopper
Xcmx_fb cmx_c1p cmx_c1n cmx_xp cmx_xn cmx_op cmx_on 0 feedback
Lcmx_xp cmx_xp cmx_gp {lbreak}
Lcmx_xn cmx_xn cmx_gn {lbreak}
Ccmx_xp inj_cm cmx_gp {cbreak}
Ccmx_xn inj_cm cmx_gn {cbreak}
Xcmx_replica cmx_xp cmx_xn cmx_rop cmx_ron cmx_rop cmx_ron cmx_rfp cmx_rfn vcm cmx_ibr vdd 0 amp
Icmx_r cmx_ibr 0 2u
Xcmx_amp cmx_gp cmx_gn cmx_op cmx_on cmx_sp cmx_sn cmx_fp cmx_fn vcm cmx_iba vdd 0 amp
Lcmx_p cmx_op cmx_sp {lbreak}
Lcmx_n cmx_on cmx_sn {lbreak}
Ccmx_p 0 cmx_sp {cbreak}
Ccmx_n 0 cmx_sn {cbreak}
Icmx_a cmx_iba 0 2u
Xcmx_dac 0 0 0 0 vdd cmx_fp cmx_fn cmx_ibd vdd 0 dac
Icmx_d cmx_ibd 0 2u
Xcmx_gm vcm vcm cmx_fn cmx_fp 0 vcm cmx_ibg vdd 0 gm
Icmx_g cmx_ibg 0 2u
Xcmx_ch2 cmx_op cmx_on cmx_c2p cmx_c2n vdd 0 0 vdd 0 vdd vdd 0 chopper
Xcmx_skp cmx_c2p cmx_fop cmx_ibp vdd 0 sallen_key
Xcmx_skn cmx_c2n cmx_fon cmx_ibn vdd 0 sallen_key
Icmx_p cmx_ibp 0 2u
Icmx_n cmx_ibn 0 2u
Ccmx_fop cmx_fop 0 10p
Ccmx_fon cmx_fon 0 10p
Xcmx_ch3 cmx_c2p cmx_c2n cmx_c3p cmx_c3n vdd 0 0 vdd 0 vdd vdd 0 chopper
Xcmx_rc cmx_c3p cmx_c3n cmx_ixp cmx_ixn cmx_ip cmx_in vdd vcm vdd 0 int_rc
Xcmx_int cmx_ixp cmx_ixn cmx_ip cmx_in cmx_ip cmx_in vcm cmx_ibi vdd 0 integrator
Icmx_i cmx_ibi 0 2u

* RRL, choppers held, broken at the gm inputs
Rrrl_bp vcm rrl_inp 500
Rrrl_bn vcm rrl_inn 500
Xrrl_ch1 rrl_inp rrl_inn rrl_c1p rrl_c1n vdd 0 0 vdd 0 vdd vdd 0 chopper
Xrrl_fb rrl_c1p rrl_c1n rrl_xp rrl_xn rrl_op rrl_on 0 feedback
Xrrl_amp rrl_xp rrl_xn rrl_op rrl_on rrl_op rrl_on rrl_fp rrl_fn vcm rrl_iba vdd 0 amp
Irrl_a rrl_iba 0 2u
Xrrl_dac 0 0 0 0 vdd rrl_fp rrl_fn rrl_ibd vdd 0 dac
Irrl_d rrl_ibd 0 2u
Xrrl_ch2 rrl_op rrl_on rrl_c2p rrl_c2n vdd 0 0 vdd 0 vdd vdd 0 chopper
Xrrl_skp rrl_c2p rrl_fop rrl_ibp vdd 0 sallen_key
Xrrl_skn rrl_c2n rrl_fon rrl_ibn vdd 0 sallen_key
Irrl_p rrl_ibp 0 2u
Irrl_n rrl_ibn 0 2u
Crrl_fop rrl_fop 0 10p
Crrl_fon rrl_fon 0 10p
Xrrl_ch3 rrl_c2p rrl_c2n rrl_c3p rrl_c3n vdd 0 0 vdd 0 vdd vdd 0 chopper
Xrrl_rc rrl_c3p rrl_c3n rrl_ixp rrl_ixn rrl_ip rrl_in 0 vcm vdd 0 int_rc
Xrrl_int rrl_ixp rrl_ixn rrl_ip rrl_in rrl_ip rrl_in vcm rrl_ibi vdd 0 integrator
Irrl_i rrl_ibi 0 2u
Xrrl_latch rrl_ip rrl_in 0 rrl_q vdd 0 latch
Lrrl_p rrl_ip rrl_gp {lbreak}
Lrrl_n rrl_in rrl_gn {lbreak}
Crrl_p inj_p rrl_gp {cbreak}
Crrl_n inj_n rrl_gn {cbreak}
Xrrl_replica rrl_ip rrl_in vdd vdd vdd vcm rrl_ibr vdd 0 gm
Irrl_r rrl_ibr 0 2u
Xrrl_gm rrl_gp rrl_gn rrl_fn rrl_fp vdd vcm rrl_ibg vdd 0 gm
Irrl_g rrl_ibg 0 2u

* integrator differential loop, fed as CH3 feeds it; the 100 Mohm across each Cint only holds
* the bench's operating point, with its pole far below the crossover
Rint_sp vcm int_sp 100
Rint_sn vcm int_sn 100
Xint_rc int_sp int_sn int_xp int_xn int_op int_on 0 vcm vdd 0 int_rc
Rint_dcp int_xp int_on 100meg
Rint_dcn int_xn int_op 100meg
Lint_p int_xp int_gp {lbreak}
Lint_n int_xn int_gn {lbreak}
Cint_p inj_p int_gp {cbreak}
Cint_n inj_n int_gn {cbreak}
Xint_replica int_xp int_xn int_rop int_ron int_rop int_ron vcm int_ibr vdd 0 integrator
Iint_r int_ibr 0 2u
Xint_amp int_gp int_gn int_op int_on int_op int_on vcm int_ib vdd 0 integrator
Iint_b int_ib 0 2u
Xint_latch int_op int_on 0 int_q vdd 0 latch
Xint_gm int_op int_on vdd vdd 0 vcm int_ibg vdd 0 gm
Iint_g int_ibg 0 2u

* integrator common-mode loop, sense branch: broken at the sense inputs, inputs held
* Above a few hertz Cint returns the whole output common mode to the input pair, so this loop
* is split into two branches the same way as the OTA's.
Ricm_sp vcm icm_sp 100
Ricm_sn vcm icm_sn 100
Xicm_rc icm_sp icm_sn icm_xp icm_xn icm_op icm_on 0 vcm vdd 0 int_rc
Ricm_dcp icm_xp icm_on 100meg
Ricm_dcn icm_xn icm_op 100meg
Licm_xp icm_xp icm_hp {lbreak}
Licm_xn icm_xn icm_hn {lbreak}
Cicm_xp 0 icm_hp {cbreak}
Cicm_xn 0 icm_hn {cbreak}
Xicm_replica icm_xp icm_xn icm_rop icm_ron icm_rop icm_ron vcm icm_ibr vdd 0 integrator
Iicm_r icm_ibr 0 2u
Xicm_amp icm_hp icm_hn icm_op icm_on icm_gp icm_gn vcm icm_ib vdd 0 integrator
Licm_p icm_op icm_gp {lbreak}
Licm_n icm_on icm_gn {lbreak}
Cicm_p inj_cm icm_gp {cbreak}
Cicm_n inj_cm icm_gn {cbreak}
Iicm_b icm_ib 0 2u
Xicm_latch icm_op icm_on 0 icm_q vdd 0 latch
Xicm_gm icm_op icm_on vdd vdd 0 vcm icm_ibg vdd 0 gm
Iicm_g icm_ibg 0 2u

* integrator common-mode loop, Cint branch: broken at the inputs, sense inputs held
Ricx_sp vcm icx_sp 100
Ricx_sn vcm icx_sn 100
Xicx_rc icx_sp icx_sn icx_xp icx_xn icx_op icx_on 0 vcm vdd 0 int_rc
Ricx_dcp icx_xp icx_on 100meg
Ricx_dcn icx_xn icx_op 100meg
Licx_xp icx_xp icx_gp {lbreak}
Licx_xn icx_xn icx_gn {lbreak}
Cicx_xp inj_cm icx_gp {cbreak}
Cicx_xn inj_cm icx_gn {cbreak}
Xicx_replica icx_xp icx_xn icx_rop icx_ron icx_rop icx_ron vcm icx_ibr vdd 0 integrator
Iicx_r icx_ibr 0 2u
Xicx_amp icx_gp icx_gn icx_op icx_on icx_sp icx_sn vcm icx_ib vdd 0 integrator
Licx_p icx_op icx_sp {lbreak}
Licx_n icx_on icx_sn {lbreak}
Cicx_p 0 icx_sp {cbreak}
Cicx_n 0 icx_sn {cbreak}
Iicx_b icx_ib 0 2u
Xicx_latch icx_op icx_on 0 icx_q vdd 0 latch
Xicx_gm icx_op icx_on vdd vdd 0 vcm icx_ibg vdd 0 gm
Iicx_g icx_ibg 0 2u

* Sallen-Key op-amp, follower broken at its inverting input, with the filter's own network
.include filter_network.spice

.control
set num_threads=1
ac dec 40 1 1g
let ota = -(v(ota_xp) - v(ota_xn)) / (v(ota_gp) - v(ota_gn))
let ota_cmfb = -(v(cm_op) + v(cm_on)) / (v(cm_sp) + v(cm_sn)) - (v(cmx_xp) + v(cmx_xn)) / (v(cmx_gp) + v(cmx_gn))
let rrl = -(v(rrl_ip) - v(rrl_in)) / (v(rrl_gp) - v(rrl_gn))
let integrator = -(v(int_xp) - v(int_xn)) / (v(int_gp) - v(int_gn))
let integrator_cmfb = -(v(icm_op) + v(icm_on)) / (v(icm_gp) + v(icm_gn)) - (v(icx_xp) + v(icx_xn)) / (v(icx_gp) + v(icx_gn))
* The filter's C1 returns the output to the op-amp's positive input as well, so its loop gain
* is the differential input that would return, over the one injected
let filter = (v(flt_out) - v(flt_y)) / (v(flt_y) - v(flt_gn))
let ota_db = db(ota)
let ota_phase = 180 / pi * cph(ota)
meas ac ota_ugf_hz when ota_db=0 fall=1
meas ac ota_phase_deg find ota_phase at=ota_ugf_hz
let ota_pm_deg = 180 + ota_phase_deg - 360 * floor(ota_phase[0] / 360 + 0.5)
print ota_pm_deg
let ota_cmfb_db = db(ota_cmfb)
let ota_cmfb_phase = 180 / pi * cph(ota_cmfb)
meas ac ota_cmfb_ugf_hz when ota_cmfb_db=0 fall=1
meas ac ota_cmfb_phase_deg find ota_cmfb_phase at=ota_cmfb_ugf_hz
let ota_cmfb_pm_deg = 180 + ota_cmfb_phase_deg - 360 * floor(ota_cmfb_phase[0] / 360 + 0.5)
print ota_cmfb_pm_deg
let rrl_db = db(rrl)
let rrl_phase = 180 / pi * cph(rrl)
meas ac rrl_ugf_hz when rrl_db=0 fall=1
meas ac rrl_phase_deg find rrl_phase at=rrl_ugf_hz
let rrl_pm_deg = 180 + rrl_phase_deg - 360 * floor(rrl_phase[0] / 360 + 0.5)
print rrl_pm_deg
let integrator_db = db(integrator)
let integrator_phase = 180 / pi * cph(integrator)
meas ac integrator_ugf_hz when integrator_db=0 fall=1
meas ac integrator_phase_deg find integrator_phase at=integrator_ugf_hz
let integrator_pm_deg = 180 + integrator_phase_deg - 360 * floor(integrator_phase[0] / 360 + 0.5)
print integrator_pm_deg
let integrator_cmfb_db = db(integrator_cmfb)
let integrator_cmfb_phase = 180 / pi * cph(integrator_cmfb)
meas ac integrator_cmfb_ugf_hz when integrator_cmfb_db=0 fall=1
meas ac integrator_cmfb_phase_deg find integrator_cmfb_phase at=integrator_cmfb_ugf_hz
let integrator_cmfb_pm_deg = 180 + integrator_cmfb_phase_deg - 360 * floor(integrator_cmfb_phase[0] / 360 + 0.5)
print integrator_cmfb_pm_deg
let filter_db = db(filter)
let filter_phase = 180 / pi * cph(filter)
meas ac filter_ugf_hz when filter_db=0 fall=1
meas ac filter_phase_deg find filter_phase at=filter_ugf_hz
let filter_pm_deg = 180 + filter_phase_deg - 360 * floor(filter_phase[0] / 360 + 0.5)
print filter_pm_deg
.endc
.end
