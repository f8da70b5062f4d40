"""OTA offset against the DAC's half-span, by the null method.

With the choppers held, the bench ramps the bridge input for DAC codes 0 and 31 and the output
crosses zero once in each ramp. The offset is minus the mean of the two nulls and the half-span
is half their difference, so the amplifier is only read in its linear range. The CMFB sinks'
headroom (vds - vdsat) is read at each null, and the smallest is reported."""

import os
import sys

import numpy as np

from .waveform import MeasureError, at_point, crossing_point, environment_folder, read_table, report


# output either side of a null; farther out, the two points straddle a jump, not the linear range
STRADDLE_V = 0.5
# A ramp of +/-40 mV takes a working amplifier across 2.5 V or more. An output that moves less has
# lost its common mode (both outputs at a rail), even where it still crosses zero once.
SPAN_V = 2.0
# end of the bench's hold, where its input ramp starts
RAMP_START_S = 50e-6


def null(sweep):
    """Input at the null, and the smaller CMFB sink headroom there."""
    for name in ("time", "input", "out", "cmfb_p", "cmfb_n"):
        if name not in sweep:
            raise MeasureError(f"the ramp has no {name} column")
    x, y = np.asarray(sweep["input"], dtype=float), np.asarray(sweep["out"], dtype=float)
    # Only the ramp counts. The operating point at t = 0 can be an unstable equilibrium with the
    # output near zero, which the amplifier leaves within a few microseconds of the hold.
    ramp = np.nonzero(np.asarray(sweep["time"], dtype=float) >= RAMP_START_S)[0]
    if len(ramp) < 2:
        raise MeasureError(f"the record ends before the ramp starts at {RAMP_START_S * 1e6:g} us")
    start = int(ramp[0])
    x, y = x[start:], y[start:]
    headroom = {name: np.asarray(sweep[name], dtype=float)[start:] for name in ("cmfb_p", "cmfb_n")}
    span = float(np.ptp(y)) if len(y) else 0.0
    if span < SPAN_V:
        raise MeasureError(f"the output spans only {span:.3f} V over the ramp, so the amplifier's common mode has latched")
    point = crossing_point(x, y)
    index = point[0]
    if np.any(np.abs(y[index:index + 2]) > STRADDLE_V):
        raise MeasureError(f"the output jumps across zero near {at_point(x, point) * 1e3:.3f} mV of input instead of passing through it")
    smallest = min(at_point(headroom["cmfb_p"], point), at_point(headroom["cmfb_n"], point))
    return at_point(x, point), smallest


def measure(code0, code31):
    null0, headroom0 = null(code0)
    null31, headroom31 = null(code31)
    half_span = abs(null0 - null31) / 2
    if half_span == 0:
        raise MeasureError("codes 0 and 31 null at the same input, so the DAC does nothing")
    offset = -(null0 + null31) / 2
    return {
        "offset_mv": offset * 1e3,
        "half_span_mv": half_span * 1e3,
        "offset_span_pct": abs(offset) / half_span * 100,
        "cmfb_headroom_mv": min(headroom0, headroom31) * 1e3,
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
