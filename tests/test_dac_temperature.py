import math
import os
import shutil
import subprocess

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


# simulation logs and the added offset

CASES = os.path.join(os.path.dirname(__file__), "cases")


def fake_ngspice(case):
    """Stands in for ngspice: writes a stored log and exits 0, as ngspice does after a wrong alter."""

    def run(command, **options):
        shutil.copy(os.path.join(CASES, case), command[command.index("-o") + 1])
        return subprocess.CompletedProcess(command, 0, stderr="")

    return run


def test_alter_error_in_the_log_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(dac_temperature.subprocess, "run", fake_ngspice("dac_temperature_alter_error.log"))
    with pytest.raises(MeasureError, match="trim.log line 8: Error: no such device"):
        dac_temperature.simulate(str(tmp_path), "trim", "title\n.end\n")


def test_clean_log_gives_the_shift(tmp_path, monkeypatch):
    monkeypatch.setattr(dac_temperature.subprocess, "run", fake_ngspice("dac_temperature_trim.log"))
    log = dac_temperature.simulate(str(tmp_path), "trim", "title\n.end\n")
    assert dac_temperature.applied_shift(log, "vth_shift_mv", "trim") == pytest.approx(9.0004)


@pytest.mark.parametrize("line", ["Warning: timestep too small; time = 1e-4", "Instance: a.xdut.atrim   Message: Warning: mismatched XSPICE/co-simulator input counts: 3/0.", "doAnalyses: TRAN:  Timestep too small", "/work/build/trim_sar.vvp: Unable to open input file."])
def test_any_error_or_warning_line_fails(line):
    with pytest.raises(MeasureError, match="line 2"):
        dac_temperature.check_log("Circuit: trim\n" + line + "\n", "trim.log")


@pytest.mark.parametrize("value", ["0.0004", "4.5", "18", "-9", "0.009"])
def test_shift_other_than_9_mv_fails(value):
    with pytest.raises(MeasureError, match="not 9 mV"):
        dac_temperature.applied_shift(f"vth_shift_mv = {value}\n", "vth_shift_mv", "trim")


def test_missing_shift_fails():
    with pytest.raises(MeasureError, match="0 times"):
        dac_temperature.applied_shift("vth_trim = 0.55\n", "vth_shift_mv", "trim")


# natural code

def natural_data(amp, code=16, short=VDD):
    t = np.arange(0, 190e-6, 200e-9)
    data = {"time": t, "amp": np.full_like(t, amp), "en": np.full_like(t, VDD), "short": np.full_like(t, short),
            "vth": 0.5 + 1e3 * t}
    for bit in range(5):
        data[f"code{bit}"] = np.full_like(t, VDD * (code >> bit & 1))
    return data


def test_natural_code_known():
    # 0.25 V at code 16 on a slope of 0.125 V a code nulls two codes lower
    assert dac_temperature.natural_code(natural_data(0.25), 0.125, VDD) == pytest.approx(14.0)
    assert dac_temperature.natural_code(natural_data(-0.25), 0.125, VDD) == pytest.approx(18.0)
    assert dac_temperature.natural_code(natural_data(0.25), -0.125, VDD) == pytest.approx(18.0)


def test_natural_code_needs_its_state():
    with pytest.raises(MeasureError, match="holds codes \\[17\\]"):
        dac_temperature.natural_code(natural_data(0.25, code=17), 0.125, VDD)
    with pytest.raises(MeasureError, match="not shorted"):
        dac_temperature.natural_code(natural_data(0.25, short=0.0), 0.125, VDD)
    with pytest.raises(MeasureError, match="outside"):
        dac_temperature.natural_code(natural_data(0.8), 0.125, VDD)
    data = natural_data(0.25)
    del data["amp"]
    with pytest.raises(MeasureError, match="no amp column"):
        dac_temperature.natural_code(data, 0.125, VDD)


def test_threshold_read_mid_period():
    assert dac_temperature.threshold_at(natural_data(0.0), 171.875e-6) == pytest.approx(0.5 + 0.171875)
    with pytest.raises(MeasureError, match="does not reach"):
        dac_temperature.threshold_at(natural_data(0.0), 200e-6)


def test_code_that_did_not_move_fails():
    dac_temperature.check_moved(21, 15.5)
    dac_temperature.check_moved(9, 15.5)
    with pytest.raises(MeasureError, match="did not reach the loop"):
        dac_temperature.check_moved(15, 15.5)
    with pytest.raises(MeasureError, match="did not reach the loop"):
        dac_temperature.check_moved(17, 15.5)
