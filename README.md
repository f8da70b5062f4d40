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

RESULTS_TABLE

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

The bench conditions follow the plan: the bridge has its own excitation source equal to the
corner's supply, CLK and EN come through 1 kohm with 10 ns edges, IBIAS is a 2 uA source with
100 Mohm beside it, each output carries 10 pF, and decks that measure offset or ripple run with
reltol = 1e-4.

START_TIMES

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
