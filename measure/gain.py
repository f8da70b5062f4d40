"""Gain of the readout from the bridge step of the gain bench."""

import os
import sys

from .waveform import MeasureError, environment_folder, read_table, report, step_gain, to_db

PERIOD = 1 / 32e3
PERIODS = 10


def measure(data):
    t = data["time"]
    bridge = data["bridge"]
    middle = (bridge.max() + bridge.min()) / 2
    above = bridge > middle
    edges = [index for index in range(1, len(t)) if above[index] != above[index - 1]]
    if not edges:
        raise MeasureError("the bridge does not step")
    step_time = t[edges[-1]]
    return {"gain_db": to_db(step_gain(t, data["bridge"], data["out"], step_time - PERIOD / 8, t[-1], PERIODS * PERIOD))}


def main():
    try:
        report(measure(read_table(os.path.join(environment_folder(), "gain.dat"))))
    except MeasureError as error:
        print(f"error: gain measure: {error}")
        sys.exit(1)


if __name__ == "__main__":
    main()
