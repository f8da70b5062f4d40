# Latch testbench at the default tolerance

The latch testbench steps the differential input by 0.1 mV around vcm and reads the decision just before the next rising clock edge.

## What failed

At the default tolerances the inputs read back up to 0.1 mV away from the source values, the fine ramp was not monotonic, and decisions came out wrong near zero.

## Cause

With reltol = 1e-3, a node near 0.9 V is accepted with up to about 0.9 mV of error, far more than the 0.1 mV steps.

## Fix

The testbench sets reltol = 1e-6 and vntol = 1e-9. The inputs now read back exactly, every coarse decision is right, and the trip point of the fine ramp lies between -0.1 and 0 mV (offset estimate -0.05 mV at tt, no mismatch).
