# ota_offset: 70 s a sample under the sign-off tool

## What failed

One ota_offset sample took about 70 CPU-seconds when run by `signoff sim`, against 14 s for the same
deck in plain ngspice. With twenty samples at four corners that is about 90 CPU-minutes, more than
half of what one whole CI run may take.

## Cause

The sign-off tool runs ngspice in the kit's HSPICE compatibility mode (`ngbehavior=hsa`), and in that
mode most points of the two 41-point `.dc` sweeps fall back to gmin stepping. The time goes into the
sweep points, not into loading the models.

## Fix

The sweeps take 2 mV steps instead of 1 mV. The points either side of each null stay within about
0.2 V of output, where the amplifier is linear, and the ff_cold seed 1 sample gave the same offset
and half-span to four digits (-0.2445 mV, 22.695 mV) at 25 s instead of 64 s in the same mode.

The sweeps later gave way to transient ramps, after a .dc point landed on an unstable operating
point (the note "ota_offset: .dc sweep read a null across a jump").
