# RRL core layout: DRC of the mirrored wiring

The first build of the mirrored core passed LVS and failed DRC in two places.

## What failed

KLayout's deck found 16 m3.1 errors (width under 0.3 um) at every crossover, and 16 capm.2b_a, 16 capm.11 and 8 m3.3cd errors at the vss ties of the dummy ring beside the Cint array. Magic's rules found the same places (met3.1, met3.2, met3.3d, capm.11).

## Cause

At a crossover, the m3 hop ended its horizontal piece at the centre of its vertical piece, which left a notch 0.15 um wide. The vss ties put their via3 pad 0.25 um outside the array, within 1.2 um of a dummy unit's bottom plate and 1.34 um of its top plate.

## Fix

The horizontal piece of the hop now runs to the far edge of the vertical piece, and the vertical piece starts at the bottom of the horizontal one. The ring ties sit 2 um outside the array and the Cint buses leave it at 3 um. DRC is clean.
