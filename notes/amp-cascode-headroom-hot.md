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
swept output crossed zero more than once. With the lvt diode the top loads and cascodes share the
headroom left at the railed ends of the sweep, and a mismatch draw folds the output back there. The
readout rails the same way during the trim's first decisions, so this is a real fault, not a bench
artefact. The amplifier keeps its first sizes, and the loop gain at fs_hot stays 39.3 dB (0.7 dB
short, a gain loss of 0.094 dB against 0.086 dB at 40 dB of loop gain).
