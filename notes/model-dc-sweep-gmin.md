# model: block decks slow under the sign-off's simulator mode

## What failed

The first model bench took 21 CPU-minutes at tt, of which the two parameter decks with .dc sweeps
took about 15. The same decks ran in under a minute from the command line.

## Cause

Under `signoff sim`, ngspice starts with `ngbehavior=hsa` from the sign-off's own init file. In that
mode every point of a .dc sweep of the readout (bridge swept with the clock held) and of the forced
gm outputs failed its first Newton run and fell back to gmin stepping: 970 notes in one log against
22 outside.

## Fix

The bridge sweep is now nine operating points per code, which converge at once from the previous
point, and the gm transfer is a 1.8 ms transient ramp across the integrator swing. The whole bench
takes about 5 CPU-minutes at tt, with the same figures (suppression error -0.24 dB both ways).
