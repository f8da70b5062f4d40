# RRL core layout: interleaving mirror devices

The plan was to interleave the integrator's folding sources (xm3, xm4, 48/10) and CMFB sinks (xm9, xm10, 4/12), each split into two fingers of half the width, in the pattern ABBA.

## What failed

The split layout passed LVS, because parallel devices are merged. At tt, though, the operating point of the schematic moved with the split. The output common mode rose by 57 mV with the sinks split (4 um into two 2 um fingers) and by 23 mV with the folding sources split (48 um into two 24 um fingers). Splitting the input pair into four 15 um units a side moved it by less than 1 mV.

## Cause

The kit's models do not scale linearly with the width of a finger. The sinks are mirrored from xnc (4.75/12), and the CMFB sets the common mode from that ratio at about 6 mV per percent (see Integrator CMFB at full output swing). A narrower finger therefore changes the common mode.

## Fix

xm3 and xm4, and xm9 and xm10, are drawn as single fingers, side by side and mirrored, with a shorted dummy of the same size at each end. The input pair keeps its four-unit common-centroid arrangement. The extracted core now has the schematic's operating point.
