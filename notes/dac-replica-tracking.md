# dac: replica span drifted with temperature

## What failed

The first replica-biased dac had its gates near 0.5 V. It gave a span of 19.6 mV at -40 C, 17.8 mV at 27 C and 17.1 mV at 85 C. Centring the gates on vdd/2 still left 11% between -40 C and 85 C. That is better than a plain tail copy, but it does not track gm1.

## Cause

The current split of the replica pair followed gm1 well, within the 2% expected from its tanh compression. Its tail did not follow the OTA tail. The replica tail was a half-width copy of the reference, so its ratio error changed with temperature in a way the OTA tail's did not. Over temperature the two tails moved in opposite directions (+6% against -2.5% at -40 C).

## Fix

The replica tail is now the same unit device as one of the 24 units of the OTA tail. The reference step is centred on vdd/2, so the replica tail node sits where the OTA tail node does. The span is now 19.6, 18.9 and 18.8 mV at -40, 27 and 85 C at tt, 17.7 mV at ss_cold and 21.4 mV at ff_cold.
