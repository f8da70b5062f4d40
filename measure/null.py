"""OTA offset against the DAC's half-span, by the null method.

With the choppers held, the bench ramps the bridge input for DAC codes 0 and 31 and the output
crosses zero once in each ramp. The offset is minus the mean of the two nulls and the half-span
is half their difference, so the amplifier is only read in its linear range."""

import os
import sys

import numpy as np

from .waveform import MeasureError, crossing, environment_folder, read_table, report


# output either side of a null; farther out, the two points straddle a jump, not the linear range
STRADDLE_V = 0.5
# A ramp of +/-40 mV takes a working amplifier across 2.5 V or more. An output that moves less has
# lost its common mode (both outputs at a rail), even where it still crosses zero once.
SPAN_V = 2.0


def null(sweep):
    x, y = np.asarray(sweep["input"], dtype=float), np.asarray(sweep["out"], dtype=float)
    span = float(np.ptp(y)) if len(y) else 0.0
    if span < SPAN_V:
        raise MeasureError(f"the output spans only {span:.3f} V over the ramp, so the amplifier's common mode has latched")
    value = crossing(x, y)
    nearest = np.argsort(np.abs(x - value))[:2]
    if np.any(np.abs(y[nearest]) > STRADDLE_V):
        raise MeasureError(f"the output jumps across zero near {value * 1e3:.3f} mV of input instead of passing through it")
    return value


def measure(code0, code31):
    null0 = null(code0)
    null31 = null(code31)
    half_span = abs(null0 - null31) / 2
    if half_span == 0:
        raise MeasureError("codes 0 and 31 null at the same input, so the DAC does nothing")
    offset = -(null0 + null31) / 2
    return {
        "offset_mv": offset * 1e3,
        "half_span_mv": half_span * 1e3,
        "offset_span_pct": abs(offset) / half_span * 100,
    }


def main():
    try:
        folder = environment_folder()
        report(measure(read_table(os.path.join(folder, "null0.dat")), read_table(os.path.join(folder, "null31.dat"))))
    except MeasureError as error:
        print(f"error: null measure: {error}")
        sys.exit(1)


if __name__ == "__main__":
    main()
