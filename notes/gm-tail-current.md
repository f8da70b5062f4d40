# gm: tail current double the plan

## What failed

The first gm netlist drew 12.3 uA from its supply and sank 2 uA from each folding node, against a plan of about 2 uA of tail in total.

## Cause

The tail reference was a full-width copy of the ib diode, and each tail was as wide as the reference. Each tail therefore carried 2 uA instead of 1 uA, and the pfet and nfet output mirrors doubled with them.

## Fix

The reference branch is now a half-width copy (1 uA), and each tail matches it. The degeneration was cut from 680 to 600 kohm to keep the range. The gm now draws 8.3 uA, of which 2 uA is the ib reference, and it sinks 1.26 uA from each folding node. The range is 3.3 mV at tt and 3.1 to 3.5 mV at the other corners.
