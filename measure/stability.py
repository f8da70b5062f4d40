"""Phase margins of the stability bench, from each loop's return ratio against frequency."""

import argparse
import math
import os
import sys

import numpy as np

from .waveform import MeasureError, environment_folder, read_table, report

LOOPS = ("ota", "ota_cmfb", "integrator", "integrator_cmfb", "rrl", "filter")
# A loop of the right sign reads a real, positive gain above 1 at the bottom of the sweep. Every
# loop of the bench is within 3 deg of zero at 1 mHz, and a swapped sign reads 180 deg.
SIGN_TOLERANCE_DEG = 20
# The filter loop is measured on a copy of sallen_key, which the bench also closes beside the
# cell. Both must agree wherever the response is above -60 dB.
COPY_TOLERANCE = 1e-3
COPY_FLOOR = 1e-3
# A loop that is not negative feedback at low frequency has no phase margin. It is printed as
# this figure, so that its row fails on a number rather than on a missing value.
NO_MARGIN_DEG = -180.0


class NotNegativeFeedback(MeasureError):
    """The loop gain at the bottom of the sweep is not a real gain above 1."""


def wrap_degrees(phase):
    """Phase in degrees, wrapped into (-180, 180]."""
    wrapped = np.mod(np.asarray(phase, dtype=float) + 180, 360) - 180
    return np.where(wrapped == -180, 180.0, wrapped)


def margins(frequency, ratio):
    """Every 0 dB crossing of the return ratio as (frequency, phase margin), in sweep order."""
    frequency, ratio = np.asarray(frequency, dtype=float), np.asarray(ratio, dtype=complex)
    if frequency.ndim != 1 or frequency.shape != ratio.shape or len(frequency) < 2:
        raise MeasureError("frequency and return ratio must be equal vectors of two points or more")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise MeasureError("frequency must be positive and rise")
    if not np.all(np.isfinite(ratio)) or np.any(ratio == 0):
        raise MeasureError("the return ratio holds a zero or a value that is not finite")

    low_phase = math.degrees(np.angle(ratio[0]))
    if abs(ratio[0]) <= 1 or abs(low_phase) > SIGN_TOLERANCE_DEG:
        raise NotNegativeFeedback(
            f"at {frequency[0]:g} Hz the loop gain is {abs(ratio[0]):.3g} at {low_phase:.1f} deg, where negative "
            f"feedback needs a gain above 1 within {SIGN_TOLERANCE_DEG} deg of 0"
        )

    gain_db = 20 * np.log10(np.abs(ratio))
    phase = np.degrees(np.angle(ratio))
    found = []
    for index in np.nonzero((gain_db[:-1] > 0) != (gain_db[1:] > 0))[0]:
        share = gain_db[index] / (gain_db[index] - gain_db[index + 1])
        log_frequency = np.log10(frequency[index]) + share * np.log10(frequency[index + 1] / frequency[index])
        step = wrap_degrees(phase[index + 1] - phase[index])
        crossing_phase = wrap_degrees(phase[index] + share * step)
        found.append((float(10**log_frequency), float(180 - abs(crossing_phase))))
    return found


def worst_margin(frequency, ratio):
    found = margins(frequency, ratio)
    if not found:
        raise MeasureError(f"the loop gain never crosses 0 dB between {frequency[0]:g} and {frequency[-1]:g} Hz")
    if abs(ratio[-1]) >= 1:
        raise MeasureError(f"the loop gain is back to {abs(ratio[-1]):.3g} at {frequency[-1]:g} Hz, the top of the sweep")
    return min(found, key=lambda crossing: crossing[1])


def check_copy(frequency, cell, copy):
    """Fail unless the closed copy of the filter answers as the cell does."""
    cell, copy = np.asarray(cell, dtype=complex), np.asarray(copy, dtype=complex)
    if cell.shape != copy.shape or cell.shape != np.shape(frequency):
        raise MeasureError("the cell and copy responses must be equal vectors")
    compared = np.abs(cell) > COPY_FLOOR
    if not np.any(compared):
        raise MeasureError("the filter cell's response never rises above -60 dB")
    departure = np.abs(copy[compared] / cell[compared] - 1)
    worst = int(np.argmax(departure))
    if departure[worst] > COPY_TOLERANCE:
        raise MeasureError(
            f"the bench's copy of sallen_key departs from the cell by {100 * departure[worst]:.3g}% "
            f"at {np.asarray(frequency)[compared][worst]:g} Hz"
        )


