# dac bench: no null for codes 0 and 31 at ff_cold

## What failed

dac_tb at ff_cold ended with the meas of n0 and n31 finding nothing.

## Cause

The span at ff_cold is 23.2 mV, and the bench's preset of 18.5 mV with a sweep of +/-4 mV reaches only 22.5 mV.

## Fix

The preset is 20.5 mV, in the middle of the spans from 18.5 mV (ss_hot) to 23.2 mV (ff_cold), so every corner nulls inside the sweep.
