"""Reading figures and raw files from ngspice."""

import numpy as np
import pytest

from pomir import kit, ngspice, rawfile


def test_values_reads_measures_and_echoes():
    log = "No. of Data Rows : 5\nvdut_error_mv       =  1.250000e-01\npm_deg = 61.5\nother text\n"
    assert ngspice.values(log) == {"vdut_error_mv": 0.125, "pm_deg": 61.5}


def test_values_refuses_a_failed_measure():
    log = "vdut = 2.5\n meas tran t_valid when v(valid)=0.9 rise=1 failed!\n"
    with pytest.raises(ngspice.RunError, match="t_valid"):
        ngspice.values(log)


@pytest.mark.parametrize("log", ["", "nothing here\n", "r_noise_mohm = nan\n"])
def test_values_refuses_a_log_without_figures(log):
    with pytest.raises(ngspice.RunError):
        ngspice.values(log)


def _write_raw(path, names, table, flags="real"):
    head = ["Title: test", "Date: today", "Plotname: Transient Analysis", f"Flags: {flags}",
            f"No. Variables: {len(names)}", f"No. Points: {len(table)}", "Variables:"]
    head += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    head += ["Binary:"]
    path.write_bytes(("\n".join(head) + "\n").encode() + np.asarray(table, dtype="<f8").tobytes())


def test_rawfile_reads_a_sine(tmp_path):
    time = np.linspace(0, 1e-3, 101)
    wave = 2.5 + 0.1 * np.sin(2 * np.pi * 1e3 * time)
    _write_raw(tmp_path / "a.raw", ["time", "v(rtd_hi)"], np.column_stack([time, wave]))
    waves = rawfile.read(tmp_path / "a.raw")
    assert np.allclose(waves["time"], time)
    assert np.allclose(waves["v(rtd_hi)"], wave)


def test_rawfile_refuses_a_cut_file(tmp_path):
    _write_raw(tmp_path / "a.raw", ["time", "v(x)"], np.zeros((10, 2)))
    data = (tmp_path / "a.raw").read_bytes()
    (tmp_path / "a.raw").write_bytes(data[:-40])
    with pytest.raises(rawfile.RawError):
        rawfile.read(tmp_path / "a.raw")


def test_rawfile_refuses_a_file_without_data(tmp_path):
    (tmp_path / "a.raw").write_text("Title: test\n")
    with pytest.raises(rawfile.RawError):
        rawfile.read(tmp_path / "a.raw")


def test_unknown_corner_is_refused():
    with pytest.raises(kit.SetupError, match="nokit|unknown corner"):
        kit.model_lines("nokit")


@pytest.mark.parametrize("name, value", [("VDH", 4.5), ("VDH", 5.5), ("TEMP", 125), ("VTG", 0.5), ("VDH", "five")])
def test_conditions_outside_the_specification_are_refused(name, value):
    with pytest.raises(kit.SetupError):
        kit.check(name, value)


def test_conditions_inside_the_specification_pass():
    assert kit.check("VDH", "4.75") == 4.75
    assert kit.check("TEMP", -40) == -40


def test_missing_kit_is_reported(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(kit.SetupError, match="sky130A"):
        kit.library()


def test_slow_corner_takes_the_high_passives():
    lines = "\n".join(kit.model_lines("ss"))
    assert "parameters_res_high" in lines and "parameters_cap_high" in lines and "res_nom" not in lines
    assert "parameters_fet_ss" in lines


def test_a_crossing_takes_the_passives_it_names():
    fast_slow = "\n".join(kit.model_lines("ff", passive="high"))
    print("checking ff transistors with high passives, and ss with low")
    assert "parameters_fet_ff" in fast_slow
    assert "parameters_res_high" in fast_slow and "parameters_cap_high" in fast_slow
    assert "rescap/res_high__cap_high.spice" in fast_slow and "rescap/res_high__cap_high__lin.spice" in fast_slow
    assert "res_low" not in fast_slow and "res_nom" not in fast_slow
    slow_fast = "\n".join(kit.model_lines("ss", passive="low"))
    assert "parameters_res_low" in slow_fast and "res_high" not in slow_fast


def test_a_crossing_can_take_nominal_passives():
    nominal = "\n".join(kit.model_lines("ff", passive="nom"))
    assert "rescap/res_typical__cap_typical.spice" in nominal and "parameters_res_nom" in nominal
    assert "res_low" not in nominal


def test_an_unknown_passive_corner_is_refused():
    with pytest.raises(kit.SetupError, match="passive"):
        kit.model_lines("ff", passive="medium")


def test_the_header_carries_the_chosen_passives():
    assert "parameters_res_high" in ngspice.header("ff", 27, passive="high")
    assert "parameters_res_low" in ngspice.header("ff", 27)


def test_errors_skip_failed_measures():
    log = "Error: no such vector\n meas tran x when v(a)=1 failed!\nError on line 3 of measure\nvdut = 2.5\n"
    assert ngspice.errors(log) == ["Error: no such vector"]
