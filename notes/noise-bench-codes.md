# Noise bench: only the middle code was measured

## What failed

The noise bench ran at code 16 with the bridge balanced, so it missed the dac noise that grows with the code's imbalance. A first version that swept the input from -35 mV to 35 mV in 0.5 mV steps for three codes took about 9 minutes, and the second and later codes were slow after `alterparam` and `reset`.

## Cause

Every point of a .dc sweep of the whole readout falls back to gmin stepping, so the cost grows with the number of points. After `reset` the sweep also restarted from a poor operating point.

## Fix

The codes are set with `alter` on the bit sources, without `reset`. Each code is swept in 2 mV steps from -36 mV to 36 mV, which keeps the output linear across the two points around the null, and the bench checks the output at the null before the .noise run. It measures codes 3, 16 and 28 and takes the worst. The run takes about 5 minutes at ss_hot.

Note that the readout's DC solution depends on where the solver starts. In a deck that did not run the filter noise first, code 3 nulled at 15.17 mV instead of 14.93 mV. We have not traced which node settles differently. Each null is self-consistent, and the residual check catches a sweep and an operating point that disagree.
