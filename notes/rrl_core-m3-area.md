# RRL core layout: via stacks on m3

In the RRL core, every net that leaves its routing channel reaches an m4 spine through a via2 and via3 stack. The MIM capacitor's m4 drops in the rows use the same stack.

## What failed

The first DRC run found 103 m3.6 errors in KLayout's deck and 309 met3.6 errors in Magic's rules (m3 area under 0.24 um2).

## Cause

The m3 pad of a stack was 0.4 um square (0.16 um2). Nothing else on m3 touches it at a spine or at the foot of an m4 drop.

## Fix

The via3 pads are now 0.5 um square (0.25 um2). The spines are 0.9 um apart, so 0.4 um of spacing is left between pads. DRC is clean.
