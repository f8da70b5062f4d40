# Noise: the first try missed the stretch goal by 0.6 nV/rtHz

## What failed

The readout that signed off every row read 0.537 uVrms at ss_hot at its worst code, against a stretch goal of 0.4 uVrms (runs/review/noise_before.txt). The first try degenerated the folding sinks (10 kohm each) and the CMFB sinks (33 kohm each), halved Rin to 3.75 kohm with Rf scaled, and moved a copy of the DAC current out of the fixed sinks. It read 0.4006 uVrms at code 3: 26.7 nV/rtHz near 32 kHz, with the filters' own 0.144 uVrms added in power.

## Cause

The sinks fell from 22 to 5 nV/rtHz and Rin from 18.7 to 13.3, as planned. What was left had been small beside them: the input pair at 9.3 and 8.9 nV/rtHz, two thirds of it flicker noise near 32 kHz, gm's always-on mirrors at 10.2, the DAC units at 8.5 and the bias chain through the tail at 7.4.

## Fix

The second try doubled the input pair's width (w = 480, l = 0.5, 240 um2 a side), which halves its flicker noise and pushes it deeper into weak inversion, and took Rin down to 3.0 kohm with Rf at 361 kohm. The DAC replica pair was doubled with it to keep its current density equal to the OTA pair's, and the reference step rose from 25 to 26 mV so that the half-span stays above 17 mV at every corner. It reads 0.369 uVrms at code 3 (24.1 nV/rtHz), which meets the 0.4 uVrms goal. gm's mirrors sit in the drawn core and were left alone; they and the filters' op-amp flicker noise are the next levers toward 0.3 uVrms.
