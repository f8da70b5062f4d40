from pathlib import Path

import pytest

from measure import logic_bench, model
from measure.logic_bench import BenchError
from measure.waveform import MeasureError

CASES = Path(__file__).parent / "cases"


def read(name):
    return (CASES / name).read_text()


def test_known_answer():
    figures = logic_bench.parse(read("logic_known.txt"))
    assert figures["cases"] == 5
    assert figures["failures"] == 2
    assert figures["unknown_outputs"] == 3
    assert "FAIL msb_zero_above_16: code 15, ideal 16" in figures["lines"]


def test_missing_output_fails():
    with pytest.raises(BenchError, match="no case ran"):
        logic_bench.parse(read("logic_missing.txt"))


def test_garbled_line_fails():
    with pytest.raises(BenchError, match="line 3 does not parse"):
        logic_bench.parse(read("logic_garbled.txt"))


def test_missing_end_line_fails():
    with pytest.raises(BenchError, match="no end line"):
        logic_bench.parse(read("logic_no_end.txt"))


def test_end_line_must_agree_with_the_cases():
    with pytest.raises(BenchError, match="end line"):
        logic_bench.parse(read("logic_end_mismatch.txt"))


def test_line_after_the_end_fails():
    with pytest.raises(BenchError, match="follows the end line"):
        logic_bench.parse(read("logic_known.txt") + "PASS late: extra\n")


def test_repeated_case_fails():
    text = read("logic_known.txt").replace("PASS drop_after_done", "PASS offset_plus_3mv")
    with pytest.raises(BenchError, match="reported twice"):
        logic_bench.parse(text)


def test_missing_parameter_file_fails(tmp_path, capsys):
    with pytest.raises(SystemExit) as stop:
        logic_bench.main(["--folder", str(tmp_path), "--params", str(tmp_path / "none.txt")])
    assert stop.value.code == 1
    assert "error: logic_bench: the model parameter file" in capsys.readouterr().out


def test_no_folder_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(SystemExit):
        logic_bench.main([])
    assert "SIGNOFF_DIR is not set" in capsys.readouterr().out


def test_no_netlist_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    with pytest.raises(SystemExit):
        logic_bench.main([])
    assert "SIGNOFF_NETLIST is not set" in capsys.readouterr().out


def test_folder_without_parameters_fails(tmp_path, capsys):
    with pytest.raises(SystemExit):
        logic_bench.main(["--folder", str(tmp_path)])
    assert "needs both --folder and --params" in capsys.readouterr().out


# parameters from the block simulations

def fake_blocks(failing=None):
    def block_parameters(run):
        for deck in ("model_amp", "model_core_dc"):
            if deck == failing:
                raise MeasureError(f"{deck}.log reports 'Error'")
            run.spice(deck)
        return model.read_parameters(str(CASES / "model_params.txt"))

    return block_parameters


def test_parameters_name_their_simulations(tmp_path, monkeypatch):
    monkeypatch.setattr(model.Run, "spice", lambda run, deck: "")
    monkeypatch.setattr(model, "block_parameters", fake_blocks())
    path, lines = logic_bench.make_parameters(tmp_path, "* header\n", "* cells\n", "tt")
    assert model.read_parameters(str(path)) == model.read_parameters(str(CASES / "model_params.txt"))
    assert "corner tt" in path.read_text().splitlines()[0]
    assert lines[0].startswith(f"model parameters at tt from 2 block simulations in {tmp_path / 'blocks'}")
    assert [line.split(",")[0].strip() for line in lines[1:]] == ["model_amp.sp", "model_core_dc.sp"]


def test_failed_block_simulation_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(model.Run, "spice", lambda run, deck: "")
    monkeypatch.setattr(model, "block_parameters", fake_blocks(failing="model_core_dc"))
    with pytest.raises(BenchError, match="model_core_dc.log reports"):
        logic_bench.make_parameters(tmp_path, "* header\n", "* cells\n", "tt")
    assert not (tmp_path / "params.txt").exists()
