import math
from pathlib import Path

import numpy as np
import pytest

from measure.waveform import MeasureError, at_point, crossing, crossing_point, environment_supply, fourier_amplitude, read_table, step_gain, to_db, window_mean

CASES = Path(__file__).parent / "cases"


def test_read_table_by_name():
    table = read_table(CASES / "table.dat")
    assert list(table) == ["time", "input", "out"]
    assert table["out"][2] == pytest.approx(-0.8)


@pytest.mark.parametrize("name", ["garbled.dat", "short_row.dat", "absent.dat"])
def test_read_table_refuses_bad_files(name):
    with pytest.raises(MeasureError):
        read_table(CASES / name)


def test_window_mean_of_a_ramp_on_uneven_steps():
    t = np.array([0, 1e-6, 3e-6, 7e-6, 10e-6])
    assert window_mean(t, 2 * t, 2e-6, 6e-6) == pytest.approx(8e-6)


def test_window_mean_outside_data_fails():
    t = np.linspace(0, 1e-3, 11)
    with pytest.raises(MeasureError):
        window_mean(t, t, 0.5e-3, 1.5e-3)


def test_fourier_amplitude_of_a_square_wave():
    # A square wave of amplitude a has a fundamental of 4 a / pi.
    t = np.linspace(0, 1e-3, 200001)
    square = 2e-3 * np.sign(np.sin(2 * math.pi * 32e3 * t)) + 5e-3
    assert fourier_amplitude(t, square, 32e3, 0.1e-3, 10) == pytest.approx(4 * 2e-3 / math.pi, rel=2e-3)


def test_fourier_amplitude_ignores_other_harmonics_and_dc():
    t = np.linspace(0, 1e-3, 100001)
    y = 1e-3 * np.cos(2 * math.pi * 32e3 * t + 1) + 0.3 * np.cos(2 * math.pi * 64e3 * t) + 0.9
    assert fourier_amplitude(t, y, 32e3, 0, 10) == pytest.approx(1e-3, rel=1e-3)


def test_fourier_amplitude_needs_whole_periods():
    t = np.linspace(0, 1e-3, 1001)
    with pytest.raises(MeasureError):
        fourier_amplitude(t, t, 32e3, 0, 2.5)


def test_step_gain_keeps_sign_and_size():
    t = np.linspace(0, 2e-3, 2001)
    bridge = np.where(t < 1e-3, -4e-3, 4e-3)
    assert step_gain(t, bridge, 100 * bridge, 0.9e-3, 2e-3, 0.3e-3) == pytest.approx(100)
    assert step_gain(t, bridge, -50 * bridge, 0.9e-3, 2e-3, 0.3e-3) == pytest.approx(-50)


def test_step_gain_without_a_step_fails():
    t = np.linspace(0, 2e-3, 2001)
    with pytest.raises(MeasureError):
        step_gain(t, 0 * t, t, 0.9e-3, 2e-3, 0.3e-3)


def test_crossing_interpolates_either_slope():
    x = np.array([-2.0, -1.0, 0.0, 1.0])
    assert crossing(x, 3 * (x - 0.25)) == pytest.approx(0.25)
    assert crossing(x, -3 * (x + 1.5)) == pytest.approx(-1.5)


@pytest.mark.parametrize("y", [[1.0, 2.0, 3.0], [1.0, -1.0, 1.0]])
def test_crossing_needs_exactly_one(y):
    with pytest.raises(MeasureError):
        crossing([0.0, 1.0, 2.0], y)


def test_to_db():
    assert to_db(100) == pytest.approx(40)
    with pytest.raises(MeasureError):
        to_db(-100)


def test_crossing_point_and_value_at_it():
    x = np.array([0.0, 1.0, 2.0, 3.0])
    y = np.array([-2.0, -1.0, 3.0, 4.0])
    point = crossing_point(x, y)
    assert point == (1, pytest.approx(0.25))
    assert at_point([10.0, 20.0, 40.0, 80.0], point) == pytest.approx(25.0)
    assert crossing_point(x, -y) == point


def test_environment_supply_reads_the_corner_supply(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.62")
    assert environment_supply() == 1.62


@pytest.mark.parametrize("text", [None, "", "1.8V", "0", "-1.8", "nan"])
def test_environment_supply_refuses_what_is_no_supply(monkeypatch, text):
    if text is None:
        monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_VDD", text)
    with pytest.raises(MeasureError, match="SIGNOFF_VDD"):
        environment_supply()
