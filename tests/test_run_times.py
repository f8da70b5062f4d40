import os

import pytest

from measure import run_times


def make_run(folder, marker, start, end):
    folder.mkdir(parents=True)
    (folder / marker).write_text("x")
    (folder / "out.dat").write_text("x")
    os.utime(folder / marker, (start, start))
    os.utime(folder / "out.dat", (end, end))


def test_sum_of_two_runs(tmp_path, capsys):
    make_run(tmp_path / "a" / "tt", "run.sp", 1000, 1600)
    make_run(tmp_path / "b" / "tt", "command.log.cmd", 2000, 2060)
    (tmp_path / "b" / "tt" / "nested").mkdir()
    (tmp_path / "b" / "tt" / "nested" / "late.dat").write_text("x")
    os.utime(tmp_path / "b" / "tt" / "nested" / "late.dat", (2120, 2120))
    run_times.main(str(tmp_path))
    assert capsys.readouterr().out == "runs = 2\nrun_minutes = 12.0\n"


def test_empty_or_missing_folder_fails(tmp_path):
    with pytest.raises(SystemExit, match="no run folders"):
        run_times.main(str(tmp_path))
    with pytest.raises(SystemExit, match="is not a folder"):
        run_times.main(str(tmp_path / "missing"))
