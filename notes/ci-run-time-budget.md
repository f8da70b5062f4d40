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
