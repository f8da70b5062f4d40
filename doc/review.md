# Review results

Each finding of the design review (doc/design_review.rst) has a test or run that shows its fix.
This table gives that run and what it printed last. Block benches were run with
`signoff sim signoff/brochop.toml BENCH --corner CORNER` through `make review`, and their output is
kept in runs/review/. Rows of the whole readout come from `signoff run signoff/brochop.toml`.
All figures are from the transistor schematics.

| # | Test or run | Result |
|---|---|---|
| R1 | amp_tb at tt, ss_hot, ss_cold and ff_cold (runs/review/amp.txt); gain row at every corner | Open-loop gain 96.1 to 103.6 dB, loop gain 55.9 dB (ss_hot) to 63.6 dB (ff_cold), so T stays above 600. Closed-loop gain 39.87 to 40.09 dB in the block bench and 39.90 to 40.13 dB in the chopped gain bench |
| R2 | startup prints trim_code beside ideal_code, the code that a straight-line fit through the search's own steps calls for | trim_code lands within one code of ideal_code in all eight start-up runs: 14 against 14.23 and 14.64 at tt, 14 against 14.11 and 14.54 at ss_hot, 13 and 14 against 13.97 and 14.61 at ss_cold, 14 against 14.35 and 14.78 at ff_cold |
| R3 | chopper_tb at ss_cold (runs/review/chopper.txt) | 35 to 369 ohm over 0.5 to 1.2 V, 178 ohm at vcm, with no dead band. CH1 is 80 ohm at vcm at tt |
| R4 | opamp2_tb at ss_cold (runs/review/opamp2.txt) | Follower error at most 0.05 mV over vcm +/-0.3 V, phase margin 73 degrees |
| R5 | ota_offset half-span at every corner | Half-span 17.0 mV (ss_hot and ss_cold, worst of twenty seeds) to 26.9 mV (ff_cold), at least the 16 mV asked for; the OTA offset uses at most 13.4% of it. Before the DAC step was raised to 25 mV the worst seed gave 15.7 mV (notes/dac-span-mismatch.md) |
| R6 | startup rows at every corner with two seeds | The trim lands within one code of the fitted ideal code in every start-up run, and the RRL takes the rest (offset -0.20 to +0.01 uV). The model case at the MSB transition waits for the loop model, which is not built yet |
| R7 | ota_offset by the null method, with known-answer tests in tests/test_null.py | Nulls are found in the amplifier's linear range; the tests catch a swapped sign and a missing crossing |
| R8 | model_suppression | Not built yet (listed in signoff/pending) |
| R9 | startup supply current, gain and readout rows, with the bridge on its own excitation source | Supply current 207 to 212 uA at tt, bridge excluded |
| R10 | null_run and null_run_tight at tt (runs/review/null.txt) | 0.0355 uV at reltol = 1e-4 and 0.0358 uV at 1e-5: under 0.5 uV, and 0.0003 uV apart |
| R11 | .ci/run prints its wall time; start-up minutes in the README | The whole run took 28 minutes on 8 cores; start-up runs take 17.0 to 19.0 minutes each |
| S1 | DAC unit current from a replica of the input pair; a run per temperature direction | The replica DAC spanned 19.6, 18.9 and 18.8 mV at -40, 27 and 85 C (tt) in its block bench, before the step was raised by 8.7%. The run that holds a code across temperature is not run yet and is listed in signoff/pending |
| S2 | startup with the extracted rrl_core | The core is not drawn yet; listed in signoff/pending |
