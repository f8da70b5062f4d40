# opamp2: offset of the lvt input pair

## What failed

With one W = 60, L = 0.35 device a side, the follower offset over 24 mismatch samples (tt_mm) had a sigma of 3.2 mV.

## Cause

The kit's mismatch for pfet_01v8_lvt is 10.9 mV um, against 5.9 mV um for pfet_01v8 and 3.4 mV um for nfet_01v8. At 21 um2 a device, the pair alone gave about 3.4 mV, and the pair cannot be made longer without losing the input headroom at ss_cold.

## Fix

Each side is now four separate W = 60 instances (84 um2), and the folding sinks and top mirror were made longer (W/L 6/8 and 8/8) so that they add little. Over 30 samples the sigma is 2.2 mV (range -4.2 to +5.0 mV). Each filter's offset reaches its output directly, so two filters give about 3 mV sigma differentially, or 31 uV input-referred. A larger pair would lower this further at the cost of capacitance on the folding nodes and phase margin (63 degrees now).

## Note on seeds

`ngspice -D rndseed=N` did not make mismatch samples repeatable here. `setseed N` followed by `reset` inside the control block does, and the samples above were taken that way with seeds 1 to 30.
