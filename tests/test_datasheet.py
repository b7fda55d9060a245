"""The datasheet generator: reading a run, judging rows and checking plots."""

import json
import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from pomir import datasheet

CASES = Path(__file__).parent / "cases"
RUN = CASES / "datasheet_run"
MIRROR_RUN = CASES / "datasheet_mirror_run"
CONFIGS = {"datasheet_case": CASES / "datasheet_config.toml",
           "datasheet_mirror_case": CASES / "datasheet_mirror_config.toml"}


def judged(run=RUN):
    config = datasheet.configuration(CONFIGS["datasheet_case"])
    entries, verdict = datasheet.judge("datasheet_case", config, run, datasheet.read_pending(CASES / "datasheet_pending"))
    return {entry["row"]["name"]: entry for entry in entries}, verdict


def copy_run(tmp_path):
    target = tmp_path / "run"
    shutil.copytree(RUN, target)
    return target


def labelled_png(path, **text):
    plt = datasheet.pyplot()
    figure, axes = plt.subplots(figsize=(2, 2))
    axes.plot([0, 1], [0, 1])
    figure.savefig(path, dpi=50, metadata=text or None)
    plt.close(figure)


# Worst values

@pytest.mark.parametrize("name, value, where", [
    ("error_rising", 2.0, "ss_cold"),
    ("error_falling", 2.5, "tt"),
    ("margin_falling", 60, "tt rtd=160"),
    ("margin_rising", 58, "ss_cold"),
])
def test_the_worst_point_is_picked_in_either_order(name, value, where):
    entries, _ = judged()
    worst = entries[name]["worst"]
    print(f"{name}: worst {worst['value']} at {worst['where']}")
    assert worst["value"] == value
    assert worst["where"] == where
    assert entries[name]["status"] == "met"


def test_a_row_with_both_limits_takes_the_point_nearest_to_either():
    row = {"name": "window", "min": 60, "max": 90}
    points = [{"where": "tt", "value": 78.0}, {"where": "ss", "value": 88.0}, {"where": "ff", "value": 64.0}]
    assert datasheet.worst(row, points)["where"] == "ss"
    assert datasheet.worst(row, points[::-1])["where"] == "ss"


def test_a_row_without_a_limit_has_no_worst():
    with pytest.raises(datasheet.DatasheetError):
        datasheet.worst({"name": "offset"}, [{"where": "tt", "value": 1.0}])


# Statuses and reasons

def test_a_missed_row_keeps_its_value_and_pending_reason():
    entries, verdict = judged()
    entry = entries["missed_row"]
    assert verdict == "OPEN"
    assert entry["status"] == "missed"
    assert entry["worst"]["value"] == 1.6
    assert entry["reason"] == "1.6 mV at ss_cold, a test reason"


def test_rows_without_values_are_not_run_with_a_reason():
    entries, _ = judged()
    assert entries["model_agreement"]["status"] == "not run"
    assert entries["model_agreement"]["reason"] == "the model is not built yet"
    assert entries["model_agreement"]["source"] == "model"
    assert entries["unlisted"]["status"] == "not run"
    assert "gives no reason" in entries["unlisted"]["reason"]


def test_stretch_and_reported_rows_gate_nothing():
    entries, _ = judged()
    assert entries["noise_stretch"]["status"] == "missed (stretch row)"
    assert entries["noise_stretch"]["reason"] is None
    assert entries["offset_reported"]["status"] == "reported only"


def test_sources_follow_the_netlists_of_the_run():
    entries, _ = judged()
    assert entries["function"]["source"] == datasheet.WITH_MIRROR
    assert entries["margin_rising"]["source"] == datasheet.WITH_MIRROR
    assert entries["offset_reported"]["source"] == "schematic"
    config = datasheet.configuration(CONFIGS["datasheet_mirror_case"])
    mirror, _ = datasheet.judge("datasheet_mirror_case", config, MIRROR_RUN, {})
    assert mirror[0]["source"] == "extracted layout"
    assert mirror[0]["worst"]["value"] == 0.69


def test_a_report_that_disagrees_with_the_values_fails(tmp_path):
    run = copy_run(tmp_path)
    report = json.loads((run / "report.json").read_text())
    for item in report["checks"]["spec"]["items"]:
        if item["name"] == "error_rising":
            item["status"] = "fail"
    (run / "report.json").write_text(json.dumps(report))
    with pytest.raises(datasheet.DatasheetError, match="error_rising"):
        judged(run)


# Missing and garbled runs

def test_a_missing_run_folder_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="no run folder"):
        judged(tmp_path / "nothing")


def test_a_run_without_values_fails(tmp_path):
    run = copy_run(tmp_path)
    (run / "spec" / "values.csv").unlink()
    with pytest.raises(datasheet.DatasheetError, match="values.csv"):
        judged(run)


