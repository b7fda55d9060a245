"""Path resistance arithmetic of the drawn mirror against known answers."""

import pytest

from pomir import layout

TECH = """tech
end

cifoutput
style gdsii
 layer VIA3 via3
	squares-grid 60 200 200
 layer VIA4 via4
	squares-grid 190 800 800
end

extract
 style ngspice
 resist (allm3)/metal3 47
 resist (allm4)/metal4 47
 resist (allm5)/metal5 29
 resist (allm1)/metal1 125
 resist (allm2)/metal2 125
 contact m2c 4500
 contact m3c 3410
 contact via3 3410
 contact via4 380
end
"""

VIAS = """cifoutput
 layer VIA1 via1
	squares-grid 55 150 170
 layer VIA2 via2
	squares-grid 40 200 200
end
"""


@pytest.fixture
def kit(tmp_path):
    path = tmp_path / "nokit.tech"
    path.write_text(TECH.replace("cifoutput\nstyle gdsii\n", VIAS.replace("end\n", "")))
    print(f"reading {path}")
    return layout.kit_values(path)


def test_sheet_and_cut_values(kit):
    assert kit["sheets"]["m4"] == pytest.approx(0.047)
    assert kit["cuts"]["via3"]["ohm"] == pytest.approx(3.41)
    assert kit["cuts"]["via3"]["border"] == pytest.approx(0.06)


def test_strap_of_fifty_squares(kit):
    ohm = layout.wire_ohm(kit, "m4", 0.0, 0.0, 0.0, -100.0, 2.0)
    assert ohm == pytest.approx(50 * 0.047, rel=1e-9)
    assert ohm != pytest.approx(2 * 50 * 0.047, rel=1e-3)


def test_via_array_of_four_cuts(kit):
    # 1 um square: (1 - 0.12 + 0.2) / 0.4 gives 2 cuts a side
    assert layout.cut_count(kit["cuts"]["via3"], 1.0, 1.0) == 4
    assert layout.via_ohm(kit, "via3", 0.0, 0.0, 1.0, 1.0) == pytest.approx(3.41 / 4, rel=1e-9)


def test_star_spread_of_three_landings(kit):
    plate = {"layer": "m4", "bottom": 0.0, "top": 10.0, "x": 0.0}
    spread = layout.star_spread(kit, plate, {"a": 0.0, "b": 5.0, "c": 10.0})
    step = 0.047 * 5.0 / 10.0
    assert spread["a"] == 0.0
    assert spread["b"] == pytest.approx(2 * step, rel=1e-9)
    assert spread["c"] == pytest.approx(3 * step, rel=1e-9)


def test_paths_of_two_units(kit, tmp_path):
    paths = tmp_path / "paths.tsv"
    paths.write_text("\n".join([
        "u1\tsource\twire\tm4\t0\t0\t0\t-100\t2",
        "u1\tsource\tvia\tvia3\t0\t0\t1\t1",
        "u2\tsource\twire\tm4\t0\t0\t0\t-200\t2",
        "u2\tsource\tvia\tvia3\t0\t0\t1\t1",
    ]) + "\n")
    pieces, plates = layout.read_paths(paths)
    totals = layout.path_resistance(kit, pieces, plates)
    print(f"path resistance {totals}")
    assert totals["u2"] - totals["u1"] == pytest.approx(50 * 0.047, rel=1e-9)


def test_missing_tech_file_fails(tmp_path):
    with pytest.raises(layout.LayoutError):
        layout.kit_values(tmp_path / "nokit.tech")


def test_tech_file_without_sheets_fails(tmp_path):
    path = tmp_path / "nokit.tech"
    path.write_text("extract\nend\ncifoutput\nend\n")
    with pytest.raises(layout.LayoutError):
        layout.kit_values(path)


def test_garbled_paths_fail(kit, tmp_path):
    paths = tmp_path / "paths.tsv"
    paths.write_text("u1\tsource\twire\tm4\t0\tzero\t0\n")
    with pytest.raises(layout.LayoutError):
        layout.read_paths(paths)


def test_missing_paths_fail(tmp_path):
    with pytest.raises(layout.LayoutError):
        layout.read_paths(tmp_path / "none.tsv")


def test_empty_via_fails(kit):
    with pytest.raises(layout.LayoutError):
        layout.via_ohm(kit, "via3", 0.0, 0.0, 0.1, 0.1)


def test_touching_straps_are_found(tmp_path):
    paths = tmp_path / "paths.tsv"
    paths.write_text("\n".join([
        "u1\tsource\twire\tm4\t0\t0\t0\t-100\t3",
        "u2\tsource\twire\tm4\t2\t0\t2\t-100\t3",
        "u3\tsource\twire\tm4\t20\t0\t20\t-100\t3",
    ]) + "\n")
    pieces, _ = layout.read_paths(paths)
    touching = layout.crossings(pieces)
    print(f"touching pieces {touching}")
    assert touching == [("u1", 0, "u2", 0)]
