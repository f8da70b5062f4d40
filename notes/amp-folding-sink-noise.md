# amp: degenerated folding sinks gave a second operating point

## What failed

At ss_hot the two folding sinks give 23 nV/rtHz of the 37.4 nV/rtHz at the worst trim code (code 3), about 40% of the noise power. We tried 8 kohm of res_high_po in the source of each sink, biased from a replica with the same degeneration (one eleventh of a sink over eleven of the same resistors). The sinks then gave 6.7 nV/rtHz and the noise at the worst code fell to 0.45 uVrms. But ota_offset at tt failed in sample 13, because the output crossed zero three times in the code 31 sweep.

## Cause

Not found yet. With ngspice in its hsa mode, as signoff runs it, the sweep left the saturated branch near -4 mV and settled on a second solution in which the amplifier regulates linearly, with its null about 10 mV from the true one, about half the DAC span. A fresh operating point at 0 V lands on the same solution. The same sample without degeneration sweeps cleanly.

## Fix

The degeneration is withdrawn and the sinks are as before. Before it comes back, the second solution must be explained and removed, and ota_offset must pass every sample at every corner.
