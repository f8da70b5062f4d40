"""Offset and ripple at 60 dB after a gain change: the trim runs at 40 dB at enable, the gain pins
move to 60 dB after DONE, and ten chopping periods from 1 ms after the switch are read at CH2.
The offset is referred to the input by the CH2 gain of the same run, from the bridge step that
follows the window."""

import os
import sys

from .gain import ch2_gain, step_time
from .startup import CHOP_HZ, LEVEL, PERIOD, PERIODS, code_at, rising_edge
from .waveform import MeasureError, environment_folder, environment_supply, fourier_amplitude, read_table, report, to_db, window_mean

SETTLE = 1e-3  # switch to the start of the window


def measure(data, vdd):
    missing = [name for name in ("time", "ch2", "bridge", "en", "gain_pin", "done") if name not in data]
    if missing:
        raise MeasureError(f"the record has no {', '.join(missing)} column")
    threshold = LEVEL * vdd
    t = data["time"]
    enabled = rising_edge(t, data["en"], threshold)
    switched = rising_edge(t, data["gain_pin"], threshold)
    done = rising_edge(t, data["done"], threshold)
    if not enabled < done < switched:
        raise MeasureError(f"DONE must rise between EN ({enabled * 1e6:.1f} us) and the gain switch ({switched * 1e6:.1f} us), it rose at {done * 1e6:.1f} us")
    start = switched + SETTLE
    stop = start + PERIODS * PERIOD
    gain, _ = ch2_gain(data)
    if step_time(t, data["bridge"]) < stop:
        raise MeasureError("the bridge steps inside the offset window")
    return {
        "offset_uv": window_mean(t, data["ch2"], start, stop) / gain * 1e6,
        "ripple_mv": fourier_amplitude(t, data["ch2"], CHOP_HZ, start, PERIODS) * 1e3,
        "ch2_gain_db": to_db(gain),
        "trim_code": code_at(data, int(t.searchsorted(switched)), threshold),
    }


def main():
    try:
        report(measure(read_table(os.path.join(environment_folder(), "gain_change.dat")), environment_supply()))
    except MeasureError as error:
        print(f"error: gain_change measure: {error}")
        sys.exit(1)


if __name__ == "__main__":
    main()
