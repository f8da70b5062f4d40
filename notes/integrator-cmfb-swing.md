# Integrator CMFB at full output swing

The CMFB compares each output with vcm in its own lvt pair. Each pair has split tails with a res_high_po resistor between the sources, so the summed sense current stays linear in the common mode while the outputs swing differentially.

## What failed

At 1.71 V the output common mode rose by 75 mV during a ramp to vcm +/- 0.53 V per side. After the sense devices and tails were widened, the common mode sat 182 mV high before any swing.

## Cause

The first rise came from the pair under the low output. Its source follows the output down, and near vcm - 0.5 V at 1.71 V the tail under it left saturation, so the sense current stopped tracking the common mode. The widened version changed the current in the CMFB tails and in the input-pair tail. The CMFB has little DC gain because it is degenerated, so a mismatch between the sink current the folding branches need (folding current less half the tail) and the current the sinks get when cmx carries its nominal current moves the common mode a lot (about 6 mV per percent).

## Fix

The sense devices are 16/1 lvt and the nfet reference and its tails were widened four times, so those tails saturate near 0.1 V. The width of xnc was then set so that the sinks carry the required 1.2 uA at the nominal cmx current. At tt the common mode is now within 7 mV of vcm, and the drift during the ramp is 9 mV at 1.8 V and 37 mV at 1.71 V (at +/-0.53 V per side). The ratio still depends on the corners, and that has not been checked yet.
