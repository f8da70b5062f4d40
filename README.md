# brochop

brochop is a chopper-stabilized readout for the piezoresistive Wheatstone bridge of a MEMS flow
and pressure sensor, drawn up as transistor-level IP on SKY130 1.8 V devices. It amplifies the
bridge output by 40 dB, trims its own offset at enable with a 5-bit current DAC, and removes what is
left with a ripple-reduction loop (RRL) instead of a steep output filter. It runs from 1.71 to
1.89 V over -40 to 85 C.

```
 INP,INN --> CH1 --> Rin --> amp (OTA + Miller stage) --> CH2 --+--> Sallen-Key x 2 --> OUTP,OUTN
              ^ short         ^ Rf       ^ fold_p, fold_n        |
              |               |          +-- dac <-- code        +--> CH3 --> Rint/Cint integrator --+--> latch
              |               |          +-- gm <-----------------------------------------------------+      | cmp
              |               |                                                                              v
              +--------------------------------- short, code, int_rst, gm_en, latch_clk ------------ trim_sar <-- EN, CLK
 CLK --> clockgen --> ph1, ph2 for CH1, CH2, CH3            IBIAS --> bias --> every block, vcm
```

CH1 chops the bridge signal at 32 kHz, so the amplifier's offset and 1/f noise stay at DC between
CH1 and CH2 and leave CH2 as a 32 kHz square wave. CH3 turns that square wave back into DC, the
integrator accumulates it, and gm feeds a correcting current into the OTA's folding nodes, where
the offset is also DC. The bridge signal reaches the integrator at 32 kHz and averages away. At
enable, trim_sar shorts the input, holds gm off and runs a successive-approximation search on the
DAC from the sign of the integrator, then hands over to the RRL.

## Results

Every figure below comes from `signoff run signoff/brochop.toml` on the transistor schematics
(no block is drawn yet), at the corners of the locked limits: tt (1.8 V, 27 C), ss_hot (1.71 V,
85 C), ss_cold (1.71 V, -40 C) and ff_cold (1.89 V, -40 C), with res and cap at their matching
extremes. Start-up rows use two fixed mismatch seeds a corner and ota_offset twenty. The noise
figure is an estimate from .noise with the choppers held.

| Row | Limit | Result | Where | Run |
|---|---|---|---|---|
| Gain at 10 Hz, bridge to filter output | 40 dB +/-0.5 dB | 39.90 (ff_cold) to 40.13 dB (ss_hot) | every corner | gain, schematic |
| Offset after trim, from the CH2 output | within 20 uV | -0.20 to +0.01 uV | every corner, two seeds | startup, schematic |
| 32 kHz ripple at the CH2 output | at most 5 mV | 0.35 to 0.62 mV | every corner, two seeds | startup, schematic |
| OTA offset, share of the DAC half-span | at most 80% | 0.3 to 13.4% (half-span 17.0 to 26.9 mV) | every corner, twenty seeds | ota_offset, schematic |
| Noise, 1 to 200 Hz, input-referred | at most 0.6 uVrms | 0.52 uVrms (estimate from .noise) | ss_hot | noise, schematic |
| Supply current, bridge excluded | at most 400 uA | 207 to 212 uA | tt, two seeds | startup, schematic |
| Whole readout after trim, step gain | 40 dB +/-0.5 dB | 39.96 dB at tt; 39.89 to 40.08 dB over all corners | every corner, two seeds | startup, schematic |
| Phase margin: OTA, OTA CMFB | at least 45 deg | 66.6 to 72.7, 59.1 to 68.3 deg | every corner | stability, schematic |
| Phase margin: integrator, integrator CMFB | at least 45 deg | 65.9 to 74.1, 92.3 to 98.0 deg | every corner | stability, schematic |
| Phase margin: RRL, Sallen-Key op-amp | at least 45 deg | 89.4 to 89.6, 58.3 to 72.9 deg | every corner | stability, schematic |
| Model ripple suppression against transistors | within 3 dB | not built yet (open) | tt | model |
| Logic bench, reset test, setup, hold, route | 0 failures, 0 unknowns, no negative slack, 0 violations | not built yet (open) | | logic_bench, logic_flow |
| Noise, stretch | at most 0.4 uVrms | 0.52 uVrms, missed | ss_hot | noise, schematic |
| Offset, stretch | within 5 uV | -0.20 to +0.01 uV | every corner, two seeds | startup, schematic |
| Filter offset, input-referred (reported) | none | 33 to 43 uV | every corner, two seeds | startup, schematic |

