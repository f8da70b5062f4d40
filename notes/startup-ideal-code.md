# Start-up bench: the ideal code read from the CH2 output

## What failed

The code that the OTA offset calls for came out as noise, and the DAC step fitted from the search read a few uV instead of about 1.2 mV.

## Cause

The fit used the mean of the CH2 output during each step of the search. With CH1 shorted the OTA offset is DC inside the choppers, so CH2 turns it into a 32 kHz square wave whose mean is zero.

## Fix

The bench now also writes the amplifier output inside the choppers (amp_p - amp_n), and the fit uses its mean over the last whole period of each code.
