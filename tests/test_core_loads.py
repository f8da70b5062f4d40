from pathlib import Path

import pytest

from measure.core_loads import loads, subcircuit
from measure.extracted_pairs import read_netlist
from measure.waveform import MeasureError

SMALL = Path(__file__).parent / "cases" / "pairs_small.spice"
NETS = ["in_p", "in_n", "out_p", "out_n"]


def test_known_loads():
    capacitances, _, _ = read_netlist(SMALL)
    between, to_ground = loads(capacitances, "vss", NETS)
    assert between == {("in_p", "in_n"): pytest.approx(2e-15)}
    # couplings outside the list go to ground, parallel capacitors add up
    assert to_ground["in_p"] == pytest.approx(10.4e-15)
    assert to_ground["in_n"] == pytest.approx(12e-15)
    assert to_ground["out_p"] == pytest.approx(13e-15)
    assert to_ground["out_n"] == pytest.approx(11.7e-15)
    text = subcircuit(between, to_ground, "test", NETS)
    assert "Cg_out_p out_p vss 13.000f" in text
    assert "Cx_in_p_in_n in_p in_n 2.000f" in text
    assert text.splitlines()[1] == ".subckt rrl_core_loads in_p in_n out_p out_n vss"


def test_missing_net_fails():
    capacitances, _, _ = read_netlist(SMALL)
    with pytest.raises(MeasureError, match="no capacitance on fold_p"):
        loads(capacitances, "vss", NETS + ["fold_p"])
