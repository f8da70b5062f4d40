# Planted amplifier fault: crossed Miller capacitors were not counted as caught

## What failed

The first circuit fault for the loop model returned each Miller capacitor of the amplifier to the
opposite output. In the CI run the stability bench stopped on it ("ota_cmfb: the loop gain is back
to 1.87 at 1e+09 Hz"), so ota_stability had no value, and signoff's faults check failed: a fault
counts as caught only when an item goes from pass to fail, not when the bench errors.

## Cause

With the capacitors crossed the amplifier's loops have no margin to read at all, so the measurement
rightly refuses the run instead of printing a number.

## Fix

The fault is now a sizing slip: both Miller capacitors drawn 7 um square instead of 17 um (about
0.1 pF instead of 0.6 pF). The stability bench then reads the OTA margin as 2.7 deg at tt (limit
45), and the amplifier's settling, which the loop model reads, moves with it.
