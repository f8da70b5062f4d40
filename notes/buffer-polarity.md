# Interface buffer: true and complement outputs swapped

## What failed

The first start-up run came up with code 15 instead of 16, CH1 connected during the trim and shorted afterwards, and the search walking down to code 0.

## Cause

The buffer's output stage names were swapped, so `out` carried the complement of the logic signal and `out_b` the true value. Every control from the trim logic reached the readout inverted.

## Fix

The second inverter of the buffer now drives `out` and the third drives `out_b`. The start-up run then held code 16 through the settle, shorted CH1 for the whole search and released it with gm on one CLK edge.
