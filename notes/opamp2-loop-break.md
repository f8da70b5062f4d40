# opamp2: loop gain read wrongly with the Sallen-Key network

## What failed

With the follower loop broken at in_n, -v(out)/v(in_n) read 77 dB at 0.1 Hz, fell at 20 dB per decade from there, and showed +90 degrees of phase at low frequency. The phase margin read as 451 degrees before unwrapping.

## Cause

Breaking in_n does not open the whole loop. C1 still returns the output to in_p through R2, and with in_n held, that path is positive feedback with a gain far above one below a few kHz. The ratio measured was A / (1 - A H), where H is the path from out to in_p, not the loop gain.

## Fix

The bench reads both op-amp inputs. The open-loop gain is v(out) / (v(in_p) - v(in_n)), and the loop gain is the differential input that would return, (v(out) - v(in_p)) / (v(in_p) - v(in_n)). This is exact for a differential amplifier and matches the old reading near the crossover, where H is about 1e-3. The unwrapped phase is referred to its low-frequency value before the margin is taken.
