import numpy as np
import pytest

from measure.null import measure
from measure.waveform import MeasureError

GAIN = 100


def sweep(null, headroom=0.3):
    x = np.arange(-40e-3, 40.5e-3, 0.5e-3)
    out = np.clip(GAIN * (x - null), -1.3, 1.3)
    # headroom falls with the output, so it is only right when read at the null
    time = 50e-6 + np.arange(len(x)) * 1e-6
    return {"time": time, "input": x, "out": out, "cmfb_p": headroom - 0.1 * out, "cmfb_n": headroom + 0.05 + 0.1 * out}


def test_offset_and_half_span():
    # offset +3 mV, half-span 16 mV: code 0 nulls at -3 + 16, code 31 at -3 - 16
    figures = measure(sweep(13e-3), sweep(-19e-3))
    assert figures["offset_mv"] == pytest.approx(3.0, abs=1e-6)
    assert figures["half_span_mv"] == pytest.approx(16.0, abs=1e-6)
    assert figures["offset_span_pct"] == pytest.approx(18.75, abs=1e-4)


def test_negative_offset_gives_the_same_share():
    figures = measure(sweep(19e-3), sweep(-13e-3))
    assert figures["offset_mv"] == pytest.approx(-3.0, abs=1e-6)
    assert figures["offset_span_pct"] == pytest.approx(18.75, abs=1e-4)


def test_output_that_never_crosses_fails():
    with pytest.raises(MeasureError):
        measure(sweep(60e-3), sweep(-19e-3))


def test_jump_across_zero_fails():
    # a second operating point: the output leaps from -0.9 V to +0.1 V between two points
    code0 = sweep(13e-3)
    code0["out"] = np.where(code0["input"] < 14e-3, np.minimum(code0["out"], -0.9), code0["out"])
    with pytest.raises(MeasureError, match="jumps"):
        measure(code0, sweep(-19e-3))


def test_falling_ramp_gives_the_same_null():
    falling = {name: values[::-1] for name, values in sweep(-19e-3).items()}
    falling["time"] = falling["time"][::-1]
    assert measure(sweep(13e-3), falling) == measure(sweep(13e-3), sweep(-19e-3))


def test_latched_common_mode_fails():
    # both outputs at the supply: the difference still crosses zero, over a fraction of a volt
    latched = sweep(13e-3)
    latched["out"] = latched["out"] * 0.3
    with pytest.raises(MeasureError, match="latched"):
        measure(latched, sweep(-19e-3))


def test_cmfb_headroom_is_the_smallest_at_either_null():
    figures = measure(sweep(13e-3, headroom=0.25), sweep(-19e-3, headroom=0.12))
    assert figures["cmfb_headroom_mv"] == pytest.approx(120.0, abs=1e-6)
    figures = measure(sweep(13e-3, headroom=0.08), sweep(-19e-3, headroom=0.2))
    assert figures["cmfb_headroom_mv"] == pytest.approx(80.0, abs=1e-6)


def test_missing_headroom_column_fails():
    code0 = sweep(13e-3)
    del code0["cmfb_n"]
    with pytest.raises(MeasureError, match="cmfb_n"):
        measure(code0, sweep(-19e-3))


def test_crossing_in_the_hold_before_the_ramp_is_left_out():
    # 20 points of hold before the ramp, the output leaving an unstable equilibrium near zero
    code31 = sweep(-19e-3)
    held = {name: np.concatenate((np.full(20, values[0]), values)) for name, values in code31.items()}
    held["time"][:20] = np.linspace(0, 49e-6, 20)
    held["out"][:20] = np.linspace(0.05, -1.3, 20)
    assert measure(sweep(13e-3), held) == measure(sweep(13e-3), code31)


def test_record_that_ends_in_the_hold_fails():
    short = sweep(-19e-3)
    short["time"] = short["time"] * 0.1
    with pytest.raises(MeasureError, match="ramp starts"):
        measure(sweep(13e-3), short)
