# amp: degenerated folding sinks and the unstable operating point

## What failed

At ss_hot the two folding sinks gave 22 nV/rtHz of the 36.9 nV/rtHz at the worst trim code (code 3), about 37% of the noise power. A first try with 8 kohm of res_high_po in the source of each sink brought the noise to 0.45 uVrms, but ota_offset at tt failed in sample 13, because the output crossed zero three times in the code 31 sweep. The degeneration was withdrawn then.

With 10 kohm under each sink, ota_offset at tt failed again in sample 15 of twenty, now on the ramped bench: the code 31 record crossed zero 1.3 us after t = 0, long before its input began to move.

## Cause

The operating point that starts the transient is an unstable equilibrium. At code 31 and zero input the solver lands on a state with the outputs 0.21 V apart and the amplifier apparently linear. A plain .tran from it leaves within a few microseconds and settles on the railed output that the input calls for, so the circuit itself has one stable state there. The old .dc sweep restarted every point from such a solution, which is why the first try read a second null.

## Fix

measure.null reads only the ramp, from 50 us on, and the bench holds its input for those 50 us. A test keeps a zero crossing in the hold out of the null. The degeneration is back (10 kohm under each sink, the reference degenerated 7.75 times as much, the folding nodes lifted by 0.16 V so the sinks keep their headroom), and ota_offset passes every one of twenty samples at every corner and at the five crossings.
