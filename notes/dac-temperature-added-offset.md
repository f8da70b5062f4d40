# dac_temperature: the row could pass without its added offset

## What failed

Both decks add the 9 mV by `alter` of delvto on Xp1p of the amplifier. With a device path that does
not match, ngspice prints "Error: no such device or model name", "Cannot alter parameters" and a
few more error and warning lines, runs the transient on the unchanged circuit and exits 0. The
measure read only the exit code, so the trim would land on the natural code and the ripple row
would pass.

## Cause

A wrong alter path is not an error that stops ngspice in batch mode. Nothing in the bench showed
that the offset had been applied, or that the trimmed code had moved with it.

## Fix

The measure fails on any error or warning line in the log or on the standard error of every run.
Each direction now starts with a natural run: the same deck with no added offset, stopped at
190 us while the logic still holds code 16 with the input shorted. The trim deck reads Xp1p's
threshold at 171.9 us, mid-period, in both runs and prints the difference, which must be 9 mV
within 0.1 mV. The hold deck prints the delvto that it reads back from the device after the alter,
which is checked the same way. The natural code is the code 16 of the natural run moved by its
amplifier output over the slope (volts a code) of the trim search, and the trimmed code must lie at
least three codes from it. Both directions read 9.00001 mV, a natural code of 15.58 and a trimmed
code of 21 at tt, and the row takes 6.8 to 7.1 run-minutes instead of 6.6.

Two cheaper ways did not work. An `alter` between `stop` and `resume` in one transient leaves the
threshold unchanged, because BSIM4 takes delvto in at the start of an analysis only. A second
transient in the same deck can't restart the co-simulated logic ("This VVP simulation has already
run and can not be reused"), so the natural run is a short run of its own. The first trim deck with
the read-back also failed its own log check: `linearize` warns on the scalars that `meas` leaves in
the plot, so the threshold is now read after `linearize`.

## Check

With the trim deck's path changed from xp1p to xp1x in a scratch copy, the row stops on line 11 of
trim.log ("Error: no such device or model name"). The same run read a shift of 0.00001 mV and
trimmed to code 15 against a natural code of 15.58, so the shift and the code checks would each have
failed it as well (runs/review/dac_temperature_alter_path.txt). In a copy without build/trim_sar.vvp
the natural run stopped on the co-simulation's warnings, after "Unable to open input file", which
the log check now matches too.
