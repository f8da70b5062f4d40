# dac: null-finding bench too slow

## What failed

The first dac_tb swept the bridge input from -25 mV to +25 mV in 0.05 mV steps across four readout copies. It was stopped after 11 minutes without a result.

## Cause

Over most of that sweep each copy sat far from its null, with its outputs clipped. Every point then needed many Newton iterations, and the copies multiplied the cost.

## Fix

Each copy now gets a fixed preset near its expected null (+/-18.5 mV for codes 0 and 31, +/-0.6 mV for codes 15 and 16), and the shared source sweeps only +/-4 mV in 0.1 mV steps. Every copy stays in its linear range, the null is interpolated from the swept node, and the bench runs in about 75 s. A preset more than 4 mV from the true null makes that meas fail, so the presets need checking when the span moves.
