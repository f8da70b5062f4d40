# RRL core layout: shorting the dummy MIM plates

Each dummy unit in the ring around the Cint array has its top plate tied to its own bottom-plate strip by an m4 bridge outside the plate.

## What failed

DRC found 12 m4.5ab errors in KLayout's deck and 26 met4.5b errors in Magic's rules (0.4 um spacing to m4 wider than 3 um).

## Cause

The bridge ran 0.395 um above the top plate. The top plate is m4 and 29.6 um wide, so the wide-metal spacing of 0.4 um applies, not the 0.3 um of narrow m4.

## Fix

The bridge was moved out by 0.1 um, so it now runs 0.495 um from the top plate. DRC is clean.
