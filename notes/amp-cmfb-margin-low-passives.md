# amp: CMFB phase margin below 45 degrees with low passives

## What failed

The CMFB phase margin was 38.8 to 41.5 degrees at the crossings with low passives (ss_cold_low, ss_hot_low, fs_hot, ff_hot), against 54 to 65 degrees at the locked corners, whose passives are high except at tt. The wider CMFB sinks of the headroom fix took it down by about 2 degrees more.

## Cause

The CMFB loop is two integrators (cm_ctl and the Miller capacitors) with one zero from the 50 kohm and 5.4 pF series RC. Near the 2 MHz crossover the mirror and output poles take about 30 degrees, and with low passives the zero sits higher, so the phase never rose above -142 degrees at fs_hot.

## Fix

The RC capacitor is 10.8 pF in eight plates, which halves the zero frequency without changing the gain above it. The CMFB margin is now 47.6 degrees or more at every corner and crossing, lowest at fs_hot and ff_hot.

## Withdrawn

This capacitor first came with the headroom fix of the cascodes (notes/amp-cascode-headroom-hot.md)
and was taken out with it.

## Fix, again

The 10.8 pF capacitor alone does not touch the DC operating point, so it went back in without the
cascode changes. With the first amplifier sizes the CMFB margin is 52.3 degrees or more at every
corner and crossing (runs/review/amp.txt), lowest at fs_hot.
