# CI run-time sum over 150 run-minutes

## What failed

The sum of run times that .ci/run prints (each run folder from its deck to its last file, planted-fault runs included) read 157.9 run-minutes on 8 cores, against 150 asked, with the start-up runs at 80.6 of it. The same tt start-up run took 6.2 minutes alone and 7.7 to 12.7 minutes among the eight simulations that signoff ran at once.

## Cause

On this machine parallel ngspice runs slow each other down far more than their count of cores suggests: the tt start-up run took 7.0 minutes beside one other run and 8.5 minutes among four. The sum counts each run's own time, so the parallelism of the sign-off sets a good part of it. The CI budget is set for a two-core machine, where two runs share the cores.

## Attempts

1. `make signoff` runs `signoff run -j 4` (at most four at once). The CI run that measured it had up to three more simulations of the gain-step work beside it, so it is no measure of the change: 158.7 run-minutes, start-up 75.4 (9.4 minutes a run).
2. `make signoff` runs at most two at once (JOBS, the smaller of nproc and 2), as the two-core machine would; and the benches added with the gain steps are kept short: the gain bench reads every setting at CH2 with the filters' own 10 Hz gain from .ac (2 ms of transient a corner, against 3.44 ms for 40 dB alone before), 60 dB has its own stability bench so its planted fault reruns three broken copies, not seven, and the settings after 40 dB read eight periods before their step and seven after. CI on a clean clone with an empty HOME: both configurations SIGNOFF PASS, 217.9 run-minutes in 132 runs and 108 min 54 s of wall time on 8 cores. The start-up runs took 10.0 to 12.6 min each with one other run beside them (89.9 in all), the two gain-change runs 32.1, gain 15.2 (18.5 for 40 dB alone before), noise 14.4, dac_temperature 10.6, core_ripple 10.0, ota_offset 8.0, the four planted faults 20.5, stability 3.7, stability_gain 2.3, stability_60 2.1. Missed by 68 run-minutes.

## What the second attempt shows

The readout with the gain steps simulates much more slowly than before: the start-up run at two at once took 10.0 to 12.6 min against 7.0 min for the old circuit with one other run beside it. A 40 dB gain run with the Miller switches replaced by wires ran 10% faster, and one with rrl_atten replaced by wires 6% faster, so neither explains it alone; the cause is open. With two at once the wall time, 109 min, also came too near the CI's two hours, so `make signoff` now runs four at once again (JOBS=2 still gives the two-core figure). A third attempt has not been made: it needs the cause of the slower transients first.

## Profile of the slower start-up run

The tt start-up run of the last CI run and the same run on the circuit before the gain steps, side by side (two at once) with `rusage all`: 89,887 against 88,277 time points, so the step control is not the cause; 361,651 against 305,582 Newton iterations (+18%); device load 434 s against 295 s (+47%, about +25% per iteration); matrix factor 93 s against 66 s. In all 612 s against 428 s of user time. The new devices (gain_ctl, the gain pin buffers, the Miller and shunt switches, rrl_atten) cost a quarter more load per iteration, and something in them takes more iterations a step. Finding which (the lvt gates working near mid-rail are the first suspects) is the next attempt.

## Third attempt

The extra iterations came from the trim logic's output bridges, not from the new devices
(notes/trim-logic-bridge-iterations.md): the XSPICE dac_bridge outputs drove the readout's nets
directly, and with that drive ngspice took two to three times the Newton iterations per step once
the RRL ran, most of all at 60 dB. The bridges now drive nodes of their own, copied onto the nets by
unity voltage-controlled sources; the figures did not move. Beside it:

- the noise bench found each code's null with a .dc sweep in 2 mV steps, and every point of that
  sweep falls back to gmin stepping; it now takes 6 mV steps, inside the output's linear range
  of about 14 mV on either side of the null, and the residual check at the null stays. The ss_hot
  run read the same noise to six digits (0.370803 uVrms, 0.350593, 0.345156, 0.344541) in 6.4
  minutes of the CI run against 14.4 in the one before;
- gm_outputs_crossed and amp_miller_undersized are aimed at rrl_stability_46 and ota_stability_46,
  whose bench takes about two thirds of the time of the 40 dB stability bench; on patched copies at
  tt they read -180 deg and 34.8 deg;
- `make signoff` runs two simulations at once again.

Two more things seen while measuring. signoff runs ngspice with its own .spiceinit, which sets
`ngbehavior=hsa`; the same 1.35 ms of start-up took 238 s under it against 178 s without it, with
the same iterations (91,330 and 91,280), and a noise deck's operating point took about ten times
as long. And this machine's speed varies from run to run by more than the contention between
runs: the tt start-up pair with identical figures took 9.5 minutes among four simulations at one
time and 13.0 to 13.8 minutes among two or three at another.

Result: CI on a clean clone with an empty HOME, both configurations SIGNOFF PASS with the figures
of the run before to within 0.005 uV of start-up offset (-0.155 to +0.128 uV against -0.160 to
+0.124), and 0.05 uV and 0.03 mV in the gain-change runs (-0.032 to -0.010 uV and 0.58 to 3.34 mV
against -0.016 to +0.033 uV and 0.60 to 3.31 mV); start-up ripple 0.22 to 1.28 mV, gain at 60 dB
59.92 to 60.29 dB and noise 0.3708 uVrms as before; 181.2 run-minutes in 132 runs and 94 min 45 s
of wall time on 8 cores, against 217.9 and 108 min 54 s before:

| Runs | Run-minutes, second attempt | Run-minutes, third attempt |
|---|---|---|
| startup, 8 runs | 89.9 | 88.3 (8.5 to 14.2 a run) |
| gain_change, 2 runs | 32.1 | 10.8 |
| gain, 4 runs | 15.2 | 16.2 |
| noise | 14.4 | 6.4 |
| planted faults of brochop | 20.5 | 14.5 |
| core_ripple, 8 runs | 10.0 | 11.5 |
| dac_temperature | 10.6 | 10.0 |
| ota_offset, 80 runs | 8.0 | 8.9 |
| model, stability, stability_gain, stability_60, logic_bench, logic_flow | 17.0 | 14.7 |

The start-up runs did not fall as the first 1.35 ms of the profile did: the two tt runs took 14.2
and 13.9 minutes, the other six 8.5 to 11.1; the tt pair ran first, and why it ran slower than the
others was not traced (the machine's speed varied as much before, above). The eight start-up transients of the locked rows (every corner, two
seeds, to the end of the window that reads offset and ripple) take half of the budget by themselves,
at 11 minutes a run on this machine; with them alone at 88 run-minutes, the rest would have to fit
in 62. The budget is missed by 31 run-minutes after three attempts and stays in signoff/pending
with this figure. Levers measured and not applied: xtrtol 14 in the start-up deck cut its
iterations by 19% over the first 1.35 ms at tt and 25 by 34%, but it loosens the time-step
control of the very runs that read offset in tenths of a microvolt, and would need every start-up
figure at every corner compared against trtol 7 first.

A second CI run on a clean clone, of the commit that only added the datasheet curves at the four
gain settings and moved the reading of the supply voltage into one function of the measures (the
same simulations, and the same figures to the last digit), took 157.5 run-minutes and 83 min 8 s:
start-up 77.8 (8.9 to 10.3 min a run), gain 14.2, planted faults 11.4, core_ripple 9.0,
gain_change 8.7, dac_temperature 8.7, ota_offset 8.4, noise 5.7 and the six short ones 13.4. So
the machine's speed alone moved the sum by 15% between two runs an hour apart. The best figure,
157.5, is 7.5 run-minutes over the budget; it stands in signoff/pending.
