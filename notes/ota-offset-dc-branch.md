# ota_offset: .dc sweep read a null across a jump

## What failed

At ff_cold, mismatch seed 14, the code 31 sweep ran along its linear branch to -0.46 V of output
at -24 mV of input, then fell to -1.32 V at -22 mV and climbed along a second line until it jumped
to +0.33 V at -16 mV. The measure took the null between -1.12 V and +0.33 V, 2.4 mV away from
where the linear branch crosses zero, and reported 18.5% instead of 11.9%. The row still passed,
so nothing flagged it. The code 0 sweep of the same seed had one point (+1.20 V at 26 mV) off its
line as well.

## Cause

In the simulator's HSPICE mode every .dc point falls back to gmin stepping from scratch instead of
starting from the previous point (the note "ota_offset: 70 s a sample under the sign-off tool"),
and at these points it found
a second operating point with one output at the supply and the common mode at 1.19 V. That point
is not stable: a transient started from it at -23 mV and at -20 mV of input returned to the linear
branch within 200 us.

## Fix

The bench ramps the input in a transient instead (1 ms per code, 1 us step, after 50 us at zero
input), so the amplifier follows its own state from one input to the next. The two ramps run away
from zero in opposite directions, and the amplifier's lag then widens the span and leaves the
offset alone. The measure now fails when the two points nearest a null are more than 0.5 V from
zero, which is a jump and not the linear range.

At ff_cold the 19 other seeds gave the same offsets as the 2 mV sweep to within 4.6 uV, and half-
spans 4 uV wider. Seed 14 reads -2.61 mV and 21.96 mV (11.9%). A sample takes about 12 CPU-seconds
instead of 20.

Some samples still reach their first operating point through ngspice's transient fallback, which
signoff notes, and that leaves the DAC's unit-bias filter (2 Mohm into 22 pF, 44 us) short of its
final value. The ramps reach their nulls 375 us or more after the start, more than eight of its
time constants later.
