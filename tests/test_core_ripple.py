import math

import numpy as np
import pytest

from measure import core_ripple
from measure.core_ripple import PERIOD, RELEASE, STEP
from measure.waveform import MeasureError

RC = 80e-6


def run(effective_input, spike=0.0):
    """Integrator output for a demodulated input, with a chopper-edge spike each half period."""
    t = np.arange(0, RELEASE + 10 * PERIOD + PERIOD / 3200, PERIOD / 1600)
    ramp = -np.clip(t - RELEASE, 0, None) * effective_input / RC
    edges = spike * (np.abs(np.sin(2 * math.pi * t / PERIOD)) < 0.01)
    return {"time": t, "int": ramp + edges + 5e-3}


@pytest.mark.parametrize("offset", [0.7e-3, -1.3e-3])
def test_null_of_a_known_offset(offset):
    # the integrator sees its own offset plus the input, so the input -offset holds it still
    figures = core_ripple.measure(run(offset, spike=2e-3), run(offset + STEP, spike=2e-3), RELEASE)
    assert figures["null_mv"] == pytest.approx(-offset * 1e3, rel=1e-3)
    assert figures["ripple_mv"] == pytest.approx(4 / math.pi * abs(offset) * 1e3, rel=1e-3)
    assert figures["integration_per_s"] == pytest.approx(-1 / RC, rel=1e-3)


def test_dead_integrator_fails():
    with pytest.raises(MeasureError, match="does not integrate"):
        core_ripple.measure(run(1e-3), run(1e-3), RELEASE)


def test_short_run_fails():
    short = run(1e-3)
    keep = short["time"] < RELEASE + 5 * PERIOD
    short = {name: values[keep] for name, values in short.items()}
    with pytest.raises(MeasureError, match="before the fit window ends"):
        core_ripple.measure(short, run(1e-3 + STEP), RELEASE)


def test_missing_and_garbled_files_fail(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit):
        core_ripple.main()
    assert "can't read" in capsys.readouterr().out
    (tmp_path / "core_ripple_0.dat").write_text("time int\n0 1\n1e-6 x\n2e-6 3\n")
    (tmp_path / "core_ripple_1.dat").write_text("time int\n0 1\n1e-6 2\n2e-6 3\n")
    with pytest.raises(SystemExit):
        core_ripple.main()
    assert "not a number" in capsys.readouterr().out
