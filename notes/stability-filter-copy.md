# Stability bench: the filter loop and the sallen_key cell

## What failed

The filter loop was measured on a lumped copy of the Sallen-Key network (one resistor and one capacitor each, no wire loads). Replacing it with the sallen_key cell is not possible from the bench, because the cell ties the op-amp's in_n to its output inside (Xamp y out out), and no port reaches that node. Every way of reading the loop gain from outside (current injection at out, a second drive at in, Blackman's impedance formula) needs the op-amp's transconductance from in_n apart from its output admittance, and the two always appear as one sum while in_n equals out.

Adding the cell and a closed copy to the deck then made the operating point fail at tt: dynamic gmin stepping, true gmin stepping and source stepping all failed, and the KLU solver found a point with the filter outputs at 0.33 V.

## Cause

The first is the cell's structure. The second is the size of the deck, whose operating point already needed gmin stepping. Each of the two added filters alone converged; both together did not.

## Fix

The filter copy (filter_loop in the bench) repeats the cell exactly: R1 and R2 in ten segments of l=440, C1 and C2 as 28 and 14 units, the wire loads Cwx and Cwy, and opamp2 from its bias cell. The bench also closes a second copy beside the real cell, both driven from the same source and loaded with 10 pF, and measure.stability fails unless the two responses agree within 0.1% wherever they are above -60 dB. At tt they agree within 1e-11, so a change to sallen_key that the copy does not follow fails the filter row instead of passing on the old network.

A .nodeset of the three filter outputs at mid-supply brings the operating point back with dynamic gmin stepping alone, in about 20 s at tt.
