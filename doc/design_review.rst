Design review
=============

The plan was reviewed by reading, before any circuit existed, and again later from the
specification alone. Each row is a case that breaks the plan as first written, the fix that the
plan now carries, and the test or run that must show the fix. Results of those runs are kept in
docs/review.md.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - A single folded-cascode stage into Rf, Rint and the filters has a loop gain of 2 to 4 at
       beta = 1/100, so the gain error spread alone fills the +/-0.5 dB window
     - High
     - Class-A Miller output stage after the folded cascode, loop gain above 100 at every corner,
       Rf sized for the centre of the corner spread
     - amp_tb at each corner (open-loop and loop gain), gain row at every corner
   * - R2
     - Disabling gm by shorting its inputs also shorted the integrator outputs that the latch
       reads, so trim bits came out random
     - High
     - Series switches to the gm gates, gates at vcm while off, one reset period after the last
       decision, int_rst, gm_en and short released on one CLK edge
     - startup prints the trim code beside the code that the OTA offset calls for
   * - R3
     - At ss_cold and 1.71 V regular transmission gates are off near mid-rail, and CH1 triples
       its resistance
     - High
     - lvt switches sized at ss_cold over 0.55 to 1.15 V, CH1 under 90 ohm at tt
     - chopper_tb resistance sweep at ss_cold
   * - R4
     - The Sallen-Key followers clip one leg of a 4 mV bridge step at ss_cold
     - High
     - opamp2 with a pfet_01v8_lvt pair in weak inversion, follower range vcm +/-0.3 V at ss_cold
     - opamp2_tb follower sweep at ss_cold
   * - R5
     - A DAC unit copied from the tail current spans 12.4 mV at -40 C and 19 mV at 85 C
     - Medium
     - Span of at least +/-16 mV at every corner; OTA offset sigma under 3 mV
     - ota_offset prints the half-span at every corner
   * - R6
     - The trim leaves up to a whole DAC step, one-sided, beyond a 1.5 mV gm range
     - Medium
     - gm range of +/-2.5 mV input-referred at every corner
     - startup rows at every corner with two seeds; a model case at the MSB transition
   * - R7
     - End codes drive the amplifier into clipping, so the offset bench read the span short
     - Medium
     - Null method: a .dc sweep finds the input that nulls the output for codes 0 and 31
     - ota_offset, with a known-answer test of the null finding
   * - R8
     - The model comparison pushed the loop beyond its range and ignored its ripple floor
     - Medium
     - Code forced to 17, model takes the integrator DC gain and offset from block benches
     - model_suppression row
   * - R9
     - A bridge on VDD adds 1.8 mA to the supply current and moves with the supply
     - High
     - Bridge on its own excitation source, equal to the corner's supply
     - startup supply current, gain and readout rows
   * - R10
     - 20 uV input-referred is 2 mV at the CH2 output, near reltol = 1e-3 errors
     - High
     - reltol at most 1e-4 where offset or ripple is measured; a null run
     - null run under 0.5 uV, moving under 0.2 uV at ten times tighter reltol
   * - R11
     - CI time of the long start-up runs was not counted
     - Medium
     - Short decks, faults aimed at short rows
     - CI prints its wall time; the start-up run time is recorded in the README
   * - S1
     - A DAC span that follows absolute temperature loses the trim when the die warms after
       enable: 9 mV trimmed at -40 C becomes 13.8 mV at 85 C, beyond the gm range
     - High
     - Unit current from a replica of the input pair at its current density, so the span tracks
       gm1; no span sized for -40 C alone
     - A run per temperature direction that holds a code trimmed at one extreme and checks
       ripple at the other (listed as open)
   * - S2
     - Offset and ripple rows could pass on the schematic RRL core while layout asymmetry in CH3
       and the integrator adds ripple
     - High
     - The startup bench takes the extracted rrl_core netlist once drawn and fails while it is
       missing; offset and ripple stay open until then
     - startup with the extracted core (listed as open)
