# OTA offset bench: too slow for twenty samples a corner

## What failed

The first ota_offset deck swept the whole readout from -40 to +40 mV in 0.5 mV steps for each code. One nominal run had not finished after 12 minutes, and the row takes 80 runs.

## Cause

The Sallen-Key op-amps need gmin stepping at every DC point, and most of the 322 points sat far from the null with the amplifier clipped.

## Fix

The deck holds only what sets the DC offset and span (bias, CH1 held, feedback, amp, dac, gm off and the Rint load), and each code is swept over the half of the range where its null lies, in 1 mV steps. A run takes about 28 s, and the null is still interpolated inside the amplifier's linear range.
