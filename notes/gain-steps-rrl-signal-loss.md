# Gain steps: at 60 dB the RRL took part of the chopped signal

## What failed

With the T shunts and the Miller pieces in, the gain bench read 60 dB at 59.06 (ff_cold) to 60.34 dB (ss_hot), 1.3 dB of spread against a +/-0.5 dB window; 54 dB spread 0.3 dB and 46 dB less than 0.2 dB. The OTA loop's crossover and settling were those of 40 dB at every setting, so they did not explain it.

## Cause

The RRL's unity-gain frequency is fu = A (Gm / gm1) / (2 pi Rint Cint), so it grows with the gain: 1.2 kHz at 40 dB, 9 to 17 kHz at 60 dB over the corners (stability bench). The integrator sees the bridge signal as a 32 kHz square wave, and with fu at a third to a half of the chopping frequency the loop follows part of each half period and feeds it back through gm, which takes that part off the chopped signal. For the fundamental the share kept is about 1 / (1 + (fu / 32 kHz)^2), so the loss runs from 8% at ss_hot to 23% at ff_cold, close to the 1.3 dB of spread seen. The loop model shows the same loss (a tenth at tt with fu = 11.6 kHz).

## Fix

rrl_atten divides the core's input at 54 and 60 dB: 400 kohm in series (bypassed at 40 and 46 dB) and a shunt between the two sides, switched at its middle, with Rint making the divider. A first cut with 600 and 150 kohm a half (about 1/2 and 1/4) kept fu at 1.8 to 4.5 kHz and read 60 dB at 59.87 to 60.24 dB. But the RRL then holds the integrator input, not the CH2 output, at the integrator's offset, so the ripple floor at CH2 grows by the same factors, and the gain-change run at 60 dB read 0.98 and 4.64 mV of ripple for its two seeds at tt, against 5 mV. The 60 dB shunt is now 250 kohm a half (about 1/2.8): fu at 60 dB is 3.3 to 6.2 kHz over the corners, 60 dB reads 59.92 to 60.29 dB and the gain-change ripple 0.60 and 3.31 mV. The trim, which always runs at 40 dB, sees the core as before.
