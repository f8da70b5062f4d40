# amp: cascodes out of saturation with fast nfets at 85 C

## What failed

At the fs and ff crossings (85 C, 1.71 V, passives low) the open-loop gain fell from 101 dB at tt to 79 dB, and the loop gain to 39.3 dB at fs_hot against 40 dB. The pfet cascodes had 0.14 V across them against 0.37 V of Vdsat, and the CMFB sinks sat at 0.52 V against 0.53 V of Vdsat.

## Cause

The cascode headroom is Vsg of the output device plus Vsg of the cascode minus Vsg of the regular-Vt diode that set bias_cp. The lvt pfet threshold falls to 0.20 V at fs 85 C while the regular pfet stays near 0.9 V, so the two lvt terms shrank and the diode term did not. The cascodes were also narrow (w = 10, l = 2), with a large overdrive at 9 uA. The CMFB sinks (w = 1, l = 6) needed 0.64 V of overdrive for their 5 uA, more than the 0.52 V at the folding nodes.

## Fix

| Device | Before | After | Reason |
|---|---|---|---|
| Xpp, bias_cp diode | regular pfet, w = 10, l = 1 | lvt pfet, w = 1, l = 2 | same Vt as the cascode, so the top loads get about one overdrive difference (0.18 to 0.26 V) at every corner |
| Xpcp, Xpcn, cascodes | w = 10 | w = 40 | Vdsat 0.17 V at fs 85 C |
| Xpop, Xpon, output devices | w = 30 | w = 12 | 0.5 V of Vsg at fs 85 C and no more than 0.88 V at ss_cold, which keeps the nfet cascodes at 0.24 V |
| Xnkp, Xnkn, CMFB sinks | w = 1 | w = 2 | Vdsat 0.38 V against 0.46 V at ff 85 C, and cm_ctl still at 0.70 V at ss_cold for the sense drains |

The loop gain is now 55.7 dB or more at every corner and crossing. The tightest device is a top load at ss_cold, with 0.18 V across it against 0.13 V of Vdsat.

## Withdrawn

The whole sign-off run with this fix failed two rows that the amp_tb runs had not covered. At
ss_cold, mismatch seed 2, the start-up run settled with a gain of 35.7 dB at the CH2 output and
39.1 dB at the filter output (readout row 39.5 dB at least), 20 uA less supply current and 3 mV
of filter offset. At ff_cold the ota_offset run of seed 16 found the output crossing zero more than
once. The narrower output devices and the lvt bias diode leave the top loads with 0.18 V against
0.13 V of Vdsat at ss_cold, so a mismatch draw tips one side out of saturation. The amplifier is
back to its first sizes, and the crossing case stays open with its figure (loop gain 39.3 dB at
fs_hot) until a sizing passes every corner, seed and crossing together.

## Second attempt, withdrawn

The bias_cp diode became an lvt pfet with a larger overdrive (w = 1, l = 4), so the top loads keep
more headroom at ss_cold, with the cascodes at w = 40 and the CMFB sinks at w = 2, and the output
devices kept at w = 30. amp_tb then met every corner and crossing (loop gain 47.5 dB at fs_hot,
61.8 dB or more at the locked corners). The ota_offset run at ff_cold failed in 2 of 20 seeds: the
swept output crossed zero more than once. We took this for a fold-back of the railed amplifier at
the time and kept the first sizes. The third attempt found that the crossings came from the .dc
sweep instead.

## Third attempt

The pfet cascode and the top load share the Vsg of the output device, because mid sits at
vdd - Vsg(Xpop) and the top of the stack is vdd. At fs 85 C that Vsg is only 0.38 V. The lvt
cascode needed 0.37 V of Vdsat there, so no bias could have saturated it. A regular-Vt pfet of
w = 40 needs 0.11 V, and the top load needs 0.13 V once it is twice as wide. We therefore
made the cascodes regular pfets and set bias_cp with a regular diode at a large overdrive. The top
loads then get the overdrive difference between the diode and the cascode, which tracks because
the two are the same device type, and the cascode gets what the output Vsg leaves.

| Device | Before | After | Reason |
|---|---|---|---|
| Xpcp, Xpcn, cascodes | lvt pfet, w = 10, l = 2 | regular pfet, w = 40, l = 1 | Vdsat 0.11 V at fs 85 C |
| Xpp, bias_cp diode | regular pfet, w = 10, l = 1 | regular pfet, w = 1, l = 2.5 | top loads 0.09 V or more above Vdsat at every corner |
| Xplp, Xpln, top loads | w = 36 | w = 72 | Vdsat 0.13 V or less, same 9 uA |
| Xptd, top load reference | w = 8 | w = 16 | keeps the mirror ratio |
| Xnsp, Xnsn, folding sinks | w = 42 | w = 38 | 2 uA more for the CMFB sinks |

The folding sinks were cut because of what we found under the fold-back. At ss_cold the tail
falls to 45 uA (41 uA in some mismatch samples of the readout bias), and the CMFB sinks were left
with 0.5 uA to 0.7 uA. In 4 of 20 ss_cold samples the fixed sinks, the dac and the gm took more
than the input pair and the top loads deliver, so cm_ctl fell to 0.1 V and both outputs went to
the supply. The ota_offset ramps of samples 5, 11 and 16 span 0.14 V to 1.2 V of output instead
of 3 V, and the row still passed because the measure found one crossing in each. With the sinks
at 22 uA the CMFB sinks carry 3.3 uA at ss_cold and 6 uA to 8 uA at the hot corners, where they
run in triode with cm_ctl up to 1.38 V. In 20 ss_cold samples the smallest was 1.2 uA and no
sample latched.

The crossings of the second attempt at ff_cold were not this. Every point of the old .dc sweep
restarted with gmin stepping, and where gmin and source stepping both failed, ngspice fell back to
a 10 us transient for its operating point. That left the dac's unit bias filter (2 Mohm into
22 pF) still charging at 23 nA, with unit_bias 41 mV low, so the dac current was short and the
null moved by 12 mV between neighbouring points. In 20 ff_cold samples at 1 mV steps the first
sizes needed 43 such fallbacks and the second attempt 352, most of them (235) from its wider CMFB
sinks alone. The ramped bench no longer uses a .dc operating point at every input, and its
measure now also fails when a ramp moves the output by less than 2 V, which is how the latched
samples of the first sizes show.

Every row below passed on the schematic, with the ramped ota_offset bench and trtol 7 in the
start-up deck.

| Bench | Result |
|---|---|
| amp_tb, 9 corners | loop gain 56.3 dB or more (fs_hot, was 39.3 dB), loop margin 62.9 deg or more, CMFB margin 54.1 deg or more, gain 39.86 dB to 40.10 dB |
| ota_offset, 20 samples | worst 10.9% (ff_cold), 13.5% (ss_cold), 12.2% (tt), 13.4% (ss_hot) |
| stability, 4 corners | OTA 66.5 deg, OTA CMFB 74.0 deg, integrator 65.9 deg, filter 58.3 deg at worst |
| noise, ss_hot | 0.537 uVrms (was 0.544 uVrms) |
| startup, 2 samples at 4 corners | step gain 39.91 dB to 40.08 dB, offset 0.26 uV, ripple 0.56 mV at worst |

The amplifier draws the same current (130.6 uA at tt), and its Miller network is unchanged.
