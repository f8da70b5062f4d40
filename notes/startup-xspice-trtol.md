# startup: time step halved by the co-simulated trim logic

## What failed

One start-up run took about 12.7 CPU-minutes for 4.55 ms of simulated time, and the eight runs were
101.9 of the 182.1 run-minutes of a whole CI run (150 allowed). Doubling the step limit to 400 ns
saved only 9% of the time points, so the limit was not what set the step.

## Cause

The log of every start-up run holds "Reducing trtol to 1 for xspice 'A' devices". The trim logic
runs in Icarus through a d_cosim instance, and any XSPICE device makes ngspice lower trtol from 7
to 1 for the whole circuit. The truncation-error limit on the step is then seven times tighter at
every clock edge, where the clock generator's gates switch in well under a nanosecond. In the first
1.2 ms of a tt run, 80% of the 30685 accepted steps sat in the first 0.5 us after a clock edge, with
a median step of 50 ps, and one step in four was rejected. The gain bench and the null run have no
XSPICE device and always ran at trtol 7.

## Fix

The start-up deck and the trim deck of dac_temperature set `xtrtol=7` before the run, the default
that the gain bench and the null run use. The first 1.2 ms of the tt run took 18633 accepted steps
instead of 30685 and 91 s instead of 170 s. A whole start-up run takes about 6.2 CPU-minutes.

## Check

The tt runs of both mismatch seeds against the same runs at trtol 1 (last CI run):

| Figure | Seed 1, trtol 1 | Seed 1, trtol 7 | Seed 2, trtol 1 | Seed 2, trtol 7 |
|---|---|---|---|---|
| offset (uV) | 0.1979 | 0.1988 | 0.1827 | 0.1856 |
| ripple (mV) | 0.58904 | 0.58901 | 0.05364 | 0.05370 |
| supply current (uA) | 215.68 | 215.66 | 209.54 | 209.53 |
| step gain (dB) | 39.966 | 39.966 | 39.966 | 39.966 |
| trim code | 14 | 14 | 14 | 14 |

The offsets moved by at most 0.003 uV, well inside the 0.2 uV by which the null run at reltol 1e-4
and 1e-5 may differ, and dac_temperature gave the same codes and ripple to five digits.
