# amp: common mode lost at large output swing

## What failed

At ss_cold and 1.71 V the degenerated nfet CMFB pairs held the common mode only up to about vcm + 0.34 V per side. When the bridge asked for +/-0.5 V per side, the high output stopped at 1.2 V and the common mode fell by up to 0.19 V, although the differential gain still read 40 dB. A pfet version showed the same fault on the other side, and even at tt the common mode moved 50 mV at full swing.

## Cause

A degenerated pair with one tail cannot be linear over more than about vcm - Vgs - Vdsat, because at full steering its reference leg carries the whole tail through its resistor. At ss_cold that is 0.855 - 0.5 - 0.05 V, about 0.3 V. A pair with one tail per source and the resistor between the sources keeps its headroom at vcm, but its sense device loses its tail once the gate falls near Vgs + 0.1 V for nfets, or rises near vdd - Vsg - 0.1 V for pfets.

## Fix

Each output now drives one nfet and one pfet split-tail pair with equal 470 kohm degeneration. The nfet pair stays linear from about -0.35 V to beyond +0.5 V and the pfet pair from beyond -0.5 V to about +0.2 V, so their sum stays nearly odd about vcm. At ss_cold the outputs now reach vcm - 0.49 V and vcm + 0.50 V with the common mode 24 mV low. The pfet sense current reaches cm_ctl through two small mirrors. The extra 4 uA was paid for by cutting the output stage from 23 uA to 21 uA per side.
