"""Gain of the readout from the bridge step of the gain bench, read once the filters have settled."""

import argparse
import os
import sys

import numpy as np

from .waveform import MeasureError, environment_folder, read_table, report, to_db, window_mean

PERIOD = 1 / 32e3
WINDOW = 4  # chopping periods averaged on each side of the step
SPAN = 8  # chopping periods looked at up to the end of each window
TOLERANCE = 5e-4  # share of the output step
FILTER_HZ = np.linspace(600, 1600, 11)  # Sallen-Key corners to allow for, with margin


def step_time(t, bridge):
    middle = (bridge.max() + bridge.min()) / 2
    above = bridge > middle
    edges = np.nonzero(above[1:] != above[:-1])[0]
    if len(edges) != 1:
        raise MeasureError(f"the bridge must step once, and it crosses its midpoint {len(edges)} times")
    return float(t[edges[0] + 1])


def residual(t, out, end):
    """Window mean ending at `end`, and how far the output may still move from it."""
    final = window_mean(t, out, end - WINDOW * PERIOD, end)
    centres = end - PERIOD * (np.arange(SPAN) + 0.5)
    means = np.array([window_mean(t, out, centre - PERIOD / 2, centre + PERIOD / 2) for centre in centres])
    drift = np.max(np.abs(means - final))

    # A filter caught at a turning point of its ringing holds still for a while, so a flat stretch
    # alone does not show that it has settled. From the slope and curvature at the window we also
    # work out the offset from its final value that a Butterworth second-order low-pass would need,
    # y'' + sqrt(2) w y' + w^2 (y - final) = 0, for any corner in FILTER_HZ, and keep the larger.
    fit = np.polyfit((centres - (end - WINDOW * PERIOD / 2)) / PERIOD, means, 3)
    slope = np.polyval(np.polyder(fit, 1), 0) / PERIOD
    curvature = np.polyval(np.polyder(fit, 2), 0) / PERIOD**2
    omega = 2 * np.pi * FILTER_HZ
    ringing = np.max(np.abs(curvature + np.sqrt(2) * omega * slope) / omega**2)
    return max(drift, ringing), final


def reading(data, after=None):
    """Gain and settling of the step, with the second window ending `after` seconds past the step
    or at the end of the record."""
    missing = [name for name in ("time", "bridge", "out") if name not in data]
    if missing:
        raise MeasureError(f"the record has no {', '.join(missing)} column")
    t, bridge, out = data["time"], data["bridge"], data["out"]
    step = step_time(t, bridge)
    before_end = step - PERIOD / 8
    after_end = t[-1] if after is None else step + after
    if before_end - SPAN * PERIOD < t[0]:
        raise MeasureError(f"the record holds {(step - t[0]) * 1e6:.0f} us before the step, and {SPAN} periods are needed")
    if after_end - SPAN * PERIOD < step or after_end > t[-1]:
        raise MeasureError(f"a window ending {(after_end - step) * 1e6:.0f} us after the step is not inside the record")
    bridge_change = window_mean(t, bridge, after_end - WINDOW * PERIOD, after_end) - window_mean(t, bridge, before_end - WINDOW * PERIOD, before_end)
    if abs(bridge_change) < 1e-5:
        raise MeasureError("the bridge does not step between the two windows")
    residual_before, out_before = residual(t, out, before_end)
    residual_after, out_after = residual(t, out, after_end)
    out_change = out_after - out_before
    if out_change == 0:
        raise MeasureError("the output does not move with the bridge")
    return {
        "gain_db": to_db(out_change / bridge_change),
        "residual_before_pct": residual_before / abs(out_change) * 100,
        "residual_after_pct": residual_after / abs(out_change) * 100,
        "read_after_us": (after_end - step) * 1e6,
    }


def measure(data):
    figures = reading(data)
    for side in ("before", "after"):
        if figures[f"residual_{side}_pct"] > TOLERANCE * 100:
            raise MeasureError(
                f"the output is still moving {side} the step: it may move {figures[f'residual_{side}_pct']:.3f}% "
                f"of the step from its reading, {TOLERANCE * 100:g}% allowed"
            )
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("table", nargs="?", help="gain.dat of a run (default: the run folder in SIGNOFF_DIR)")
    parser.add_argument("--after", type=float, help="read this many seconds after the step, with no settling check")
    arguments = parser.parse_args(argv)
    try:
        path = arguments.table or os.path.join(environment_folder(), "gain.dat")
        data = read_table(path)
        report(measure(data) if arguments.after is None else reading(data, arguments.after))
    except MeasureError as error:
        print(f"error: gain measure: {error}")
        sys.exit(1)


if __name__ == "__main__":
    main()
