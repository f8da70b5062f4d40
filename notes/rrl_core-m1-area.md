# RRL core layout: small gate contacts

Every MOS in the RRL core is drawn by the kit's generator with a gate contact at the top and one at the bottom. We wire only the top one.

## What failed

The first DRC run found 40 m1.6 errors in KLayout's deck and 120 met1.6 errors in Magic's rules (m1 area under 0.083 um2).

## Cause

For the 0.15 and 0.35 um gates, the generator's m1 pad on a gate contact is 0.29 to 0.31 um wide and 0.23 um high, at most 0.072 um2. The bottom contact has no wire on it, so it stays below the minimum area.

## Fix

The layout script widens the unused bottom pad to 0.45 um where l is under 0.5 um. It keeps at least 0.16 um from the source and drain strips and 0.28 um from the guard ring's m1. DRC is clean.
