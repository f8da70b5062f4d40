# Block benches at the crossing corners

Every block bench except amp_tb and dac_tb was run once at the five corners of review/crossings.toml, and the runs are recorded in runs/review/crossings.txt. Two benches gave no usable figure at one crossing each, although the blocks themselves work there.

## What failed

integrator_tb at ff_cold_high gave no figures, because `meas tran td when vod=0.95` found nothing. opamp2_tb at fs_hot printed pm_deg = 413.82, with phase_ugf = 233.82 deg.

## Cause

With high passives the integration time constant is 103 us instead of 57 to 65 us, so the differential output reaches only 0.82 V by the end of the ramp at 1.72 ms and never 0.95 V. The same happens at the locked corners ss_hot and ss_cold, which also have high passives. The integrator itself is fine: tau_over_rc is 1.010, against 1.014 to 1.015 at the other crossings.

opamp2_tb refers its phase to a fixed origin, and at fs_hot the phase at the crossover came out one turn up. The margin is 233.82 - 360 + 180 = 53.8 deg, the same as at ss_hot_low (53.8 deg) and ff_hot (54.2 deg).

## Fix

None in the circuits. The integrator bench needs a longer ramp (or a lower td level) for high passives, and opamp2_tb needs the wrapped margin that measure.stability uses. Both benches belong to their blocks and are left as they are here.