@pytest.mark.parametrize("text", [
    (CASES / "datasheet_garbled_values.csv").read_text(),
    "row,where,value\nfunction,tt,0.38\n",
    "row,where,value,unit,netlist\nfunction,tt,0.38,mV\n",
    "row,where,value,unit,netlist\nfunction,tt,nan,mV,schematic\n",
    "row,where,value,unit,netlist\n,tt,0.38,mV,schematic\n",
    "row,where,value,unit,netlist\n",
    "",
])
def test_garbled_values_fail(tmp_path, text):
    run = copy_run(tmp_path)
    (run / "spec" / "values.csv").write_text(text)
    with pytest.raises(datasheet.DatasheetError):
        judged(run)


def test_values_of_a_row_that_no_configuration_lists_fail(tmp_path):
    run = copy_run(tmp_path)
    with (run / "spec" / "values.csv").open("a") as handle:
        handle.write("stranger,tt,1.0,mV,schematic\n")
    with pytest.raises(datasheet.DatasheetError, match="stranger"):
        judged(run)


@pytest.mark.parametrize("text", ["", "{", '{"name": "datasheet_case"}', '{"name": "other", "checks": {"spec": {"items": []}}}'])
def test_a_garbled_report_fails(tmp_path, text):
    run = copy_run(tmp_path)
    (run / "report.json").write_text(text)
    with pytest.raises(datasheet.DatasheetError):
        judged(run)


# Points

def test_points_are_read_and_named():
    assert datasheet.parse_where("ff_hot rtd=160 vtg=2.5") == ("ff_hot", {"rtd": 160.0, "vtg": 2.5}, None)
    assert datasheet.parse_where("tt sample 23") == ("tt", {}, 23)
    assert datasheet.where_text("ff_hot vdd=5.25 vtg=3.5") == "ff_hot, VDH 5.25 V, VTG 3.5 V"


@pytest.mark.parametrize("text", ["", "tt vtg=high", "tt sample", "tt 3.5"])
def test_garbled_points_fail(text):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.parse_where(text)


# The whole datasheet

def test_the_datasheet_lists_every_row_and_states_missing_plots(tmp_path, monkeypatch):
    monkeypatch.setattr(datasheet, "CONFIGS", CONFIGS)
    monkeypatch.setattr(datasheet, "PENDING", CASES / "datasheet_pending")
    for name, _ in datasheet.KEPT_PLOTS:
        labelled_png(tmp_path / name)
    labelled_png(tmp_path / "psrr_tt.png", Description="A test plot.", Source="schematic", Run="a test run")
    out = tmp_path / "datasheet.rst"
    code = datasheet.main(["rst", "--run", str(RUN), "--mirror-run", str(MIRROR_RUN), "--name", "test run",
                           "--out", str(out)])
    text = out.read_text()
    print(text[:300])
    assert code == 1
    assert text.startswith(".. This file is generated by pomir/datasheet.py")
    assert "Run: test run" in text.split("\n\n")[0]
    for name in list(judged()[0]) + ["mirror_vb_low"]:
        assert f"``{name}``" in text
    assert "not run (the model is not built yet)" in text
    assert "missed (1.6 mV at ss_cold, a test reason)" in text
    assert "The plot frame_tt.png has not been made yet" in text
    assert "A test plot. Source: schematic. Run: a test run." in text
    assert "an entry that the datasheet leaves out" not in text
    assert "the tester procedure is not built yet" in text
    assert "\\|VDUT - VTG\\|" in text
    assert "Run: test run." in text
    assert (tmp_path / "vdut_error.png").is_file()


def test_an_empty_name_is_refused(tmp_path, monkeypatch):
    monkeypatch.setattr(datasheet, "CONFIGS", CONFIGS)
    monkeypatch.setattr(datasheet, "PENDING", CASES / "datasheet_pending")
    code = datasheet.main(["rst", "--run", str(RUN), "--mirror-run", str(MIRROR_RUN), "--name", " ",
                           "--out", str(tmp_path / "datasheet.rst")])
    assert code == 1
    assert not (tmp_path / "datasheet.rst").exists()


def test_the_pin_table_covers_the_top_level():
    ports = datasheet.pomir_ports()
    print(f"{len(ports)} pins in the top level")
    assert "imeas" in ports and "t3_n" in ports
    datasheet.pins_table(ports)
    with pytest.raises(datasheet.DatasheetError, match="step"):
        datasheet.pins_table(ports + ["step"])
    with pytest.raises(datasheet.DatasheetError, match="atest"):
        datasheet.pins_table([port for port in ports if port != "atest"])


def test_a_new_sequencer_port_needs_a_description():
    ports = datasheet.sequencer_ports()
    datasheet.sequencer_table(ports, set(datasheet.pomir_ports()))
    with pytest.raises(datasheet.DatasheetError, match="spare_input"):
        datasheet.sequencer_table(ports + [("input", "spare_input")], set(datasheet.pomir_ports()))


# Plots

def test_a_caption_comes_from_the_png(tmp_path):
    labelled_png(tmp_path / "a.png", Description="Loop gain.", Source="extracted layout", Run="make plots at tt")
    assert datasheet.plot_caption(tmp_path / "a.png") == "Loop gain. Source: extracted layout. Run: make plots at tt."


