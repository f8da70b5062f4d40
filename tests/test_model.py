import math
import os
import shutil
import subprocess

import numpy as np
import pytest

from measure import model
from measure.waveform import MeasureError, window_mean

CASES = os.path.join(os.path.dirname(__file__), "cases")
PARAMETERS = os.path.join(CASES, "model_params.txt")
ICARUS = shutil.which("iverilog") and shutil.which("vvp")


def sweep(phase, gain, residual):
    bridge = np.arange(-4e-3, 4.0001e-3, 1e-3)
    return {"v-sweep": bridge, "amp": np.clip(gain * (phase * bridge + residual), -0.8, 0.8)}


def sweeps(phase, gain, offset, step):
    return {code: sweep(phase, gain, offset + step * (2 * code - 31) / 2) for code in (17, 16, 15)}


# amplifier and DAC

@pytest.mark.parametrize("phase", [1, -1])
@pytest.mark.parametrize("offset", [0.4e-3, -0.7e-3])
def test_residual_and_step_known(phase, offset):
    figures = model.amplifier(sweeps(phase, 100.0, offset, 1.3e-3))
    assert figures["amp_gain"] == pytest.approx(100.0, rel=1e-6)
    assert figures["dac_step_v"] == pytest.approx(1.3e-3, rel=1e-6)
    assert figures["residual_v"] == pytest.approx(offset + 1.5 * 1.3e-3, rel=1e-6)
    assert figures["offset_v"] == pytest.approx(offset, abs=1e-9)


def test_falling_dac_fails():
    with pytest.raises(MeasureError, match="residual falls"):
        model.amplifier(sweeps(-1, 100.0, 0.0, -1.3e-3))


def test_phase_that_changes_between_codes_fails():
    data = sweeps(1, 100.0, 0.0, 1.3e-3)
    data[15] = sweep(-1, 100.0, -0.65e-3)
    with pytest.raises(MeasureError, match="changes sign"):
        model.amplifier(data)


def test_sweep_without_null_fails():
    data = sweeps(1, 100.0, 0.0, 1.3e-3)
    data[17] = sweep(1, 100.0, 5e-3)
    with pytest.raises(MeasureError, match="does not cross zero"):
        model.amplifier(data)


@pytest.mark.parametrize("tau", [100e-9, 200e-9])
def test_amplifier_tau_from_phase(tau):
    frequency = np.logspace(1, 8, 141)
    phase = -np.arctan(2 * math.pi * frequency * tau)
    assert model.amplifier_tau(frequency, phase) == pytest.approx(tau, rel=1e-3)
    with pytest.raises(MeasureError, match="phase leads"):
        model.amplifier_tau(frequency, -phase)


def test_filter_f0_and_q():
    frequency = np.logspace(0, 6, 301)
    s = 2j * math.pi * frequency / (2 * math.pi * 1100)
    response = 1 / (s * s + s / 0.8 + 1)
    figures = model.filter_response(frequency, np.abs(response), np.degrees(np.angle(response)))
    assert figures["filter_f0_hz"] == pytest.approx(1100, rel=2e-3)
    assert figures["filter_q"] == pytest.approx(0.8, rel=2e-3)


def test_points_from_the_log():
    log = "gm1_s = 4e-4\n" + "".join(f"point {code} {b:g} {(b + 1e-3 * (code - 16)) * 100:g}\n" for code in (17, 16, 15) for b in (-1e-3, 0.0, 1e-3))
    data = model.points(log)
    assert list(data[17]["v-sweep"]) == [-1e-3, 0.0, 1e-3]
    assert data[15]["amp"][1] == pytest.approx(-0.1)
    with pytest.raises(MeasureError, match="no points at code 15"):
        model.points(log.replace("point 15", "point 14"))
    with pytest.raises(MeasureError, match="garbled point"):
        model.points(log + "point 17 0.002 nan\n")
    with pytest.raises(MeasureError, match="garbled point"):
        model.points(log + "point 17 0.002\n")


# RRL core

def gm_sweep(slope, limit, asymmetry=1.0):
    output = np.arange(-1.8, 1.8001, 0.05)
    sink = -limit * np.tanh(slope * output / limit)
    sink[output > 0] *= asymmetry
    return {"int": output, "sink": sink}


def test_gm_known():
    figures = model.gm_transfer(gm_sweep(2.7e-6, 4e-6), 4e-4, 1.725)
    assert figures["gm_s"] == pytest.approx(2.7e-6, rel=1e-2)
    assert figures["gm_current_a"] == pytest.approx(4e-6 * math.tanh(2.7e-6 * 1.7 / 4e-6), rel=1e-3)
    assert figures["gm_range_v"] == pytest.approx(figures["gm_current_a"] / 4e-4)


@pytest.mark.parametrize("asymmetry", [0.8, 1.25])
def test_gm_takes_the_larger_side(asymmetry):
    figures = model.gm_transfer(gm_sweep(2.7e-6, 4e-6, asymmetry), 4e-4, 1.725)
    larger = 4e-6 * math.tanh(2.7e-6 * 1.7 / 4e-6) * max(1.0, asymmetry)
    assert figures["gm_current_a"] == pytest.approx(larger, rel=1e-3)


