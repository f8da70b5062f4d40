# dac: noise grew with the distance from the middle code

## What failed

At ss_hot, with the input at each code's null, the noise was 0.52 uVrms at code 16, 0.90 uVrms at code 3 and 1.06 uVrms at code 0, against 0.6 uVrms. Any OTA offset beyond about 6.6 mV would have failed the noise row, well inside the window that the ota_offset row allows.

## Cause

Every unit sink hung on one gate node (unit_bias) with only 20 fF of wire load on it. The noise of the diode, the current-difference mirror and the replica pair reached every unit alike, so it added up at the folding nodes in proportion to the code's imbalance, abs(2 code - 31) units. At code 16 the two sides cancel to one unit, which is why the middle code looked fine.

## Fix

The diode now sits on its own node (unit_ref), and the unit gates are fed through 2 Mohm of res_high_po with four nfet gate capacitors (w = 40, l = 20, about 26 pF) to vss. The corner is near 3 kHz, far below 32 kHz. The resistor carries no DC current, so the span and its temperature tracking are unchanged (dac_tb gives the same nulls as before to 1 uV). At code 3 the dac now gives 8 nV/rtHz instead of about 52 nV/rtHz, and the noise is 0.55 uVrms or less at codes 3, 16 and 28 (0.90 uVrms at code 3 before). The filter settles with a time constant near 60 us, about a sixth of the time from the supply ramp to the first trial of the trim. The start-up bench has not been run with the filter yet.