def test_a_png_that_does_not_name_its_run_fails(tmp_path):
    labelled_png(tmp_path / "a.png", Description="Loop gain.", Source="schematic")
    with pytest.raises(datasheet.DatasheetError, match="run"):
        datasheet.plot_caption(tmp_path / "a.png")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.plot_caption(tmp_path / "missing.png")


def test_a_flat_spectrum_gives_its_known_density():
    frequency = np.logspace(0, 3, 61)
    volts = np.full_like(frequency, 1e-6)
    total_volts = 1e-6 * math.sqrt(999)
    figures = {"r_noise_mohm": 2.0, "imeas_noise_na": total_volts * 1e6}
    found, density = datasheet.spectrum({"frequency": frequency, "onoise_spectrum": volts}, figures)
    print(f"density {density[0]:.5f} mOhm per root hertz")
    assert np.allclose(density, 2.0 / math.sqrt(999))
    assert datasheet.cumulative_rms(found, density)[-1] == pytest.approx(2.0, rel=1e-3)


def test_a_spectrum_that_disagrees_with_its_total_fails():
    frequency = np.logspace(0, 3, 61)
    figures = {"r_noise_mohm": 2.0, "imeas_noise_na": 2 * 1e-6 * math.sqrt(999) * 1e6}
    with pytest.raises(datasheet.DatasheetError):
        datasheet.spectrum({"frequency": frequency, "onoise_spectrum": np.full_like(frequency, 1e-6)}, figures)


def test_the_sampled_term_is_read_from_the_model(tmp_path):
    (tmp_path / "tt").mkdir()
    (tmp_path / "tt" / "model.json").write_text(json.dumps({"figures": {"r_noise_sampled_mohm": 0.8}}))
    assert datasheet.sampled_noise("tt", tmp_path) == 0.8


@pytest.mark.parametrize("text", [None, "{", '{"figures": {}}', '{"figures": {"r_noise_sampled_mohm": -1}}',
                                  '{"figures": {"r_noise_sampled_mohm": "low"}}'])
def test_a_missing_or_garbled_model_fails(tmp_path, text):
    (tmp_path / "tt").mkdir()
    if text is not None:
        (tmp_path / "tt" / "model.json").write_text(text)
    with pytest.raises(datasheet.DatasheetError, match="model"):
        datasheet.sampled_noise("tt", tmp_path)


def test_the_extracted_mirror_replaces_the_schematic(tmp_path):
    netlist = tmp_path / "pomir_mirror.spice"
    netlist.write_text("* extracted\n.subckt pomir_mirror force_lo imeas ibias vdh vss\nX0 a b c d e\n.ends pomir_mirror\n")
    deck = "title\n.subckt pomir_mirror force_lo imeas ibias vdh vss\nxunit a b c pomir_mirror_unit\n.ends pomir_mirror\n.end\n"
    swapped = datasheet.with_extracted_mirror(deck, netlist)
    assert "X0 a b c d e" in swapped and "xunit" not in swapped
    with pytest.raises(datasheet.DatasheetError, match="not one"):
        datasheet.with_extracted_mirror("title\n.end\n", netlist)
    with pytest.raises(datasheet.DatasheetError, match="make pex"):
        datasheet.with_extracted_mirror(deck, tmp_path / "missing.spice")


def test_lines_go_into_the_only_control_section():
    deck = "title\n.control\nop\n.endc\n.end\n"
    assert datasheet.before_endc(deck, ["write a.raw x"]) == "title\n.control\nop\nwrite a.raw x\n.endc\n.end\n"
    with pytest.raises(datasheet.DatasheetError):
        datasheet.before_endc("title\n.end\n", ["write a.raw x"])


def test_an_unknown_corner_is_refused():
    with pytest.raises(datasheet.DatasheetError, match="nokit"):
        datasheet.corner_conditions("nokit")


def test_the_kicks_at_the_s3_edges_are_read_after_each_edge():
    seconds = np.arange(0, 30e-6, 1e-9)
    phi3 = np.where((seconds > 5e-6) & (seconds < 10e-6) | (seconds > 20e-6), 1.8, 0.0)
    error = np.full_like(seconds, 0.4)
    error[(seconds > 10.0e-6) & (seconds < 10.0105e-6)] = 40.0
    error[(seconds > 20.0e-6) & (seconds < 20.0055e-6)] = 30.0
    (first, first_wide), (second, second_wide) = datasheet.edge_kicks(seconds, error, phi3, 0.9)
    assert first == 40.0 and second == 30.0
    # The width runs from the first to the last sample above 3 mV after the edge.
    assert 8e-9 <= first_wide <= 10e-9 and 3e-9 <= second_wide <= 5e-9


def test_a_frame_without_a_second_m3_has_no_edges_to_read():
    seconds = np.arange(0, 10e-6, 1e-9)
    with pytest.raises(datasheet.DatasheetError, match="fewer than two M3"):
        datasheet.edge_kicks(seconds, np.zeros_like(seconds), np.where(seconds > 5e-6, 1.8, 0.0), 0.9)
