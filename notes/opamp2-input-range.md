# opamp2: input pair out of headroom at ss_cold

The Sallen-Key follower must pass 0.555 to 1.155 V at ss_cold (1.71 V, -40 C). With the tail needing about 0.1 V, the input pair may use at most 0.455 V of source-gate voltage at the top of that range.

## What failed

A pfet_01v8_lvt diode at 2 uA and ss_cold needs 0.64 V at W/L = 40/1 and still 0.56 V at 100/1 and 1 uA. Weak inversion alone does not get there, so a pair at L = 1 stops following near 0.97 V, the same place as the regular pfet_01v8 pair of finding R4 in the design review.

## Cause

The lvt pfet threshold falls steeply with channel length in this kit. At ss_cold and 2 uA, a W = 60 device needs 0.44 V at L = 0.35 against 0.53 V at L = 0.5 (W = 80).

## Fix

The pair runs at the minimum length, L = 0.35, four W = 60 instances a side, with its well tied to the tail. At ss_cold the follower now tracks from 0.3 to 1.4 V with an error under 0.2 mV, and under 0.05 mV over the required range. The short length costs intrinsic gain and matching, which the notes on the op-amp's gain and offset take up.
