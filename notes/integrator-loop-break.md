# Integrator differential loop: phase margin at the OTA inputs

The integrator's differential loop is measured by breaking it at the OTA inputs. The inputs are gates, so a large inductor carries the DC operating point and the test signal is injected through a large capacitor.

## What failed

The first run gave a crossover of 44 MHz and a phase margin of -37 degrees. With the input-pair capacitance put back on the loop (see below), the uncompensated OTA still had only 58 degrees at 7 MHz.

## Cause

Breaking the loop at a gate takes the input-pair capacitance off the x nodes. In the closed loop, the OTA output sees Cint in series with that capacitance (about 1 pF for the 60/6 lvt pair), and this is most of its load. Without it the output is loaded only by the latch and gm gates, and the loop crosses over far above the folding-node pole. The 58 degrees were a real shortfall: the folding-node pole sits close enough to a 7 MHz crossover to matter at the other corners.

## Fix

The testbench loads xb_p and xb_n with the inputs of a replica OTA, so the broken loop sees the same input capacitance as the closed one. The integrator got a 0.46 pF MIM capacitor across its outputs, which lowers the differential crossover to 2.6 MHz and gives 72 degrees at tt. Because the capacitor sits between out_p and out_n, the CMFB loop (0.43 MHz, 101 degrees) is not slowed.
