# Stability bench: loop gains lost at the fast and slow corners

## What failed

At ff_cold the RRL and filter loop gains jumped between 0 dB and 300 dB from one frequency to the next, and their margins read -5371 and 0 degrees.

## Cause

The loops were broken with 1 GH inductors and 1 kF injection capacitors. At the top of the sweep the admittances of those parts span more than thirty decades, and the AC solution lost its precision.

## Fix

The breaks now use 1 TH and 1 F, as the block benches do. The RRL and filter loops give 89 and 58 to 73 degrees at every corner.
