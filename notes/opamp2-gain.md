# opamp2: low open-loop gain with a minimum-length pair

## What failed

The first version used a five-transistor first stage (pair into an NMOS mirror) and an NMOS common-source second stage. Open-loop gain was 53 dB, and the follower error reached 2.9 mV at vcm - 0.3 V at tt.

## Cause

At L = 0.35 the pair's output resistance is only about 0.26 Mohm at 2 uA, so the first stage gave about 11 (21 dB) whatever the mirror did.

## Fix

The first stage is now a folded cascode. The pair drains into NMOS sinks at low-impedance folding nodes, NMOS cascodes carry the difference up to a wide-swing cascoded PMOS mirror, and the second stage is unchanged. Open-loop gain is 100 dB at tt and 103 dB at ss_cold, and the follower error over vcm +/- 0.3 V is 0.23 mV at tt (including 0.18 mV of systematic offset). The cascode and sink bias come from three 1 uA legs off ib, so the op-amp draws 24.6 uA at tt.
