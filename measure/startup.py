"""Figures of the start-up transient: offset, ripple, supply current, step gain, trim code."""

import os
import sys

import numpy as np

from .waveform import MeasureError, environment_folder, environment_supply, fourier_amplitude, read_table, report, step_gain, to_db, window_mean

CHOP_HZ = 32e3
PERIOD = 1 / CHOP_HZ
WINDOW_END = 3e-3  # after EN
PERIODS = 10
STEP_SETTLE = 1.5e-3  # bridge step to the end of the run
LEVEL = 0.5  # share of the supply that a logic pin must pass


def rising_edge(t, y, threshold):
    above = np.nonzero(y > threshold)[0]
    if len(above) == 0 or above[0] == 0:
        raise MeasureError("EN never rises during the run")
    return float(t[above[0]])


def code_at(data, index, threshold):
    return sum(int(data[f"code{bit}"][index] > threshold) << bit for bit in range(5))


def ideal_code(data, threshold, gain):
    """The DAC code that nulls the OTA offset, from the amplifier output at each code of the search.

    While CH1 shorts the input, the amplifier output inside the choppers is the gain times the OTA
    offset plus the DAC's, and the DAC's share is linear in the code, so a straight line through
    the code steps of this same sample gives the code where the sum is zero."""
    t, short = data["time"], data["short"] > threshold
    codes = np.array([code_at(data, i, threshold) for i in range(len(t))])
    points, start = [], 0
    for index in range(1, len(t) + 1):
        if index == len(t) or codes[index] != codes[start] or short[index] != short[start]:
            stop_time = t[index - 1]
            begin = stop_time - PERIOD
            if short[start] and begin >= t[start] and data["en"][start] > threshold:
                points.append((codes[start], window_mean(t, data["amp"], begin, stop_time) / gain))
            start = index
    if len({code for code, _ in points}) < 2:
        raise MeasureError("the search held fewer than two codes for a whole period, so the DAC step is unknown")
    slope, intercept = np.polyfit(*np.array(points).T, 1)
    if slope == 0:
        raise MeasureError("the amplifier output does not move with the DAC code")
    return -intercept / slope, slope


def measure(data, vdd):
    threshold = LEVEL * vdd
    t = data["time"]
    enabled = rising_edge(t, data["en"], threshold)
    stop = enabled + WINDOW_END
    start = stop - PERIODS * PERIOD
    if t[-1] < stop + STEP_SETTLE - PERIOD / 100:
        raise MeasureError("the run ends before the bridge step has settled")
    gain = step_gain(t, data["bridge"], data["out"], stop, t[-1], PERIODS * PERIOD)
    # offsets are referred by the amplifier gain of this same run, from the CH2 step
    ch2_gain = step_gain(t, data["bridge"], data["ch2"], stop, t[-1], PERIODS * PERIOD)
    if not ch2_gain > 0:
        raise MeasureError(f"the CH2 output moves {ch2_gain:g} times the bridge step, so no offset can be referred")
    out_before = window_mean(t, data["out"], start, stop)
    ch2_mean = window_mean(t, data["ch2"], start, stop)
    index = int(np.searchsorted(t, stop))
    code, lsb = ideal_code(data, threshold, ch2_gain)
    return {
        "offset_uv": ch2_mean / ch2_gain * 1e6,
        "ripple_mv": fourier_amplitude(t, data["ch2"], CHOP_HZ, start, PERIODS) * 1e3,
        "idd_ua": window_mean(t, data["idd"], start, stop) * 1e6,
        "step_gain_db": to_db(gain),
        "ch2_gain_db": to_db(ch2_gain),
        "filter_offset_uv": (out_before - ch2_mean) / ch2_gain * 1e6,
        "trim_code": code_at(data, index, threshold),
        "ideal_code": code,
        "dac_step_uv": lsb * 1e6,
    }


def main():
    try:
        report(measure(read_table(os.path.join(environment_folder(), "startup.dat")), environment_supply()))
    except MeasureError as error:
        print(f"error: startup measure: {error}")
        sys.exit(1)


if __name__ == "__main__":
    main()
