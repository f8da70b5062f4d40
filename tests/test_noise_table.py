import math

import pytest

from measure.noise_table import contributions, table, worst_code
from measure.waveform import MeasureError, read_table


def test_known_spectrum():
    blocks, devices, total = contributions(read_table("tests/cases/noise_spectrum.dat"))
    # gain 100: 3 uV and 2 uV at the output are 30 and 20 nV at the input
    assert math.isclose(blocks["readout xamp"], (30e-9) ** 2 + (20e-9) ** 2)
    assert math.isclose(devices["readout xamp xp1p"], (30e-9) ** 2)
    assert math.isclose(devices["readout xamp xnsp"], (20e-9) ** 2)
    assert math.isclose(blocks["readout xfeedback"], 2 * (15e-9) ** 2)
    assert math.isclose(blocks["bench"], (5e-9) ** 2)
    assert math.isclose(total, (40e-9) ** 2)
    lines = table(blocks, devices, total).splitlines()
    assert lines[1].startswith("readout xamp ")
    assert lines[2].startswith("readout xamp xp1p")


def test_missing_column_fails():
    with pytest.raises(MeasureError):
        contributions({"frequency": [32e3], "onoise_spectrum": [1e-6]})


def test_garbled_file_fails():
    with pytest.raises(MeasureError):
        read_table("tests/cases/garbled.dat")


def test_worst_code_in_either_order():
    log = "noise_uvrms_code3 = 0.41\nnoise_uvrms_code16 = 0.39\nnoise_uvrms_code28 = 0.43\n"
    assert worst_code(log) == (28, 0.43)
    log = "noise_uvrms_code3 = 0.43\nnoise_uvrms_code16 = 0.39\nnoise_uvrms_code28 = 0.41\n"
    assert worst_code(log) == (3, 0.43)


def test_log_without_figures_fails():
    with pytest.raises(MeasureError):
        worst_code("error: no null at code 3\n")
