import math

import numpy as np
import pytest

from measure import dac_temperature
from measure.waveform import MeasureError

VDD = 1.8


def test_header_temperature_is_replaced():
    header = "* tt\n.option seed=1\n.temp 27\n.param vdd=1.8\n"
    assert dac_temperature.at_temperature(header, -40) == "* tt\n.option seed=1\n.temp -40\n.param vdd=1.8\n"
    with pytest.raises(MeasureError, match="0 .temp lines"):
        dac_temperature.at_temperature("* tt\n", 85)


def trim_data(code, done=VDD):
    data = {"time": np.array([0.0, 1e-3]), "done": np.array([0.0, done])}
    for bit in range(5):
        data[f"code{bit}"] = np.array([0.0, VDD * (code >> bit & 1)])
    return data


def test_code_read_when_done():
    assert dac_temperature.trimmed_code(trim_data(21), VDD) == 21
    assert dac_temperature.trimmed_code(trim_data(6), VDD) == 6
    with pytest.raises(MeasureError, match="DONE is still low"):
        dac_temperature.trimmed_code(trim_data(21, done=0.0), VDD)
    data = trim_data(21)
    del data["code3"]
    with pytest.raises(MeasureError, match="no code3 column"):
        dac_temperature.trimmed_code(data, VDD)


def test_code_parameters():
    assert dac_temperature.code_parameters(21) == ".param code0=1 code1=0 code2=1 code3=0 code4=1\n"
    with pytest.raises(MeasureError):
        dac_temperature.code_parameters(32)


def test_ripple_of_a_known_square():
    t = np.arange(0, 20 / 32e3, 1 / 32e3 / 1600)
    ch2 = 2e-3 * np.sign(np.sin(2 * math.pi * 32e3 * t)) + 0.1
    assert dac_temperature.ripple_mv({"time": t, "ch2": ch2}) == pytest.approx(4 * 2 / math.pi, rel=3e-3)
