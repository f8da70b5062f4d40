* dac testbench: nulls of the closed-loop readout at codes 0, 15, 16 and 31

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../circuit/amp.spice
.include ../../circuit/feedback.spice
.include ../../circuit/dac.spice
.include ../../circuit/gm.spice

.param vdd=1.8
.param rbridge=500
.param rswitch=90

vsup vdd 0 {vdd}
vcm vcm 0 {vdd/2}

* readout around the amp with the dac code on d0..d4, gm disabled, output loads as in amp_tb
.subckt readout bp bn op on d0 d1 d2 d3 d4 vcm vdd vss
xfb cp cn xp xn op on vss vdd vss vdd vss vdd vdd vss feedback
xamp xp xn op on op on fold_p fold_n sink_ref vss vdd vss vdd vss vdd vcm ib_amp vdd vss amp
xdac d0 d1 d2 d3 d4 fold_p fold_n sink_ref ib_dac vdd vss dac
xgm vcm vcm fold_p fold_n vss vcm ib_gm vdd vss gm
iamp ib_amp vss 2u
idac ib_dac vss 2u
igm ib_gm vss 2u
rsp bp b1p {rbridge}
rsn bn b1n {rbridge}
ronp b1p cp {rswitch}
ronn b1n cn {rswitch}
rch2p op s2p 100
rch2n on s2n 100
cs2p s2p vss 3p
cs2n s2n vss 3p
rskp s2p skp 150k
rskn s2n skn 150k
cskp skp vcm 1n
cskn skn vcm 1n
rch3p op s3p 100
rch3n on s3n 100
cs3p s3p vss 1p
cs3n s3n vss 1p
rintp s3p vcm 1Meg
rintn s3n vcm 1Meg
.ends readout

* bridge near vdd/2, swept differentially around a preset near each null
.param preset_span=20.5m
.param preset_lsb=0.6m
vbc bc 0 {vdd/2}
vbd bd 0 0
vp0 bd0 bd {preset_span}
vp31 bd31 bd {-preset_span}
vp15 bd15 bd {preset_lsb}
vp16 bd16 bd {-preset_lsb}
ebp0 bp0 bc bd0 0 0.5
ebn0 bn0 bc bd0 0 -0.5
ebp31 bp31 bc bd31 0 0.5
ebn31 bn31 bc bd31 0 -0.5
ebp15 bp15 bc bd15 0 0.5
ebn15 bn15 bc bd15 0 -0.5
ebp16 bp16 bc bd16 0 0.5
ebn16 bn16 bc bd16 0 -0.5

* one readout per code
x0 bp0 bn0 o0p o0n 0 0 0 0 0 vcm vdd 0 readout
x31 bp31 bn31 o31p o31n vdd vdd vdd vdd vdd vcm vdd 0 readout
x15 bp15 bn15 o15p o15n vdd vdd vdd vdd 0 vcm vdd 0 readout
x16 bp16 bn16 o16p o16n 0 0 0 0 vdd vcm vdd 0 readout

.control
set num_threads=1
save v(o0p) v(o0n) v(o31p) v(o31n) v(o15p) v(o15n) v(o16p) v(o16n) v(bd0) v(bd31) v(bd15) v(bd16)

* the amplifier is read only near its null, where it is linear
dc vbd -4m 4m 0.1m
let vod0 = v(o0p)-v(o0n)
let vod31 = v(o31p)-v(o31n)
let vod15 = v(o15p)-v(o15n)
let vod16 = v(o16p)-v(o16n)
meas dc n0 find v(bd0) when vod0=0
meas dc n31 find v(bd31) when vod31=0
meas dc n15 find v(bd15) when vod15=0
meas dc n16 find v(bd16) when vod16=0
let null0_mv = n0*1000
let null31_mv = n31*1000
let span_mv = (n0-n31)/2*1000
let offset_mv = -(n0+n31)/2*1000
let lsb_mv = (n15-n16)*1000
let lsb_ideal_mv = 2*span_mv/31
echo "null0_mv = $&null0_mv"
echo "null31_mv = $&null31_mv"
echo "span_mv = $&span_mv"
echo "offset_mv = $&offset_mv"
echo "lsb_mv = $&lsb_mv"
echo "lsb_ideal_mv = $&lsb_ideal_mv"
.endc
.end
