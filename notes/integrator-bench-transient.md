# Integrator testbench: transient held back by the loop-break elements

The integrator testbench holds the AC copies (open-loop gain, differential and CMFB loop breaks) and the ramp copy in one deck.

## What failed

The ramp transient (1.8 ms) had not finished after more than 12 minutes.

## Cause

The 1e12 H inductors and 1 F capacitors of the loop breaks stay in the circuit during the transient. The truncation error of such an inductor is large for the smallest change in its current, so the time step collapses.

## Fix

Before the transient, the control block sets every loop-break inductor to 1 nH and every injection capacitor to 1e-18 F with `alter`. This closes those loops, and the whole deck now runs in about 20 s.
