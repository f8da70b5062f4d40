# RRL core layout: floating dummy plates

The ring of dummy MIM units around the Cint array was first drawn with each unit's plates shorted together and left floating. LVS passed, because it drops shorted dummies.

## What failed

An operating point of the extracted core (bias block, reset, gm on, tt) did not converge in ngspice. ngspice reported a singular matrix at the dummy nets and fell back to a transient operating point. That run gave the core 9.3 uA of supply current against 23.3 uA for the schematic, and 14 uA flowing in through CH3.

## Cause

The extracted netlist keeps the shorted dummy capacitors. Their nets have no DC path, so the matrix is singular, and the operating point that ngspice falls back on is not a DC solution.

## Fix

The top row, the left column and the bottom row of dummies share one m4 ring. That ring and the right column each have an m3 tie to the vss spine. The extracted core now converges directly. Its output common mode (0.8921 V) and supply current (23.29 uA) agree with the schematic to 1 uV and 0.1 nA.
