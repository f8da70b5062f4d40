# Trim logic: the MSB had no reset period of its own

The trim sequence holds the integrator in reset for four settle periods after EN, and then gives every bit one reset period and two integrating periods. We number the periods by the rising CLK edge that starts them after EN, so the MSB's reset is period 5 and the integrator is first released on the sixth rising edge.

## What failed

Every search case of logic_bench failed at period 5 with int_rst low. The integrator was released on the fifth rising edge, the latch edges came one period early, and DONE rose on the 20th edge instead of the 21st. The codes found were right.

## Cause

In rtl/trim_sar.sv the settle count after the two synchroniser periods was 2, and the first bit decided three periods after it. The last settle period was thus the MSB's reset as well, and the whole trim was one period shorter than the sequence of 20 periods.

## Fix

SETTLE is now 3, which adds the MSB's reset period. The decision periods and the release follow from it, so no other line changed. The integrator is now released on the sixth rising edge, the latch clocks on edges 8, 11, 14, 17 and 20, and short_in, int_rst and gm_en are released with DONE on edge 21. tests/faults/trim_sar_msb_reset_missing.patch puts the old count back as a planted fault.
