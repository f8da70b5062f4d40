# amp: CMFB phase margin and common-mode error

## What failed

Three CMFB versions failed in turn.

1. Sense pairs into a pfet diode, mirrored 4.5 times into the top loads: 35 degrees of CMFB phase margin and 0.11 V to 0.31 V of output common-mode error.
2. The same pairs with a diode-loaded nfet mirror into the folding nodes: the phase margin was fine (67 degrees), but the error was still 0.08 V at ss_cold.
3. An integrating CMFB node driving pfets beside the top loads: the phase margin fell to about 0 degrees.

## Cause

The common mode only settles when the currents at the first-stage outputs balance, so a diode-loaded CMFB leaves an error equal to the imbalance divided by its gm, about 30 mV per uA. The imbalance comes from mirror ratios that move with the corner and from the dac and gm currents. The CMFB loop runs at beta = 1 through the Miller stage, whereas the differential loop runs at beta = 1/100, so its gm must stay near 25 uS or less and cannot simply be raised. In version 1 the large top-load gates also put a mirror pole near 2 MHz. In version 3 the pfets had to be large (about 80 um2) to keep their offset small, and their gate capacitance shorted the series RC that was meant to set the zero.

## Fix

The CMFB output is now a high-impedance node (cm_ctl). Its DC gain is about 87 dB, and a 50 kohm and 5.4 pF series RC to vss caps the gain above 0.6 MHz. It drives two small nfet sinks at the folding nodes (w = 1, l = 6), whose capacitance is negligible. The common-mode error is now 15 mV or less at every corner, and the CMFB phase margin is 51 to 58 degrees. Because the node integrates, the sinks must be able to carry the current asked of them. With w = 0.42 and l = 8 they could not, and the tt operating point latched with both outputs at 0 V.
