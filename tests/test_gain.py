import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from measure import gain
from measure.waveform import MeasureError, window_mean

CASES = Path(__file__).parent / "cases"
PERIOD = 1 / 32e3
STEP_AT = 30 * PERIOD
END = STEP_AT + 2.5e-3


def record(gain_value=99.0, start_tau=50e-6, step_tau=100e-6, offset=1.2e-3):
    """A gain bench record: bridge from the operating point to -5 mV, then +5 mV at STEP_AT, and an
    output that rings into gain_value times the bridge with the given time constants."""
    t = np.arange(0, END + 1e-9, 200e-9)
    bridge = np.where(t < STEP_AT, -5e-3, 5e-3)
    bridge[t < 1e-6] = -4.4e-3
    ring = 2 * math.pi * 550
    out = gain_value * bridge + offset
    out += 0.06 * np.exp(-t / start_tau) * np.cos(ring * t)
    after = t >= STEP_AT
    out[after] -= gain_value * 10e-3 * np.exp(-(t[after] - STEP_AT) / step_tau) * np.cos(ring * (t[after] - STEP_AT))
    # 32 kHz ripple, which whole-period windows must ignore
    out += 2e-3 * np.sign(np.sin(2 * math.pi * 32e3 * t))
    return {"time": t, "bridge": bridge, "out": out}


def test_gain_of_a_settled_record():
    figures = gain.measure(record())
    assert figures["gain_db"] == pytest.approx(20 * math.log10(99), abs=1e-4)
    assert figures["residual_before_pct"] < 5e-3
    assert figures["residual_after_pct"] < 5e-3
    assert figures["read_after_us"] == pytest.approx(2500, abs=1)


def test_half_the_gain_reads_6_db_lower():
    figures = gain.measure(record(gain_value=49.5))
    assert figures["gain_db"] == pytest.approx(20 * math.log10(49.5), abs=1e-4)


def test_inverted_output_fails():
    data = record()
    data["out"] = -data["out"]
    with pytest.raises(MeasureError, match="no value in dB"):
        gain.measure(data)


def test_output_still_ringing_after_the_step_fails():
    with pytest.raises(MeasureError, match="still moving after the step"):
        gain.measure(record(step_tau=400e-6))


def test_output_still_settling_from_the_operating_point_fails():
    with pytest.raises(MeasureError, match="still moving before the step"):
        gain.measure(record(start_tau=300e-6))


def test_early_reading_is_reported_without_the_check():
    slow = record(step_tau=400e-6)
    early = gain.reading(slow, 1.5e-3)
    assert early["read_after_us"] == pytest.approx(1500)
    assert early["residual_after_pct"] > 0.05
    assert abs(early["gain_db"] - 20 * math.log10(99)) > 0.01


def test_bridge_that_steps_twice_or_never_fails():
    data = record()
    data["bridge"] = np.where(data["time"] > END - 0.5e-3, -5e-3, data["bridge"])
    with pytest.raises(MeasureError, match="step once"):
        gain.measure(data)
    data["bridge"] = np.full_like(data["time"], -5e-3)
    with pytest.raises(MeasureError, match="step once"):
        gain.measure(data)


def test_record_too_short_before_the_step_fails():
    data = {name: values[record()["time"] > STEP_AT - 4 * PERIOD] for name, values in record().items()}
    with pytest.raises(MeasureError, match="before the step"):
        gain.measure(data)


def test_missing_column_fails():
    data = record()
    del data["bridge"]
    with pytest.raises(MeasureError, match="no bridge column"):
        gain.measure(data)


def test_missing_and_garbled_files_fail(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit):
        gain.main([])
    assert "can't read" in capsys.readouterr().out
    shutil.copy(CASES / "garbled.dat", tmp_path / "gain.dat")
    with pytest.raises(SystemExit):
        gain.main([])
    assert "not a number" in capsys.readouterr().out
    with pytest.raises(SystemExit):
        gain.main([str(CASES / "short_row.dat")])
    assert "columns of the header" in capsys.readouterr().out


def test_reading_at_a_turning_point_of_the_ringing_fails():
    # A Butterworth low-pass at 780 Hz passes its first trough 1.81 ms after the step, still 0.19%
    # short, and holds within 0.1% of it over the last eight periods there.
    data = record()
    t = data["time"]
    after = t >= STEP_AT
    alpha = 2 * math.pi * 780 / math.sqrt(2)
    age = t[after] - STEP_AT
    data["out"][after] = 99.0 * 5e-3 + 1.2e-3 - 0.99 * np.exp(-alpha * age) * (np.cos(alpha * age) + np.sin(alpha * age))
    end = STEP_AT + math.pi / alpha * 2 + 2 * PERIOD
    means = [window_mean(t, data["out"], end - (k + 1) * PERIOD, end - k * PERIOD) for k in range(8)]
    assert (max(means) - min(means)) / 0.99 < 1e-3
    assert gain.reading(data, end - STEP_AT)["residual_after_pct"] > 0.15
    with pytest.raises(MeasureError, match="still moving after the step"):
        gain.measure({name: values[t <= end] for name, values in data.items()})
