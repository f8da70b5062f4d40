import numpy as np
import pytest

from measure.null import measure
from measure.waveform import MeasureError

GAIN = 100


def sweep(null):
    x = np.arange(-40e-3, 40.5e-3, 0.5e-3)
    return {"input": x, "out": np.clip(GAIN * (x - null), -1.3, 1.3)}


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
    # a second operating point: the output leaps from -0.9 V to +0.2 V between two points
    code0 = sweep(13e-3)
    code0["out"] = np.where(code0["input"] < 14e-3, np.minimum(code0["out"], -0.9), code0["out"])
    with pytest.raises(MeasureError, match="jumps"):
        measure(code0, sweep(-19e-3))


def test_falling_ramp_gives_the_same_null():
    falling = {name: values[::-1] for name, values in sweep(-19e-3).items()}
    assert measure(sweep(13e-3), falling) == measure(sweep(13e-3), sweep(-19e-3))


def test_latched_common_mode_fails():
    # both outputs at the supply: the difference still crosses zero, over a fraction of a volt
    latched = sweep(13e-3)
    latched["out"] = latched["out"] * 0.3
    with pytest.raises(MeasureError, match="latched"):
        measure(latched, sweep(-19e-3))
