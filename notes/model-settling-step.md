# model: chopped settling loss read half its size

## What failed

The first linearity record on the model gave 0.65% of gain loss from chopped settling, where
4 tau / Tch with the measured tau of 100 ns gives 1.29%.

## Cause

The model steps at 122 ns, close to tau, and passed the amplifier's value at the end of each step
to the integrator and the filters. The sum over steps missed about half of the settling area after
each chopper edge. A stale model binary hid the first fix, because the records reused a model
compiled by an earlier run.

## Fix

The amplifier hands its exact mean over the step (the first-order response integrated over the
step) to CH3 and the filters, and ch2_v keeps the value at the step's end. Each command compiles
the model once before it simulates. The model's gain from bridge to filter output now reads
39.91 dB at tt, against 39.96 to 39.97 dB of step gain in the transistor start-up runs. The ripple
figures of the model bench did not move, since with the bridge balanced the amplifier output
inside the choppers is a DC level.
