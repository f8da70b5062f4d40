brochop stability at 60 dB: the OTA and RRL loops, and the OTA's common-mode loop, where the differential Miller capacitance is smallest
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include readout_blocks.spice
.include stability_core_loads.spice

.param vdd=1.8
* The loops are broken as in the stability bench at 40 dB, each in its own copy of the circuit
* with the gain controls of 60 dB. The common-mode loop is run at 60 dB alone, where the
* differential Miller capacitance is smallest and the common-mode loop's is what it is at 40 dB.
.param lbreak=1e15
.param cbreak=1n
.include stability_amp_loop.spice

Vdd vdd 0 {vdd}
Vinj_p inj_p 0 0 ac 0.5
Vinj_n inj_n 0 0 ac -0.5
Vinj_cm inj_cm 0 0 ac 1

* replica bias for the amplifier copies
Ibias_replica vdd ibias_replica 2u
Rbias_replica ibias_replica 0 100meg
Xbias_replica ibias_replica vcm_replica ib_r60 ib_rcm ib_rcmx vdd vdd vdd vdd 0 bias
Ibias_rrl vdd ibias_rrl 2u
Rbias_rrl ibias_rrl 0 100meg
Xbias_rrl ibias_rrl vcm_rrl ib_rrl60 vdd vdd vdd vdd vdd vdd 0 bias

* 60 dB: OTA differential loop, broken at the amp inputs
Xota60 o60_gp o60_gn o60_xp o60_xn o60_op o60_on o60_op o60_on o60_ip o60_in o60_vcm o60_vcm vdd 0 o60_vcm vdd 0 amp_loop g=60
Lota60_p o60_xp o60_gp {lbreak}
Lota60_n o60_xn o60_gn {lbreak}
Cota60_p inj_p o60_gp {cbreak}
Cota60_n inj_n o60_gn {cbreak}
Xota60_replica o60_xp o60_xn o60_rop o60_ron o60_rop o60_ron o60_rfp o60_rfn o60_rsink o60_vcm ib_r60 vdd 0 amp_at g=60
* 60 dB: RRL, choppers held, integrating, broken at the gm inputs
Xrrl60 r60_xp r60_xn r60_xp r60_xn r60_op r60_on r60_op r60_on r60_ip r60_in r60_gp r60_gn 0 vdd r60_vcm vdd 0 amp_loop g=60
Lrrl60_p r60_ip r60_gp {lbreak}
Lrrl60_n r60_in r60_gn {lbreak}
Crrl60_p inj_p r60_gp {cbreak}
Crrl60_n inj_n r60_gn {cbreak}
Xrrl60_replica r60_ip r60_in vdd vdd vdd r60_vcm ib_rrl60 vdd 0 gm

* 60 dB: OTA common-mode loop, both branches as at 40 dB
Xcm cm_hp cm_hn cm_xp cm_xn cm_op cm_on cm_sp cm_sn cm_ip cm_in cm_vcm cm_vcm vdd 0 cm_vcm vdd 0 amp_loop g=60
Lcm_xp cm_xp cm_hp {lbreak}
Lcm_xn cm_xn cm_hn {lbreak}
Ccm_xp 0 cm_hp {cbreak}
Ccm_xn 0 cm_hn {cbreak}
Xcm_replica cm_xp cm_xn cm_rop cm_ron cm_rop cm_ron cm_rfp cm_rfn cm_rsink cm_vcm ib_rcm vdd 0 amp_at g=60
Lcm_p cm_op cm_sp {lbreak}
Lcm_n cm_on cm_sn {lbreak}
Ccm_p inj_cm cm_sp {cbreak}
Ccm_n inj_cm cm_sn {cbreak}
Xcmx cmx_gp cmx_gn cmx_xp cmx_xn cmx_op cmx_on cmx_sp cmx_sn cmx_ip cmx_in cmx_vcm cmx_vcm vdd 0 cmx_vcm vdd 0 amp_loop g=60
Lcmx_xp cmx_xp cmx_gp {lbreak}
Lcmx_xn cmx_xn cmx_gn {lbreak}
Ccmx_xp inj_cm cmx_gp {cbreak}
Ccmx_xn inj_cm cmx_gn {cbreak}
Xcmx_replica cmx_xp cmx_xn cmx_rop cmx_ron cmx_rop cmx_ron cmx_rfp cmx_rfn cmx_rsink cmx_vcm ib_rcmx vdd 0 amp_at g=60
Lcmx_p cmx_op cmx_sp {lbreak}
Lcmx_n cmx_on cmx_sn {lbreak}
Ccmx_p 0 cmx_sp {cbreak}
Ccmx_n 0 cmx_sn {cbreak}

.control
set num_threads=1
ac dec 40 1m 1g
set wr_singlescale
set wr_vecnames
let ota = -(v(o60_xp) - v(o60_xn)) / (v(o60_gp) - v(o60_gn))
let t_re = real(ota)
let t_im = imag(ota)
wrdata stability_ota_60.dat t_re t_im
let rrl = -(v(r60_ip) - v(r60_in)) / (v(r60_gp) - v(r60_gn))
let t_re = real(rrl)
let t_im = imag(rrl)
wrdata stability_rrl_60.dat t_re t_im
let ota_cmfb = -(v(cm_op) + v(cm_on)) / (v(cm_sp) + v(cm_sn)) - (v(cmx_xp) + v(cmx_xn)) / (v(cmx_gp) + v(cmx_gn))
let t_re = real(ota_cmfb)
let t_im = imag(ota_cmfb)
wrdata stability_ota_cmfb_60.dat t_re t_im
.endc
.end
