# Clockgen testbench time step

## What failed

The first clockgen testbench run, `tran 0.05n 96u 30u`, did not finish within 10 minutes.

## Cause

ngspice limits the maximum internal step to the print step when no maximum step is given. A 0.05 ns step over 96 us forced about two million time points.

## Fix

The print step is now 5 ns. The adaptive step still resolves the 10 ns clock edges and the gap to 0.01 ns, and the run takes 15 s.
