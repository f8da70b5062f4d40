# Gain bench: the gain was read before the filters had settled

## What failed

The gain bench stepped the bridge from -4 to +4 mV and read the filter outputs 1.5 ms after the step. At ss_hot and ss_cold the Sallen-Key corners fall to about 780 Hz, and the outputs were still moving by about 0.5% there, so the bench read up to 0.17 dB above the CH2 gain. Full scale (+/-5 mV) was covered by no row.

## Cause

The 1.5 ms tail is about two periods of the filters' corner at the slow corners, and a second-order Butterworth needs more than that to come within 0.1%. The bench also spent 1.5 ms before the step letting the filters come down from the operating point, where the amplifier's DC offset (about 60 mV at the output, which chopping removes) sat unchopped.

## Fix

The operating point is taken twice: once to read the amplifier's DC output with the bridge balanced, and again with the bridge moved by that output over the gain of 100, so the filters start near their chopped level. The step then comes after 30 chopping periods and the bench reads 2.5 ms later, from -5 to +5 mV. measure/gain.py fails unless the output can still move less than 0.05% of the step from either reading, judged from the spread of the last eight period means and from the slope and curvature that a Butterworth low-pass at 600 to 1600 Hz would need there. The readings 1.5 ms and 2.5 ms after the step differ by -0.02 to +0.04 dB on the new amplifier (runs/review/gain_settling.txt). Each corner takes about 4 minutes, as before.
