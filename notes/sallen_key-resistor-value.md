# sallen_key: resistor value against capacitor area

## What failed

With R of 100 to 300 kohm, a unity-gain Butterworth section at 1 kHz needs C2 = 1 / (2 pi f0 R sqrt(2)) of 375 to 1100 pF and C1 twice that. For the pair of filters that is 2 to 7 nF of MIM, 1 to 3.5 mm2, far over the 0.15 mm2 planned for all MIM.

## Cause

The section's capacitance scales as 1/R at fixed f0, and at 2 fF/um2 a 1 kHz pole is cheap only in resistance.

## Fix

R1 = R2 = 4.39 Mohm, each as ten res_high_po segments of w = 0.35, l = 440 (4.4 mm of poly, about 1500 um2 a resistor). C2 is 14 MIM units of 30 x 30 um (25.5 pF) and C1 is 28 units (50.9 pF), so C1 = 2 C2 sets Q = 0.707 by unit count. A filter uses 42 units, about 0.04 mm2. The resistors add sqrt(4kT 2R), about 0.38 uV/rtHz, at each output, which is 5.4 nV/rtHz referred to the input for the differential pair of filters.