def read_columns(path, names):
    data = read_table(path)
    missing = [name for name in names if name not in data]
    if missing:
        raise MeasureError(f"{path} has no column {', '.join(missing)}")
    return [data[name] for name in names]


def read_loop(path):
    frequency, real, imaginary = read_columns(path, ("frequency", "t_re", "t_im"))
    return frequency, real + 1j * imaginary


def read_copy(path):
    frequency, *parts = read_columns(path, ("frequency", "cell_re", "cell_im", "copy_re", "copy_im"))
    return frequency, parts[0] + 1j * parts[1], parts[2] + 1j * parts[3]


def from_floor(frequency, ratio, floor):
    """The part of a sweep at or above floor hertz."""
    keep = np.asarray(frequency) >= floor
    if keep.sum() < 2:
        raise MeasureError(f"fewer than two points of the sweep lie at or above {floor:g} Hz")
    return np.asarray(frequency)[keep], np.asarray(ratio)[keep]


def measure(folder, loops=LOOPS, floors=None):
    """Worst margin and its crossover of every loop, and the errors of those that can't be measured.
    floors names loops that are judged only from a given frequency up."""
    figures, errors, notes = {}, [], []
    floors = floors or {}
    for loop in loops:
        path = os.path.join(folder, f"stability_{loop}.dat")
        try:
            if loop == "filter":
                check_copy(*read_copy(os.path.join(folder, "stability_filter_cell.dat")))
            frequency, ratio = read_loop(path)
            if loop in floors:
                frequency, ratio = from_floor(frequency, ratio, floors[loop])
            frequency, margin = worst_margin(frequency, ratio)
        except NotNegativeFeedback as error:
            figures[f"{loop}_pm_deg"] = NO_MARGIN_DEG
            notes.append(f"{loop}: {error}, so it has no phase margin and {NO_MARGIN_DEG:g} deg is printed")
            continue
        except MeasureError as error:
            errors.append(f"{loop}: {error}")
            continue
        figures[f"{loop}_pm_deg"] = margin
        figures[f"{loop}_crossover_hz"] = frequency
    return figures, errors, notes


def parse_arguments(argv):
    """Loop names from '--loops a,b,c' (or the stability bench's own list), and from
    '--from loop=HZ,...' the loops that are judged only from that frequency up."""
    parser = argparse.ArgumentParser(prog="python3 -m measure.stability", add_help=False, allow_abbrev=False)
    parser.add_argument("--loops")
    parser.add_argument("--from", dest="floors")
    try:
        arguments, rest = parser.parse_known_args(argv)
    except SystemExit:
        raise MeasureError("usage: python3 -m measure.stability [--loops NAME,...] [--from NAME=HZ,...]") from None
    if rest:
        raise MeasureError(f"unknown arguments: {' '.join(rest)}")
    loops = LOOPS
    if arguments.loops is not None:
        loops = tuple(arguments.loops.split(","))
        bad = [loop for loop in loops if not loop or not all(c.isalnum() or c == "_" for c in loop)]
        if bad:
            raise MeasureError(f"loop names are letters, digits and underscores: {', '.join(map(repr, bad))}")
    floors = {}
    if arguments.floors is not None:
        for item in arguments.floors.split(","):
            name, _, value = item.partition("=")
            if name not in loops:
                raise MeasureError(f"--from names {name!r}, which is not a loop of this run")
            try:
                floors[name] = float(value)
            except ValueError:
                raise MeasureError(f"--from {item!r} is not NAME=HZ") from None
            if not floors[name] > 0:
                raise MeasureError(f"--from {item!r} needs a frequency above zero")
    return loops, floors


def main(argv=()):
    try:
        loops, floors = parse_arguments(list(argv))
        figures, errors, notes = measure(environment_folder(), loops, floors)
    except MeasureError as error:
        figures, errors, notes = {}, [str(error)], []
    report(figures)
    for note in notes:
        print(f"note: stability measure: {note}")
    for error in errors:
        print(f"error: stability measure: {error}")
    if errors:
        sys.exit(1)


if __name__ == "__main__":
    main(sys.argv[1:])
