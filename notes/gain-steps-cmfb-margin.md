# Gain steps: the common-mode loop lost its margin when Miller pieces were taken out

## What failed

The first cut of the gain steps switched pieces of the Miller capacitors out as the gain rose, so that the differential capacitance fell with the feedback factor (0.58 pF at 40 dB, 58 fF at 60 dB) and the differential loop kept its 0.8 MHz crossover. The stability bench at 60 dB (tt) then read the OTA's common-mode loop at 11 deg, crossing near 10 MHz; the differential loops at 46, 54 and 60 dB read 82 to 84 deg.

## Cause

The common-mode loop closes through the same output stage and Miller capacitors. Above the zero of its cm_ctl network its gain falls as 1 / (s Cc), so a tenth of the capacitance moves its crossover ten times higher, into the output and cascode poles.

## Fix

No piece is taken out. A switched piece is turned across instead, from this side's zero node to the other side's output. For a common-mode signal both outputs move together, so the piece still acts as a Miller capacitor; for a differential one the other output moves the opposite way, so it subtracts. With 11 half units (29 fF) always on the same side and 9 switched, same side minus across gives 20, 10, 4 and 2 half units at 40, 46, 54 and 60 dB, while the common-mode capacitance stays 20. At tt the common-mode loop at 60 dB then reads 86 deg at 1.5 MHz, as at 40 dB, and the differential loop 78 deg at 0.62 MHz. The crossed pieces also load the zero node and the output in the differential mode, which is why the 60 dB crossover sits below the 40 dB one; the 60 dB shunt is sized for the settling that costs.