The offset and ripple figures are those of the schematic. The specification asks for them with the
RRL core drawn and extracted, which is not done yet, so they are not signed off. In every start-up
run the trim lands within one code of the code that the OTA offset calls for (13 or 14 against a
fitted 13.97 to 14.78), and the RRL takes the rest, up to one DAC step of 1.2 to 1.5 mV.

Rows marked open are listed in signoff/pending with their reasons, together with every part of the
specification that is not built yet (the loop model, the logic bench and flow, the drawn RRL core,
the planted faults and the datasheet).

## Sign-off

The project is judged by `signoff`, a sign-off command installed on the design machine (read
`signoff help`). It is a required tool: the benches print figures and `signoff run` holds them to
the locked limits in signoff/brochop.limits.toml, which equals the locked copy kept outside this
repository. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything
that failed is on the pending list, so the design is not signed off yet.

## Use

| Command | What it does |
|---|---|
| `make sim` | builds the trim logic and runs the start-up transient at tt, writing docs/startup_tt.png |
| `make check` | runs the pytest tests of the measurements, then `signoff run` on every configuration in signoff/ |
| `make review` | block benches for the review table (amp at every corner, chopper and opamp2 at ss_cold, the null run), recorded in runs/review/ |

Tools: ngspice 45 with XSPICE d_cosim, Icarus Verilog 13 (iverilog, vvp, ivlng), the SKY130 PDK
under $PDK_ROOT, Python 3 with numpy, pytest and matplotlib (requirements.txt), and `signoff`.
.ci/run installs the Python packages and calls `make check`.

## Verification

The benches are plain ngspice decks in benches/ and print `name = value` lines that signoff
reads. Python in measure/ takes the figures from the waveforms and has its own tests in tests/.

| Bench | What it runs |
|---|---|
| startup | Supply ramp, EN at 50 us, trim through d_cosim with trim_sar in Icarus, RRL, balanced bridge to 3 ms after EN, then a 4 mV bridge step and 1.5 ms more. Offset is the mean CH2 output over the ten chopping periods ending 3 ms after EN, over 100. Ripple is the 32 kHz Fourier amplitude over the same periods. Also prints the trim code and the code that the OTA offset calls for |
| gain | Choppers running, code 16, RRL on, bridge stepped from -4 to +4 mV |
| ota_offset | Choppers held, .dc sweeps of the bridge input find the null for codes 0 and 31 |
| noise | .noise with the choppers held: the input density near 32 kHz over 1 to 200 Hz, plus the filters' own noise |
| stability | One .ac run with every loop broken at a gate in its own copy of the circuit |

![Start-up at tt](docs/startup_tt.png)

The figure is the start-up run at tt, seed 1, from the startup bench of `signoff run
signoff/brochop.toml` on the schematics. The search holds code 16 through the settle, tries each bit
for two periods and hands over to the RRL at 0.67 ms with code 14. The CH2 trace is the output as
sampled every 50 ns, so the bands after the 4 mV step at 3.05 ms are the amplifier's settling at
each chopper edge, which the Sallen-Key filters remove.

The bench conditions follow the plan: the bridge has its own excitation source equal to the
corner's supply, CLK and EN come through 1 kohm with 10 ns edges, IBIAS is a 2 uA source with
100 Mohm beside it, each output carries 10 pF, and decks that measure offset or ripple run with
reltol = 1e-4.

One start-up run (4.55 ms of chopping with the trim co-simulated) took 17.6 to 17.7 minutes at tt,
17.0 to 18.1 at ss_hot, 18.4 to 18.7 at ss_cold and 19.0 at ff_cold, with all eight start-up runs
sharing 8 cores in one `signoff run`. A gain run takes 7 to 8 minutes and an ota_offset run about
30 s. The whole `.ci/run` took 28 minutes on 8 cores and prints its own wall time.

## Repository

| Folder | Contents |
|---|---|
| circuit/ | one SPICE subcircuit a file; readout.spice and brochop.spice are the top levels |
| benches/ | ngspice decks, with block benches in benches/blocks/ |
| measure/ | Python measurements |
| rtl/, tb/ | trim_sar and its d_cosim wrapper |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/, docs/ | design review and review results |
| notes/ | design failures met on the way, each with its cause and fix |
| tests/ | pytest tests, with our own inputs in tests/cases/ |
