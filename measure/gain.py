"""Gain at 10 Hz, bridge to filter output, at each gain setting: the CH2 step over the bridge
step, times the filters' own 10 Hz gain.

The filters' gain does not depend on the setting, so the bench reads the chopped amplifier at
the CH2 output, whole chopping periods on either side of the bridge step, and takes the filter
pair's gain at 10 Hz from an .ac run of a separate pair in the same deck. The product is the
gain from the bridge to the filter outputs, with no filter left to settle."""

import argparse
import os
import sys

import numpy as np

from .waveform import MeasureError, environment_folder, read_table, report, to_db, window_mean

PERIOD = 1 / 32e3
WINDOW = 4  # whole chopping periods averaged on each side of the step
SETTLE = 2  # periods left out after the step, for the RRL's kick
SETTINGS = (40, 46, 54, 60)
TOLERANCE = 1e-3  # share of the CH2 step that the last two periods may still move


def step_time(t, bridge):
    middle = (bridge.max() + bridge.min()) / 2
    above = bridge > middle
    edges = np.nonzero(above[1:] != above[:-1])[0]
    if len(edges) != 1:
        raise MeasureError(f"the bridge must step once, and it crosses its midpoint {len(edges)} times")
    return float(t[edges[0] + 1])


def ch2_gain(data):
    """CH2 step over bridge step, and how far the CH2 mean still moves after the step."""
    missing = [name for name in ("time", "ch2", "bridge") if name not in data]
    if missing:
        raise MeasureError(f"the record has no {', '.join(missing)} column")
    t, ch2, bridge = data["time"], data["ch2"], data["bridge"]
    step = step_time(t, bridge)
    # both windows end a whole number of chopping periods apart, an eighth of a period before the
    # step and as late after it as the record allows
    before_end = step - PERIOD / 8
    if before_end - WINDOW * PERIOD < t[0]:
        raise MeasureError("the record holds too little before the step")
    after_end = before_end + np.floor((t[-1] - before_end) / PERIOD + 1e-6) * PERIOD
    if after_end - WINDOW * PERIOD < step + SETTLE * PERIOD:
        raise MeasureError(f"the record holds {(t[-1] - step) * 1e6:.0f} us after the step, {WINDOW + SETTLE} periods needed")
    bridge_change = window_mean(t, bridge, after_end - WINDOW * PERIOD, after_end) - window_mean(t, bridge, before_end - WINDOW * PERIOD, before_end)
    if abs(bridge_change) < 1e-5:
        raise MeasureError("the bridge does not step between the two windows")
    before = window_mean(t, ch2, before_end - WINDOW * PERIOD, before_end)
    after = window_mean(t, ch2, after_end - WINDOW * PERIOD, after_end)
    change = after - before
    if change == 0:
        raise MeasureError("CH2 does not move with the bridge")
    last = [window_mean(t, ch2, after_end - (k + 1) * PERIOD, after_end - k * PERIOD) for k in range(2)]
    drift = abs(last[0] - last[1]) / abs(change)
    return change / bridge_change, drift


def filter_gain(path):
    data = read_table(path)
    if "frequency" not in data or "filter_gain" not in data:
        raise MeasureError(f"{path} must hold frequency and filter_gain columns")
    at = np.nonzero(np.abs(data["frequency"] - 10) < 1e-6)[0]
    if len(at) != 1:
        raise MeasureError(f"{path} must hold one row at 10 Hz")
    value = float(data["filter_gain"][at[0]])
    if not 0.9 < value < 1.1:
        raise MeasureError(f"the filter pair's 10 Hz gain reads {value:g}, not near 1")
    return value


def measure(folder, settings=SETTINGS):
    """Figures of a run folder: gain_db at 40 dB, gain_46_db and so on, each with its CH2 part."""
    figures = {"filter_gain_db": to_db(filter_gain(os.path.join(folder, "gain_filter.dat")))}
    for setting in settings:
        gain, drift = ch2_gain(read_table(os.path.join(folder, f"gain_{setting}.dat")))
        if drift > TOLERANCE:
            raise MeasureError(f"at {setting} dB the CH2 mean still moves {drift * 100:.3f}% of the step a period, {TOLERANCE * 100:g}% allowed")
        name = "" if setting == 40 else f"_{setting}"
        figures[f"ch2_gain{name}_db"] = to_db(gain)
        figures[f"gain{name}_db"] = to_db(gain) + figures["filter_gain_db"]
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?", help="run folder (default: SIGNOFF_DIR)")
    arguments = parser.parse_args(argv)
    try:
        report(measure(arguments.folder or environment_folder()))
    except MeasureError as error:
        print(f"error: gain measure: {error}")
        sys.exit(1)


if __name__ == "__main__":
    main()