def test_positive_loop_fails():
    with pytest.raises(MeasureError, match="positive loop"):
        model.gm_transfer(gm_sweep(-2.7e-6, 4e-6), 4e-4, 1.7)


def test_gm_sweep_short_of_the_swing_fails():
    with pytest.raises(MeasureError, match="not the integrator swing"):
        model.gm_transfer(gm_sweep(2.7e-6, 4e-6), 4e-4, 1.9)


@pytest.mark.parametrize("high, low, swing", [(1.7, -1.6, 1.6), (1.6, -1.7, 1.6)])
def test_swing_is_the_smaller_rail(high, low, swing):
    assert model.integrator_swing(high, low) == swing


def test_swing_on_one_side_fails():
    with pytest.raises(MeasureError, match="not on either side"):
        model.integrator_swing(1.7, 0.2)


def test_integrator_plateau():
    frequency = np.logspace(-4, 0, 21)
    gain = 9000 / np.abs(1 + 1j * frequency / 0.3) / np.abs(1 + 3e-4 / (1j * frequency))
    assert model.integrator_gain(frequency, gain) == pytest.approx(9000, rel=0.02)
    with pytest.raises(MeasureError, match="no plateau"):
        model.integrator_gain(frequency, 9000 / np.abs(1 + 1j * frequency / 0.3))


# ripple and suppression

def square(amplitude, periods=12, points=400):
    t = np.arange(periods * points + 1) * model.PERIOD / points
    return {"time": t, "ch2": amplitude * np.sign(np.sin(2 * math.pi * t / model.PERIOD + 1e-9))}


def test_ripple_of_a_square_wave():
    assert model.ripple(square(2e-3), "ch2") == pytest.approx(4 / math.pi * 2e-3, rel=1e-3)
    with pytest.raises(MeasureError, match="no ch2 column"):
        model.ripple({"time": np.arange(10.0)}, "ch2")


def test_suppression_error_known():
    figures = model.comparison(0.25, 2.5e-4, 0.25, 5e-4)
    assert figures["transistor_suppression_db"] == pytest.approx(60.0)
    assert figures["model_suppression_db"] == pytest.approx(20 * math.log10(500))
    assert figures["suppression_error_db"] == pytest.approx(-20 * math.log10(2))
    assert model.comparison(0.25, 5e-4, 0.25, 2.5e-4)["suppression_error_db"] == pytest.approx(20 * math.log10(2))


def test_no_ripple_fails():
    with pytest.raises(MeasureError, match="no suppression"):
        model.suppression_db(0.25, 0.0)


# inputs

def test_echoed_values():
    log = "gm1_s = 0.000410989\nfold_level_v = 0.518333\n"
    assert model.echoed(log, ("gm1_s", "fold_level_v"), "deck") == {"gm1_s": 0.000410989, "fold_level_v": 0.518333}
    with pytest.raises(MeasureError, match="prints rint_ohm 0 times"):
        model.echoed(log, ("rint_ohm",), "deck")
    with pytest.raises(MeasureError, match="not a number"):
        model.echoed("rint_ohm = 1.8x\n", ("rint_ohm",), "deck")


def test_parameter_file_round_trip(tmp_path):
    values = model.read_parameters(PARAMETERS)
    path = tmp_path / "params.txt"
    model.write_parameters(path, values, "tt")
    assert path.read_text().startswith("# Generated by python3 -m measure.model")
    assert model.read_parameters(path) == pytest.approx(values, rel=1e-5)
    del values["int_gain"]
    with pytest.raises(MeasureError, match="no value for int_gain"):
        model.write_parameters(path, values, "tt")


def test_garbled_parameter_file_fails(tmp_path):
    path = tmp_path / "params.txt"
    path.write_text("amp_gain = 100\nint_gain 9000\n")
    with pytest.raises(MeasureError, match="line 2"):
        model.read_parameters(path)
    path.write_text("amp_gain = 1e2e\n")
    with pytest.raises(MeasureError, match="not a number"):
        model.read_parameters(path)
    with pytest.raises(MeasureError, match="can't read"):
        model.read_parameters(tmp_path / "missing.txt")


def test_missing_environment_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(SystemExit):
        model.main([])
    assert "error: model: SIGNOFF_DIR is not set" in capsys.readouterr().out


def test_missing_block_data_fails(tmp_path):
    with pytest.raises(MeasureError, match="can't read"):
        model.core_floor(model.read_table(tmp_path / "model_core_0.dat"), None)


# the model itself in Icarus

def compile_model(tmp_path, bench):
    binary = tmp_path / "model.vvp"
    sources = [os.path.join(model.ROOT, "model", "loop_model.sv"), bench]
    subprocess.run(["iverilog", "-g2012", "-o", str(binary)] + sources, check=True)
    return binary


