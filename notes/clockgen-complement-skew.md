# Clockgen complement skew

Each phase leaves the NOR pair through a delay line of inverters and a phase splitter. The true output goes through two inverters, and the complement goes through an always-on transmission gate and one inverter.

## What failed

With four long-channel inverters in each delay line, ph2_b rose about 1 ns after ph2 fell.

## Cause

The splitter was driven straight from the slow edge of the last long-channel inverter. The inverter path and the transmission-gate path cross their switching thresholds at different points of a slow edge, so the two outputs moved apart.

## Fix

The last inverter of each delay line is a fast one, so the splitter sees a sharp edge. The three long-channel inverters (L = 2.2 um) still set the gap, which is 5.2 ns at tt. The complement skew is now below 0.1 ns. At the switch gates inside the chopper, the gap is 4.9 ns and the n and p gates of a switch move within 0.06 ns of each other.
