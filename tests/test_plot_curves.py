import numpy as np
import pytest

from measure import plot_curves
from measure.waveform import MeasureError


def write_table(path, names, columns):
    """A table as wrdata writes it with wr_singlescale and wr_vecnames."""
    rows = np.column_stack(columns)
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in rows:
            handle.write(" ".join(f"{value:.10e}" for value in row) + "\n")


def gain_table(path, gain_db):
    f = np.logspace(0, 5, 21)
    write_table(path, ["frequency", "gain_db", "phase_deg"],
                [f, gain_db - 10 * np.log10(1 + (f / 1e3) ** 4), -np.degrees(np.arctan(f / 1e3))])


def noise_table(path):
    f = np.logspace(0, 6, 31)
    write_table(path, ["frequency", "density_nv"], [f, 22.0 * np.sqrt(1 + 3e4 / f)])


def test_gain_file_reads_setting_and_path():
    assert plot_curves.gain_file("54=build/gain_ac_tt_54.dat") == ("54", "build/gain_ac_tt_54.dat")


@pytest.mark.parametrize("text", ["build/gain_ac.dat", "54=", "50=gain.dat", "=gain.dat"])
def test_gain_file_refuses_bad_arguments(text):
    with pytest.raises(MeasureError):
        plot_curves.gain_file(text)


def test_density_at_interpolates_and_refuses_outside():
    data = {"frequency": np.array([1e3, 1e5]), "density_nv": np.array([100.0, 10.0])}
    assert plot_curves.density_at(data, 1e4) == pytest.approx(np.sqrt(1000.0))
    with pytest.raises(MeasureError):
        plot_curves.density_at(data, 1e6)


def arguments(tmp_path, settings):
    argv = []
    for setting in settings:
        path = tmp_path / f"gain_{setting}.dat"
        gain_table(path, float(setting))
        argv += ["--gain", f"{setting}={path}"]
    noise_table(tmp_path / "noise.dat")
    return argv + ["--noise", str(tmp_path / "noise.dat"), "--gain-run", "test", "--noise-run", "test",
                   "--out-gain", str(tmp_path / "gain.png"), "--out-noise", str(tmp_path / "noise.png")]


def test_plots_four_settings(tmp_path):
    plot_curves.main(arguments(tmp_path, ["40", "46", "54", "60"]))
    assert (tmp_path / "gain.png").stat().st_size > 0
    assert (tmp_path / "noise.png").stat().st_size > 0


def test_same_setting_twice_is_an_error(tmp_path):
    argv = arguments(tmp_path, ["40", "46"]) + ["--gain", f"40={tmp_path / 'gain_40.dat'}"]
    with pytest.raises(SystemExit, match="twice"):
        plot_curves.main(argv)
    assert not (tmp_path / "gain.png").exists()


def test_missing_column_is_an_error(tmp_path):
    argv = arguments(tmp_path, ["40"])
    write_table(tmp_path / "gain_40.dat", ["frequency", "gain_db"], [np.logspace(0, 5, 5), np.zeros(5)])
    with pytest.raises(SystemExit, match="phase_deg"):
        plot_curves.main(argv)
