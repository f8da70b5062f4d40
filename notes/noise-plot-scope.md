# Noise bench: density lost between the two noise analyses

## What failed

The noise bench stopped with 'vector density is not available'.

## Cause

The 32 kHz density was taken with `let` right after the first .noise. The second .noise made a new current plot, where that vector no longer existed.

## Fix

Both analyses run first, and the figures are then taken from the named plots (noise1 and noise4).
