# Stability bench: round-off from the injection capacitors

## What failed

Once the bench wrote out the whole return ratio of each loop, the integrator's common-mode loop turned out to be noise above about 20 kHz. The sense-branch copy read between -2 and +70 dB with random phase from one frequency to the next, and its differential output, which should be zero, read up to +70 dB. The margin that the bench printed came from the first falling 0 dB crossing of that noise, so it was close to the real one only by chance. The other loops were clean.

## Cause

The test signal entered through 1 F capacitors. Their admittance at 1 MHz is about 6e6 S against device conductances down to 1e-12 S, so the round-off of those matrix rows is a current of the order of 1e-10 A. In the sense-branch copy the integrator's inputs are held, so its differential loop is open, and its outputs are high-impedance nodes that turn such a current into volts. The sum of the two outputs, which the common-mode return needs, was lost in it.

A first try with 1 uF cleaned up the integrator, but the OTA's common-mode return still jumped from -74 dB to -0.4 dB between 500 MHz and 1 GHz, and that jump went away with a smaller capacitor.

## Fix

The capacitors are now 1 nF, still about a thousand times the gate capacitance they drive, and the inductors are 1 PH. With that product the held nodes stay held down to 1 mHz, where the sweep now starts so that the RRL's return ratio is real at its first point. The differential output of the sense-branch copy now stays below -200 dB, every loop has exactly one 0 dB crossing at tt, and every margin agrees with the 1 uF run within 0.01 deg.

| loop | crossover at tt | margin at tt |
|---|---|---|
| integrator_cmfb, 1 F | first falling crossing of the noise | 95.0 deg |
| integrator_cmfb, 1 nF | 0.63 MHz | 95.4 deg |
