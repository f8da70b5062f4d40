# Flow: hold buffers from the clock uncertainty

The first run of the stock flow on trim_sar inserted 69 hold buffers after the clock tree, which grew the cell area by 56% and left 82 repair buffers in the final netlist.

## Cause

The SDC set a clock uncertainty of 1 ns without `-setup`, so OpenSTA applied it to hold checks as well. A two-flop path such as the enable synchroniser (en_sync[0] to en_sync[1]) then missed hold by 0.785 ns at the fast corner, and repair_timing padded every short path with delay buffers.

## Fix

The SDC now gives setup and hold their own uncertainty (0.2 ns and 0.05 ns). At 32 kHz the setup side has microseconds to spare, and only the hold side sees the tree's skew. The run after the fix found no hold violation after the tree, and the final netlist holds 13 repair buffers, all of them port and fanout buffers from placement.
