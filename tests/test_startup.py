import math

import numpy as np
import pytest

from measure import startup
from measure.waveform import MeasureError

VDD = 1.8
T_EN = 50e-6
PERIOD = 1 / 32e3


def run(offset=1e-3, ripple=2e-3, step_gain=100.0, codes=(16, 24, 20, 18, 17, 17), vos=-0.6e-3, lsb=1e-3):
    t = np.arange(0, 146 * PERIOD + PERIOD / 3200, PERIOD / 1600)
    en = np.where(t > T_EN, VDD, 0)
    release = T_EN + 20 * PERIOD
    short = np.where(t < release, VDD, 0)
    step = T_EN + 3e-3
    bridge = np.where(t > step + PERIOD / 10, 4e-3, 0.0)
    # code steps of the search, each held for three periods after a settle of five
    index = np.clip(((t - T_EN) // (3 * PERIOD)).astype(int), 0, len(codes) - 1)
    index[t < T_EN] = 0
    code = np.array(codes)[index]
    square = np.sign(np.sin(2 * math.pi * 32e3 * t))
    searching = step_gain * (vos + (2 * code - 31) * lsb / 2)
    ch2 = np.where(t < release, searching * square, offset * step_gain + ripple * square) + step_gain * bridge
    out = offset * 100 + 0.5e-3 + step_gain * bridge
    data = {"time": t, "ch2": ch2, "amp": np.where(t < release, searching, 0), "out": out, "bridge": bridge, "idd": np.full_like(t, 250e-6), "en": en, "short": short}
    for bit in range(5):
        data[f"code{bit}"] = np.where(code >> bit & 1, VDD, 0)
    return data



def test_figures_of_a_known_run():
    figures = startup.measure(run(), VDD)
    assert figures["offset_uv"] == pytest.approx(1000, rel=1e-3)
    assert figures["ripple_mv"] == pytest.approx(4 * 2 / math.pi, rel=3e-3)
    assert figures["idd_ua"] == pytest.approx(250)
    assert figures["step_gain_db"] == pytest.approx(40, abs=1e-3)
    assert figures["filter_offset_uv"] == pytest.approx(5, abs=0.2)
    assert figures["trim_code"] == 17
    # vos + (2 c - 31) lsb / 2 = 0 at c = 16.1
    assert figures["ideal_code"] == pytest.approx(16.1, abs=0.01)


def test_negative_offset_and_a_smaller_gain():
    figures = startup.measure(run(offset=-20e-6, step_gain=50.0, vos=0.6e-3), VDD)
    assert figures["offset_uv"] == pytest.approx(-20, rel=1e-2)
    assert figures["step_gain_db"] == pytest.approx(20 * math.log10(50), abs=1e-3)
    assert figures["ideal_code"] == pytest.approx(14.9, abs=0.01)


def test_offset_is_referred_by_the_gain_of_the_run():
    # the same CH2 output offset reads twice as large at half the gain
    at_100 = startup.measure(run(offset=1e-5, ripple=0, step_gain=100.0), VDD)
    at_50 = startup.measure(run(offset=2e-5, ripple=0, step_gain=50.0), VDD)
    assert at_100["offset_uv"] == pytest.approx(10, rel=1e-2)
    assert at_50["offset_uv"] == pytest.approx(2 * at_100["offset_uv"], rel=1e-2)
    assert at_50["ch2_gain_db"] == pytest.approx(20 * math.log10(50), abs=1e-3)


def test_run_without_enable_fails():
    data = run()
    data["en"] = np.zeros_like(data["en"])
    with pytest.raises(MeasureError):
        startup.measure(data, VDD)


def test_run_cut_before_the_step_settles_fails():
    data = {name: values[: len(values) // 2 + len(values) // 4] for name, values in run().items()}
    with pytest.raises(MeasureError):
        startup.measure(data, VDD)
