"""Reading ngspice data files and the window measures on them."""

import math

import numpy as np


class MeasureError(Exception):
    """A waveform or figure that can't be measured."""


def read_text(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise MeasureError(f"can't read {path}: {error.strerror}") from None


def read_table(path):
    """Columns of a file written by wrdata with wr_singlescale and wr_vecnames, by name."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"can't read {path}: {error.strerror}") from None
    if len(lines) < 3:
        raise MeasureError(f"{path} holds no data")
    names, rows = lines[0], lines[1:]
    if any(len(row) != len(names) for row in rows):
        raise MeasureError(f"{path}: a row has not the {len(names)} columns of the header")
    try:
        data = np.array(rows, dtype=float)
    except ValueError:
        raise MeasureError(f"{path}: a value is not a number") from None
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: a value is not finite")
    return {name.lower(): data[:, index] for index, name in enumerate(names)}


def _window(t, y, start, stop):
    t, y = np.asarray(t, dtype=float), np.asarray(y, dtype=float)
    if t.shape != y.shape or t.ndim != 1 or len(t) < 2:
        raise MeasureError("time and value must be equal vectors of two points or more")
    if np.any(np.diff(t) <= 0):
        raise MeasureError("time must rise")
    if not stop > start:
        raise MeasureError(f"window {start:g} to {stop:g} s is empty")
    if start < t[0] or stop > t[-1]:
        raise MeasureError(f"window {start:g} to {stop:g} s is outside the data, {t[0]:g} to {t[-1]:g} s")
    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    return times, np.interp(times, t, y)


def window_mean(t, y, start, stop):
    """Time average of y over the window, trapezoidal on the simulator's own steps."""
    times, values = _window(t, y, start, stop)
    return float(np.trapezoid(values, times) / (stop - start))


def fourier_amplitude(t, y, frequency, start, periods):
    """Amplitude of the component of y at the frequency, over a whole number of its periods."""
    if frequency <= 0 or periods < 1 or periods != int(periods):
        raise MeasureError("the Fourier window needs a positive frequency and a whole number of periods")
    stop = start + periods / frequency
    times, values = _window(t, y, start, stop)
    # A fine even grid, so fast chopper edges are integrated exactly enough
    grid = np.linspace(start, stop, max(4096 * int(periods), len(times)) + 1)
    samples = np.interp(grid, times, values)
    phase = 2 * math.pi * frequency * grid
    in_phase = np.trapezoid(samples * np.cos(phase), grid)
    quadrature = np.trapezoid(samples * np.sin(phase), grid)
    return float(2 / (stop - start) * math.hypot(in_phase, quadrature))


def to_db(ratio):
    if not ratio > 0:
        raise MeasureError(f"a gain of {ratio:g} has no value in dB")
    return 20 * math.log10(ratio)


def crossing_point(x, y):
    """Index i and fraction f of the one place where y crosses zero, between points i and i + 1."""
    x, y = np.asarray(x, dtype=float), np.asarray(y, dtype=float)
    if x.shape != y.shape or len(x) < 2:
        raise MeasureError("a null search needs two equal vectors of two points or more")
    signs = np.sign(y)
    changes = np.nonzero(signs[:-1] * signs[1:] < 0)[0]
    zeros = np.nonzero(signs == 0)[0]
    if len(changes) + len(zeros) == 0:
        raise MeasureError(f"the output does not cross zero between {x[0]:g} and {x[-1]:g}")
    if len(changes) + len(zeros) > 1:
        raise MeasureError("the output crosses zero more than once")
    if len(zeros):
        index = min(int(zeros[0]), len(x) - 2)
        return index, float(zeros[0] - index)
    index = int(changes[0])
    return index, float(y[index] / (y[index] - y[index + 1]))


def at_point(values, point):
    """values interpolated at a point from crossing_point."""
    index, fraction = point
    values = np.asarray(values, dtype=float)
    return float(values[index] + fraction * (values[index + 1] - values[index]))


def crossing(x, y):
    """The x where y crosses zero, by linear interpolation. Exactly one crossing must exist."""
    return at_point(x, crossing_point(x, y))


def environment_folder():
    import os

    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set, so the run's folder is unknown")
    return folder


def environment_supply():
    """The corner's supply voltage, which signoff hands to a measure as SIGNOFF_VDD."""
    import os

    text = os.environ.get("SIGNOFF_VDD")
    if not text:
        raise MeasureError("SIGNOFF_VDD is not set, so the corner's supply is unknown")
    try:
        vdd = float(text)
    except ValueError:
        raise MeasureError(f"SIGNOFF_VDD = {text!r} is not a number") from None
    if not vdd > 0:
        raise MeasureError(f"SIGNOFF_VDD = {text!r} is not a supply voltage")
    return vdd


def report(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def step_gain(t, bridge, out, before_end, after_end, window):
    """Output change over bridge change, each the mean over a window ending at the given times."""
    bridge_change = window_mean(t, bridge, after_end - window, after_end) - window_mean(t, bridge, before_end - window, before_end)
    if abs(bridge_change) < 1e-5:
        raise MeasureError("the bridge does not step between the two windows")
    out_change = window_mean(t, out, after_end - window, after_end) - window_mean(t, out, before_end - window, before_end)
    return out_change / bridge_change
