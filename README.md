# brochop

brochop is a chopper-stabilized readout for the piezoresistive Wheatstone bridge of a MEMS flow
and pressure sensor, drawn up as transistor-level IP on SKY130 1.8 V devices. It amplifies the
bridge output by 40 dB, trims its own offset at enable with a 5-bit current DAC, and removes what is
left with a ripple-reduction loop (RRL) instead of a steep output filter. It runs from 1.71 to
1.89 V over -40 to 85 C. The RRL core (CH3, Rint and Cint, the integrator and gm) is drawn in
Magic and simulated from its extracted netlist.

```
 INP,INN --> CH1 --> Rin --> amp (OTA + Miller stage) --> CH2 --+--> Sallen-Key x 2 --> OUTP,OUTN
              ^ short         ^ Rf       ^ fold_p, fold_n        |
              |               |          +-- dac <-- code        |  rrl_core (drawn)
              |               |          |                       +--> CH3 --> Rint/Cint integrator --+--> latch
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

The figures come from one `.ci/run` on a clean clone of the code as committed before the start-up data was linearized again, whose ff_cold seed 1 start-up run failed in its measurement on a repeated time point; that run was repeated with the fix by `signoff sim signoff/brochop.toml startup --corner ff_cold`, and signoff/rrl_core.toml was run whole with `signoff run` on the final code, which runs `signoff run` on
signoff/brochop.toml (the whole readout) and on signoff/rrl_core.toml (the drawn core alone). In
the readout every block is a transistor schematic except rrl_core, which is its extracted netlist
(capacitance only), so every row that holds the core (startup, gain, noise, dac_temperature) is
judged on the extracted core. The stability bench keeps schematic copies of the core's blocks,
because its loops are broken inside them. Corners are those of the locked limits: tt (1.8 V,
27 C), ss_hot (1.71 V, 85 C), ss_cold (1.71 V, -40 C) and ff_cold (1.89 V, -40 C), with res and
cap at their matching extremes. Start-up and core rows use two fixed mismatch seeds a corner and
ota_offset twenty. The noise figure is an estimate from .noise with the choppers held.

| Row | Limit | Result | Where | Run, source |
|---|---|---|---|---|
| Gain at 10 Hz, bridge to filter output | 40 dB +/-0.5 dB | 39.91 (ff_cold) to 40.14 dB (ss_hot) | every corner | gain, schematic with extracted core |
| Offset after trim, from the CH2 output | within 20 uV | -0.21 to +0.18 uV | every corner, two seeds | startup, schematic with extracted core |
| 32 kHz ripple at the CH2 output | at most 5 mV | 0.09 to 0.74 mV | every corner, two seeds | startup, schematic with extracted core |
| OTA offset, share of the DAC half-span | at most 80% | 0.06 to 15.8% (half-span 16.9 to 26.8 mV) | every corner, twenty seeds | ota_offset, schematic |
| Noise, 1 to 200 Hz, input-referred | at most 0.6 uVrms | 0.544 uVrms at code 3 (0.524 at 16, 0.543 at 28), estimate from .noise | ss_hot | noise, schematic with extracted core |
| Supply current, bridge excluded | at most 400 uA | 209.6 to 214.2 uA | tt, two seeds | startup, schematic with extracted core |
| Whole readout after trim, step gain | 40 dB +/-0.5 dB | 39.96 to 39.97 dB at tt; 39.90 to 40.08 dB over all corners | every corner, two seeds | startup, schematic with extracted core |
| Phase margin: OTA, OTA CMFB | at least 45 deg | 66.5 to 72.6, 58.8 to 68.0 deg | every corner | stability, schematic |
| Phase margin: integrator, integrator CMFB | at least 45 deg | 65.9 to 74.2, 92.2 to 98.0 deg | every corner | stability, schematic |
| Phase margin: RRL, Sallen-Key op-amp | at least 45 deg | 89.4 to 89.6, 58.3 to 73.0 deg | every corner | stability, schematic |
| Ripple with the code trimmed at one temperature extreme and held at the other (project row) | at most 5 mV | 0.040 mV (-40 to 85 C), 0.037 mV (85 to -40 C), code 21 both ways | tt | dac_temperature, schematic with extracted core |
| Ripple floor of the drawn core | at most 5 mV | 0.26 to 0.32 mV | tt, two seeds (0.34 to 0.44 mV at ss_cold by `signoff sim`) | core_ripple, extracted core |
| Core DRC, LVS, extraction | clean, match | no violation, 163 devices and 17 ports match | | rrl_core |
| Model ripple suppression against transistors | within 3 dB | not built yet (open) | tt | model |
| Logic bench, reset test, setup, hold, route | 0 failures, 0 unknowns, no negative slack, 0 violations | not built yet (open) | | logic_bench, logic_flow |
| Noise, stretch | at most 0.4 uVrms | 0.544 uVrms, missed | ss_hot | noise, schematic with extracted core |
| Offset, stretch | within 5 uV | -0.21 to +0.18 uV | every corner, two seeds | startup, schematic with extracted core |
| Filter offset, input-referred (reported) | none | 2.4 to 7.8 uV | every corner, two seeds | startup, schematic with extracted core |

Rows marked open are listed in signoff/pending with their reasons, together with every part of the
specification that is not built yet (the loop model, the logic bench and flow, their two planted
faults and the datasheet) and the amplifier's crossing case below.

In every start-up run the trim lands within one code of the code that the OTA offset calls for (13 or 14 against a fitted 13.86 to 14.99), and the RRL takes the rest, up to one DAC step of 1.17 to 1.53 mV.

### Drawn RRL core

![rrl_core layout](doc/rrl_core_layout.png)

layout/rrl_core.tcl draws the core from the kit's device generators (`make layout`), in
205,005 um2 (0.205 mm2). The Cint arrays (44 units of 30 x 30 um, interleaved in four columns inside a ring of
34 dummy plates tied to vss) take the left side. The device rows on the right hold the integrator
input pair as four units a side in an ABBA BAAB pattern with shorted dummies at the ends, CH3 with
its two halves mirrored, and the two Rint strings interleaved side by side. The folding sources
and CMFB sinks are drawn side by side and mirrored, not interleaved, because splitting them into
half-width fingers moves the integrator's output common mode in the kit's models. LVS matches 163
devices and 17 ports, and extraction adds 8,135 fF of wiring capacitance. The figure is a
KLayout view of build/rrl_core.gds from `make layout`.

### Crossings

Each block's bench was run once, outside CI, at five crossings of the locked corners
(review/crossings.toml: ss -40 C and ss 85 C with low passives, fs and ff at 85 C and 1.71 V with
low passives, ff -40 C 1.89 V with high passives), recorded in runs/review/amp.txt and
runs/review/crossings.txt. Every block still works there. The amplifier misses its own targets at
two of them: loop gain 39.3 dB at fs_hot (40 dB asked) and CMFB margin 38.8 to 41.5 deg with low
passives (45 asked). A resizing that met both failed the readout row at ss_cold and ota_offset at
ff_cold in the whole run, so it was withdrawn and the case stays open in signoff/pending.

## Sign-off

The project is judged by `signoff`, a sign-off command installed on the design machine (read
`signoff help`). It is a required tool: the benches print figures and `signoff run` holds them to
the locked limits in signoff/brochop.limits.toml and signoff/rrl_core.limits.toml, which equal the
locked copies kept outside this repository. Only a last line of SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed is on the pending list, so the design is not signed
off yet. The last run ended SIGNOFF PASS for rrl_core. For brochop the last whole run ended SIGNOFF FAIL, because of the ff_cold seed 1 measurement error named above, with the planted fault caught; with that run repeated every other row that fails is on the pending list, so the expected verdict is SIGNOFF OPEN, which the next CI run must show.

## Use

| Command | What it does |
|---|---|
| `make layout` | draws rrl_core in Magic into build/rrl_core.gds |
| `make sim` | builds the trim logic and runs the start-up transient at tt, writing doc/startup_tt.png |
| `make check` | runs the pytest tests of the measurements, then `signoff run` on every configuration in signoff/ |
| `make review` | block benches for the review table (amp at every corner and crossing, chopper and opamp2 at ss_cold, every block at the crossings, the null run), recorded in runs/review/ |

Tools: ngspice 45 with XSPICE d_cosim, Icarus Verilog 13 (iverilog, vvp, ivlng), Magic, Netgen and
KLayout, the SKY130 PDK under $PDK_ROOT, Python 3 with numpy, pytest and matplotlib
(requirements.txt), and `signoff`. .ci/run installs the Python packages, checks that the tools are
there and calls `make check`.

## Verification

The benches are plain ngspice decks in benches/ and print `name = value` lines that signoff
reads. Python in measure/ takes the figures from the waveforms and has its own tests in tests/.

| Bench | What it runs |
|---|---|
| startup | Supply ramp, EN at 50 us, trim through d_cosim with trim_sar in Icarus, RRL, balanced bridge to 3 ms after EN, then a 4 mV bridge step and 1.5 ms more. Offset is the mean CH2 output over the ten chopping periods ending 3 ms after EN, divided by the CH2 step gain of the same run. Ripple is the 32 kHz Fourier amplitude over the same periods. Also prints the trim code and the code that the OTA offset calls for |
| gain | Choppers running, code 16, RRL on, bridge stepped from -4 to +4 mV |
| ota_offset | Choppers held, .dc sweeps of the bridge input find the null for codes 0 and 31 |
| noise | .noise with the choppers held at codes 3, 16 and 28 (both ends of the window that the ota_offset row allows, and mid code), each with the input at that code's null; the worst code is the figure |
| stability | One .ac run with every loop broken at a gate in its own copy of the circuit, all fed by the bias cell. measure/stability.py fails a loop that is not negative feedback at 1 mHz (printed as -180 deg), wraps the phase and takes the worst of all 0 dB crossings |
| dac_temperature | Command: trims at -40 C with 9 mV added to the OTA input pair, holds the code at 85 C with the RRL restarted, and the reverse; the 32 kHz ripple at the CH2 output at the second temperature |
| core_ripple | rrl_core alone, fed through CH2 from a DC level with clocks from clockgen, its folding outputs loaded as the OTA loads them. Two runs find the CH3 input amplitude that holds the integrator still; its 32 kHz component is the figure |

Planted faults, each a patch applied to a copy by signoff:

| Fault | What it breaks | Caught by |
|---|---|---|
| tests/faults/gm_outputs_crossed.patch | gm's output mirrors drive the opposite folding nodes | rrl_stability (the loop reads -180 deg) |
| tests/faults/layout_pair_gates_crossed.patch | two units of the integrator input pair take their gates from the other input | lvs of rrl_core |

![Start-up at tt](doc/startup_tt.png)

The figure is the start-up run at tt, seed 1, from the first working readout on the schematics; it has not been made again on the extracted core. The search holds code 16 through the settle, tries each bit for two periods and hands over to the RRL at 0.67 ms.

The bench conditions follow the plan: the bridge has its own excitation source equal to the
corner's supply, CLK and EN come through 1 kohm with 10 ns edges, IBIAS is a 2 uA source with
100 Mohm beside it, each output carries 10 pF, and decks that measure offset or ripple run with
reltol = 1e-4. The start-up and gain decks use ngspice's KLU solver with a 200 ns step limit, which
took a start-up run from 17 minutes to about 8 and moved its figures by less than 0.2 uV of offset
and 0.03 mV of ripple against a 50 ns step. The null run (no mismatch, code 16, RRL on) reads
0.0129 uV at reltol = 1e-4 and 0.0099 uV at 1e-5 with the 200 ns step (runs/review/null.txt), under 0.5 uV and 0.003 uV apart. The part after the bridge step stays at 1.5 ms, because at the slow corners the
filters' corner falls to 780 Hz and a 1.2 ms tail read the step gain up to 0.1 dB high.

The whole brochop run took 1769 s of spec and about 45 minutes of CI wall time on 8 cores, with start-up runs of about 8 to 10 minutes each. .ci/run prints the sum of all run times under build/signoff (fault copies not included) beside its wall time and core count; the sum was not recorded for this run because its make stopped at the failing configuration before printing it, so the 150 CPU-minute budget is not yet shown.

## Repository

| Folder | Contents |
|---|---|
| circuit/ | one SPICE subcircuit a file; readout.spice and brochop.spice are the top levels, rrl_core.spice the drawn core |
| layout/ | rrl_core.tcl, the Magic script of the core |
| benches/ | ngspice decks, with block benches in benches/blocks/ |
| measure/ | Python measurements |
| rtl/, tb/ | trim_sar and its d_cosim wrapper |
| signoff/ | the sign-off configurations, the locked limits and the pending list |
| review/ | the crossing corners for the review runs |
| runs/review/ | recorded review runs |
| doc/ | design review, review results and figures |
| notes/ | design failures met on the way, each with its cause and fix |
| tests/ | pytest tests, with our own inputs in tests/cases/ and the planted faults in tests/faults/ |
