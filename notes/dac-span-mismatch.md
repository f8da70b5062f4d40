# dac: half-span short of 16 mV in the worst samples

## What failed

Over the twenty mismatch samples of ota_offset, the DAC half-span fell to 15.7 mV in one sample at ss_hot and one at ss_cold, against the 16 mV that the DAC must span. The nominal span was 17.7 mV or more at every corner.

## Cause

The unit sinks and the replica pair that sets Iu are small enough that mismatch moves the span by about 5% (one sigma). A nominal margin of 10% at the slow corners left the worst of twenty samples short.

## Fix

The reference step across Xrs was raised from 23 to 25 mV, which scales Iu and the span by 8.7%. The span is now 20.4 mV at tt, and the worst of twenty samples is 17.0 mV at ss_hot and ss_cold.
