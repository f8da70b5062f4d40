import pytest

from measure import datasheet

CORNERS = [{"name": "tt"}, {"name": "ss_hot"}, {"name": "ss_cold"}, {"name": "ff_cold"}]
GAIN = {"name": "gain", "figure": "gain.gain_db", "min": 39.5, "max": 40.5, "unit": "dB", "about": "Gain"}


def values_file(path, lines):
    path.write_text("row,where,value,unit,netlist\n" + "".join(line + "\n" for line in lines))
    return str(path)


def test_least_typical_greatest(tmp_path):
    path = values_file(tmp_path / "v.csv", ["gain,tt,40.0,dB,schematic", "gain,ss_hot,40.2,dB,schematic",
                                             "gain,ff_cold,39.8,dB,schematic"])
    [(row, figures)] = datasheet.characteristics([GAIN], CORNERS, datasheet.read_values(path))
    assert (figures["least"], figures["typical"], figures["greatest"]) == (39.8, 40.0, 40.2)
    assert figures["corners"] == ["tt", "ss_hot", "ff_cold"]


@pytest.mark.parametrize("order", [1, -1])
def test_extremes_in_either_order(tmp_path, order):
    lines = ["gain,tt_sample_1,39.9,dB,extracted", "gain,tt_sample_2,40.3,dB,extracted"][::order]
    [(_, figures)] = datasheet.characteristics([GAIN], CORNERS, datasheet.read_values(values_file(tmp_path / "v.csv", lines)))
    assert figures["least"] == 39.9 and figures["greatest"] == 40.3
    assert figures["typical"] == pytest.approx(40.1)
    assert figures["source"] == "extracted core"


def test_longest_corner_name_wins():
    corners = CORNERS + [{"name": "ss_cold_low"}]
    assert datasheet.corner_of("ss_cold_low", corners) == "ss_cold_low"
    assert datasheet.corner_of("ss_cold seed 2", corners) == "ss_cold"


def test_row_without_values_is_shown_unmeasured(tmp_path):
    path = values_file(tmp_path / "v.csv", ["other,tt,1,dB,schematic"])
    assert datasheet.characteristics([GAIN], CORNERS, datasheet.read_values(path)) == [(GAIN, None)]


@pytest.mark.parametrize("lines, message", [
    (["gain,tt,forty,dB,schematic"], "not a number"),
    (["gain,tt,nan,dB,schematic"], "not finite"),
    ([], "holds no values"),
])
def test_garbled_values_fail(tmp_path, lines, message):
    with pytest.raises(datasheet.DatasheetError, match=message):
        datasheet.read_values(values_file(tmp_path / "v.csv", lines))


def test_missing_file_or_column_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="can't read"):
        datasheet.read_values(str(tmp_path / "missing.csv"))
    (tmp_path / "v.csv").write_text("row,where,value\ngain,tt,40\n")
    with pytest.raises(datasheet.DatasheetError, match="lacks the columns"):
        datasheet.read_values(str(tmp_path / "v.csv"))


def test_unknown_corner_and_wrong_unit_fail(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="names no corner"):
        datasheet.characteristics([GAIN], CORNERS, datasheet.read_values(values_file(tmp_path / "a.csv", ["gain,nokit_hot,40,dB,schematic"])))
    with pytest.raises(datasheet.DatasheetError, match="measured in mV"):
        datasheet.characteristics([GAIN], CORNERS, datasheet.read_values(values_file(tmp_path / "b.csv", ["gain,tt,40,mV,schematic"])))


def test_limit_text():
    assert datasheet.limit_text(GAIN) == "39.5 to 40.5"
    assert datasheet.limit_text({"max": 5}) == "at most 5"
    assert datasheet.limit_text({"min": 45}) == "at least 45"
    assert datasheet.limit_text({}) == "reported"


def test_density_at_interpolates_and_fails_outside():
    import numpy as np

    from measure import plot_curves
    from measure.waveform import MeasureError

    data = {"frequency": np.array([1e4, 1e5]), "density_nv": np.array([100.0, 10.0])}
    assert plot_curves.density_at(data, 10 ** 4.5) == pytest.approx(10 ** 1.5)
    with pytest.raises(MeasureError, match="does not reach"):
        plot_curves.density_at(data, 1e6)
