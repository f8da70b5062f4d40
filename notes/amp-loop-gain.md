# amp: open-loop gain short of the loop-gain target

## What failed

The first closed-loop run of the amp gave 85.8 dB of open-loop gain and a loop gain of 45.7 dB at beta = 1/100. That is T = 193, too little margin for T > 100 at every corner.

## Cause

The first stage reached only 600 V/V. Its top loads were then driven by the CMFB, and a 0.3 V common-mode error had raised their current from 9 uA to 15 uA, which left them 0.22 V and put them in triode (gds near 33 uS). The nfet cascodes at L = 1 um had an intrinsic gain of only 144, against a folding-node resistance of 46 kohm set by the short input pair.

## Fix

The top loads are now fixed regular pfets (w = 36, l = 4) with about 0.3 V across them, the common mode is corrected at the folding nodes instead, and both cascodes use L = 2 um. The open-loop gain is 101.4 dB and the loop gain 61.3 dB at tt, and the loop gain stays above 55 dB at ss_hot.
