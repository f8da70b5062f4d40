# Ripple at 40 dB rose in one seed after rrl_atten went in

## What failed

In the first CI run with the gain steps the 32 kHz ripple at CH2 at 40 dB read 0.22 to 1.28 mV over the corners, against 0.21 to 0.65 mV before. Seed 1 reads 1.21 to 1.28 mV at every corner, seed 2 0.22 to 0.25 mV. The row (5 mV) is met, and at 60 dB the same seed reads 3.31 mV, which is the 40 dB ripple times the divider of rrl_atten.

## Cause

Not established yet. The ripple floor is the integrator's input offset with CH3's charge injection, and what changed at 40 dB is only the source that CH3 sees at the core's input: the bypass transmission gate of rrl_atten (a few kohm) in place of a plain wire from CH2, with the 54 and 60 dB shunt strings (their switches open) hanging on that node. CH3's injected charge now meets a higher impedance, and its two sides do not see the same one once the gates and strings mismatch.

## Fix

Not made in this run. To try: a wider bypass gate or none, with the divider switched in at the far end of the shunts instead, so that at 40 and 46 dB the core's input is driven as before; then the start-up ripple of seed 1 at tt against its old value.
