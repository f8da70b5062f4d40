from pathlib import Path

import pytest

from measure import extracted_pairs
from measure.extracted_pairs import coupling_table, find_twins, net_table, read_netlist
from measure.waveform import MeasureError

CASES = Path(__file__).parent / "cases"
SMALL = CASES / "pairs_small.spice"
PAIRS = [("xa_fold_a", "xa_fold_b")]


def tables(path=SMALL, pairs=PAIRS, alone=("bias_n",)):
    capacitances, resistors, nets = read_netlist(path)
    twin, side = find_twins(nets, resistors, pairs, alone)
    return twin, net_table(capacitances, twin, side, "vss"), coupling_table(capacitances, twin, side, "vss")


def row(rows, a, b):
    return next(r for r in rows if (r["a"], r["b"]) == (a, b))


def test_string_nodes_pair_by_place():
    twin, _, _ = tables()
    assert twin["net_1_0"] == "net_2_0"
    assert twin["xa_fold_a"] == "xa_fold_b"
    assert twin["bias_n"] == "bias_n"


def test_known_couplings_with_the_p_side_first():
    _, _, couplings = tables()
    string = row(couplings, "net_1_0", "out_p")
    assert string["value"] == pytest.approx(3e-15)
    assert string["twin_value"] == pytest.approx(1.5e-15)
    assert not extracted_pairs.meets(string["value"], string["twin_value"])
    fold = row(couplings, "out_p", "xa_fold_a")
    assert (fold["value"], fold["twin_value"]) == pytest.approx((5e-15, 5.2e-15))
    assert extracted_pairs.meets(fold["value"], fold["twin_value"])
    # a coupling with no twin in the netlist counts as zero
    supply = row(couplings, "in_p", "vdd")
    assert (supply["value"], supply["twin_value"]) == pytest.approx((0.4e-15, 0.0))
    # a pair that is its own mirror image has nothing to compare
    assert not [r for r in couplings if {r["a"], r["b"]} == {"in_p", "in_n"}]
    assert couplings[0]["a"] == "net_1_0"


def test_ground_totals_add_parallel_capacitors():
    _, nets, _ = tables()
    out = next(r for r in nets if r["net"] == "out_p")
    assert (out["ground"], out["twin_ground"]) == pytest.approx((5e-15, 5e-15))
    inputs = next(r for r in nets if r["net"] == "in_p")
    assert (inputs["ground"], inputs["twin_ground"]) == pytest.approx((10e-15, 12e-15))
    assert inputs["total"] == pytest.approx(12.4e-15)


def test_report_names_the_worst_pair(capsys):
    extracted_pairs.main([str(SMALL), "--ground", "vss", "--pair", *PAIRS[0], "--alone", "bias_n"])
    text = capsys.readouterr().out
    assert "Worst coupling pair: net_1_0 to out_p 3.00 fF against net_2_0 to out_n 1.50 fF" in text
    assert "Coupling pairs missed: 1 of 3; ground pairs missed: 1 of 4" in text


def test_missing_file_fails():
    with pytest.raises(MeasureError, match="can't read"):
        read_netlist(CASES / "no_such_netlist.spice")


def test_garbled_value_fails(tmp_path):
    garbled = tmp_path / "garbled.spice"
    garbled.write_text(SMALL.read_text().replace("C3 out_n net_2_0 1.5f", "C3 out_n net_2_0 one"))
    with pytest.raises(MeasureError, match="is not a capacitance"):
        read_netlist(garbled)


def test_net_without_twin_fails():
    with pytest.raises(MeasureError, match="bias_n has no twin bias_p"):
        tables(alone=())


def test_unnamed_net_without_twin_fails(tmp_path):
    odd = tmp_path / "odd.spice"
    odd.write_text(SMALL.read_text().replace("C10 out_n vss 5f", "C10 out_n vss 5f\nC11 net_9_9 vss 1f"))
    with pytest.raises(MeasureError, match="no twin found for 1 unnamed nets: net_9_9"):
        tables(path=odd)


def test_bad_input_exits_non_zero(capsys):
    with pytest.raises(SystemExit) as stop:
        extracted_pairs.main([str(SMALL), "--ground", "gnd", "--alone", "bias_n"])
    assert stop.value.code == 1
    assert "no net gnd" in capsys.readouterr().err