@pytest.mark.skipif(not ICARUS, reason="Icarus Verilog is not installed")
def test_model_ripple_without_rrl(tmp_path):
    parameters = model.read_parameters(PARAMETERS)
    data = model.model_case(str(tmp_path), PARAMETERS, 0, 0.2e-3, 14 * model.PERIOD)
    residual = 0.2e-3 + parameters["dac_step_v"] * 1.5
    expected = 4 / math.pi * parameters["amp_gain"] * residual
    assert model.ripple(data, "ch2") == pytest.approx(expected, rel=0.01)


@pytest.mark.skipif(not ICARUS, reason="Icarus Verilog is not installed")
def test_model_latch_signs(tmp_path):
    binary = compile_model(tmp_path, os.path.join(CASES, "model_sign_tb.sv"))
    result = subprocess.run(["vvp", "-n", str(binary), f"+model_params={PARAMETERS}"], capture_output=True, text=True, check=True)
    assert "rising = 1" in result.stdout
    assert "positive = 1" in result.stdout
    assert "negative = 0" in result.stdout
    assert "before the first decision" not in result.stdout


@pytest.mark.skipif(not ICARUS, reason="Icarus Verilog is not installed")
@pytest.mark.parametrize("text, message", [
    (None, "no parameter file"),
    ("amp_gain = 100\n", "has no value for amp_tau_s"),
    ("amp_gain = 100 volts\n", "is not 'name = value'"),
    ("amp_gain 100\n", "is not 'name = value'"),
    ("gain = 100\n", "unknown parameter gain"),
])
def test_model_refuses_bad_parameters(tmp_path, text, message):
    binary = compile_model(tmp_path, os.path.join(CASES, "model_sign_tb.sv"))
    arguments = ["vvp", "-n", str(binary)]
    if text is not None:
        (tmp_path / "params.txt").write_text(text)
        arguments.append(f"+model_params={tmp_path / 'params.txt'}")
    result = subprocess.run(arguments, capture_output=True, text=True)
    assert message in result.stdout
    assert result.returncode != 0


def gain_run(tmp_path, binary, gain_db, gm_on, offset_v, bridge_v):
    """Fixed-code model run (code 17); the CH2 record."""
    out = tmp_path / f"gain_{gain_db}_{gm_on}.dat"
    arguments = [
        f"+model_params={PARAMETERS}", f"+period_ns={model.PERIOD * 1e9:.6f}", f"+release_ns={model.RELEASE * 1e9:.6f}",
        f"+stop_ns={14 * model.PERIOD * 1e9:.6f}", f"+offset_v={offset_v:.6e}", f"+bridge_v={bridge_v:.6e}",
        "+samples_per_period=64", "+code=17", f"+gm={gm_on}", f"+out={out}", f"+gain_db={gain_db}",
    ]
    result = subprocess.run(["vvp", "-n", str(binary)] + arguments, capture_output=True, text=True)
    assert result.returncode == 0 and "FATAL" not in result.stdout, result.stdout
    return model.read_table(out)


def early_ch2(data):
    """CH2 mean just before the integrator is released at 20 us (the model steps from the first
    clk half period on), where the RRL does not act yet and CH2 holds the amplifier's gain times
    the bridge."""
    return window_mean(data["time"], data["ch2"], 16.5e-6, 19.5e-6)


@pytest.mark.skipif(not ICARUS, reason="Icarus Verilog is not installed")
def test_model_gain_setting_applies_while_the_rrl_runs(tmp_path):
    binary = compile_model(tmp_path, os.path.join(model.ROOT, "model", "loop_model_tb.sv"))
    # gm_en low, as in the trim: every setting reads as 40 dB
    off_40 = gain_run(tmp_path, binary, 40, 0, 0.2e-3, 0)
    off_60 = gain_run(tmp_path, binary, 60, 0, 0.2e-3, 0)
    assert model.ripple(off_60, "ch2") == pytest.approx(model.ripple(off_40, "ch2"), rel=1e-6)
    # gm_en high: the amplifier's gain is the setting's
    dac = model.read_parameters(PARAMETERS)["dac_step_v"] * 1.5
    on = {gain: early_ch2(gain_run(tmp_path, binary, gain, 1, -dac, 0.1e-3)) for gain in (40, 46, 54, 60)}
    for gain, ratio in ((46, 2), (54, 5), (60, 10)):
        assert on[gain] / on[40] == pytest.approx(ratio, rel=1e-3)


@pytest.mark.skipif(not ICARUS, reason="Icarus Verilog is not installed")
def test_model_refuses_a_gain_that_is_no_setting(tmp_path):
    binary = compile_model(tmp_path, os.path.join(CASES, "model_sign_tb.sv"))
    result = subprocess.run(["vvp", "-n", str(binary), f"+model_params={PARAMETERS}", "+gain_db=50"], capture_output=True, text=True)
    assert "+gain_db=50 is not a setting" in result.stdout
    assert result.returncode != 0
