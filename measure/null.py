"""OTA offset against the DAC's half-span, by the null method.

With the choppers held, the bench sweeps the bridge input for DAC codes 0 and 31 and the output
crosses zero once in each sweep. The offset is minus the mean of the two nulls and the half-span
is half their difference, so the amplifier is only read in its linear range."""

import os
import sys

from .waveform import MeasureError, crossing, environment_folder, read_table, report


def measure(code0, code31):
    null0 = crossing(code0["input"], code0["out"])
    null31 = crossing(code31["input"], code31["out"])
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
