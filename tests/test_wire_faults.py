"""Wire-fault measurements against waves with known answers."""

import numpy as np
import pytest

from pomir import measure, wire_faults


def _waves(pass_ma=80.0, short_ma=80.0, vdut_fault=0.0, vdut_after=2.5):
    """A run with the pass device at 5 V across it and a fixed current through the fault window."""
    seconds = np.linspace(0, wire_faults.STOP, 7601)
    during = (seconds >= wire_faults.FAULT_ON) & (seconds <= wire_faults.FAULT_OFF)
    vdut = np.where(during, vdut_fault, 2.5)
    vdut[seconds > wire_faults.FAULT_OFF + 50e-6] = vdut_after
    return {
        "time": seconds,
        "v(vdh)": np.full_like(seconds, 5.0),
        "v(xdut.xpass.drain)": np.where(during, 0.0, 3.6),
        "v(rtd_hi)": vdut + 0.9,
        "v(rtd_lo)": np.full_like(seconds, 0.9),
        "v(limit)": np.where(during, 1.8, 0.0),
        "v(valid)": np.where(during | (seconds > wire_faults.FAULT_OFF + 50e-6), 0.0, 1.8),
        "i(vmeter_short)": np.where(during, short_ma / 1e3, 0.0),
        f"i({wire_faults.PASS_CURRENT})": np.where(during, pass_ma / 1e3, 0.0195),
    }


def test_window_power_of_a_constant():
    seconds = np.linspace(0, 1e-3, 101)
    peak, average = wire_faults.window_power(seconds, np.full_like(seconds, 0.4), 0.2e-3, 0.7e-3)
    assert peak == pytest.approx(0.4)
    assert average == pytest.approx(0.4)


def test_window_power_of_a_ramp():
    seconds = np.linspace(0, 1e-3, 1001)
    peak, average = wire_faults.window_power(seconds, seconds * 1000, 0.0, 1e-3)
    assert peak == pytest.approx(1.0)
    assert average == pytest.approx(0.5)
    assert average != pytest.approx(1.0)


def test_window_power_catches_a_spike_between_samples_of_the_window():
    seconds = np.array([0.0, 1.0, 1.5, 2.0, 3.0])
    power = np.array([0.0, 0.1, 2.0, 0.1, 0.0])
    peak, average = wire_faults.window_power(seconds, power, 0.5, 2.5)
    assert peak == pytest.approx(2.0)
    assert average == pytest.approx((0.0375 + 0.525 + 0.525 + 0.0375) / 2.0)


@pytest.mark.parametrize("seconds, power, start, end", [
    ([0, 1, 2], [1, 1], 0, 1),
    ([0, 2, 1], [1, 1, 1], 0, 1),
    ([0, 1, 2], [1, np.nan, 1], 0, 1),
    ([0, 1, 2], [1, 1, 1], 1, 1),
    ([0, 1, 2], [1, 1, 1], 0.5, 3),
])
def test_window_power_refuses_garbled_input(seconds, power, start, end):
    with pytest.raises(measure.MeasureError):
        wire_faults.window_power(seconds, power, start, end)


def test_figures_of_a_force_hi_short():
    found = wire_faults.figures(_waves(), "force_hi_short", 2.5, 128)
    assert found["current_ma"] == pytest.approx(80.0)
    assert found["vdut_fault_v"] == pytest.approx(0.0)
    assert found["peak_mw"] == pytest.approx(400.0)
    assert found["average_mw"] == pytest.approx(400.0, rel=1e-3)
    assert found["limit_v"] == pytest.approx(1.8)
    assert found["vdut_after_v"] == pytest.approx(2.5)
    assert found["error_after_mv"] == pytest.approx(0.0, abs=1e-9)


def test_figures_scale_with_the_current():
    single = wire_faults.figures(_waves(pass_ma=40.0, short_ma=40.0), "force_hi_short", 2.5, 128)
    double = wire_faults.figures(_waves(pass_ma=80.0, short_ma=80.0), "force_hi_short", 2.5, 128)
    assert double["peak_mw"] == pytest.approx(2 * single["peak_mw"])
    assert double["current_ma"] == pytest.approx(2 * single["current_ma"])
    assert single["peak_mw"] != pytest.approx(400.0)


def test_figures_of_an_open_wire_read_the_rtd_current():
    found = wire_faults.figures(_waves(vdut_fault=3.2, vdut_after=2.5031), "sense_hi_open", 2.5, 128)
    assert found["current_ma"] == pytest.approx(3.2 / 128 * 1e3)
    assert found["error_after_mv"] == pytest.approx(3.1)


def test_figures_ignore_the_discharge_spike_in_the_short():
    waves = _waves()
    spike = np.argmax(waves["time"] >= wire_faults.FAULT_ON + 1e-7)
    waves["i(vmeter_short)"][spike] = 0.5
    found = wire_faults.figures(waves, "force_hi_short", 2.5, 128)
    assert found["peak_mw"] == pytest.approx(400.0)
    assert found["current_ma"] == pytest.approx(80.0)


def test_figures_refuse_a_missing_vector():
    waves = _waves()
    del waves["v(limit)"]
    with pytest.raises(wire_faults.FaultError, match="v\\(limit\\)"):
        wire_faults.figures(waves, "force_hi_short", 2.5, 128)


def test_worst_picks_the_largest_in_both_orders():
    rows = [{"corner": "tt", "peak_mw": 410.0}, {"corner": "ff_hot", "peak_mw": 820.0}]
    assert wire_faults.worst(rows, "peak_mw")["corner"] == "ff_hot"
    assert wire_faults.worst(rows[::-1], "peak_mw")["corner"] == "ff_hot"


def test_worst_weighs_magnitude_not_sign():
    rows = [{"corner": "tt", "error_after_mv": 0.4}, {"corner": "ss_cold", "error_after_mv": -1.2}]
    assert wire_faults.worst(rows, "error_after_mv")["corner"] == "ss_cold"
    assert wire_faults.worst(rows[::-1], "error_after_mv")["corner"] == "ss_cold"


@pytest.mark.parametrize("rows", [[], [{"peak_mw": float("nan")}]])
def test_worst_refuses_garbled_input(rows):
    with pytest.raises(measure.MeasureError):
        wire_faults.worst(rows, "peak_mw")


def test_variant_places_each_fault_once():
    deck = ("title\nrwire_force_hi force_hi rtd_hi 1\nrwire_force_lo rtd_lo force_lo 1\n"
            "rwire_sense_hi rtd_hi sense_hi 1\nrwire_sense_lo rtd_lo sense_lo 1\n"
            ".save v(rtd_hi)\n.tran 0.1u {t_read + 1u}\n.meas tran x find v(rtd_hi) at=1u\n.end\n")
    for fault in wire_faults.FAULTS:
        made = wire_faults.variant(deck, fault)
        assert made.count("sfault ") == 1
        assert ".meas" not in made and f".tran 0.1u {wire_faults.STOP * 1e6:g}u" in made
    assert "sense_hi_wire sense_hi fault_n" in wire_faults.variant(deck, "sense_hi_open")


def test_variant_refuses_an_unknown_fault_or_a_changed_board():
    with pytest.raises(wire_faults.FaultError, match="unknown fault"):
        wire_faults.variant("title\n.end\n", "gate_open")
    with pytest.raises(wire_faults.FaultError, match="rwire_force_lo"):
        wire_faults.variant("title\n.tran 0.1u {t_read + 1u}\n.end\n", "rtd_short")


def test_corners_come_from_the_limits_file(tmp_path):
    assert wire_faults.corners()["ss_cold"] == ("ss", 4.75, -40.0, 1.62)
    broken = tmp_path / "limits.toml"
    broken.write_text('[[corner]]\nname = "tt"\nprocess = "tt"\n')
    with pytest.raises(wire_faults.FaultError, match="lacks"):
        wire_faults.corners(broken)


def test_main_refuses_bad_input(capsys):
    assert wire_faults.main(["--corners", "nokit"]) == 1
    assert "unknown corner 'nokit'" in capsys.readouterr().err
    assert wire_faults.main(["--jobs", "4"]) == 1
    assert "--jobs" in capsys.readouterr().err
    assert wire_faults.main(["--rtd", "12"]) == 1
    assert "RTD" in capsys.readouterr().err


def test_valid_falls_with_the_flag():
    seconds = np.array([0.0, 1e-6, 1.000001e-6, 2e-6, 2.000005e-6, 3e-6])
    limit = np.array([0.0, 0.0, 0.0, 0.0, 1.8, 1.8])
    valid = np.array([0.0, 0.0, 1.8, 1.8, 0.0, 0.0])
    assert wire_faults.valid_delay(seconds, limit, valid, 0.5e-6) == pytest.approx(0.0, abs=1e-12)
    late = np.array([0.0, 0.0, 1.8, 1.8, 1.8, 0.0])
    assert wire_faults.valid_delay(seconds, limit, late, 0.5e-6) == pytest.approx(2.5000025e-6 - 2.0000025e-6, rel=1e-6)
    early = np.array([0.0, 0.0, 1.8, 0.0, 0.0, 0.0])
    assert wire_faults.valid_delay(seconds, limit, early, 0.5e-6) < 0
    assert wire_faults.valid_delay(seconds, limit, np.where(seconds < 1.5e-6, 1.8, 0.0), 1.6e-6) is None


def test_valid_delay_refuses_runs_without_a_flag_or_valid():
    seconds = np.linspace(0, 1e-6, 5)
    with pytest.raises(measure.MeasureError, match="flag"):
        wire_faults.valid_delay(seconds, np.zeros(5), np.full(5, 1.8), 0.0)
    with pytest.raises(measure.MeasureError, match="valid"):
        wire_faults.valid_delay(seconds, np.full(5, 1.8), np.zeros(5), 0.0)


def test_figures_of_a_short_give_valid_s_delay():
    found = wire_faults.figures(_waves(), "rtd_short", 2.5, 128)
    assert abs(found["valid_delay_ns"]) < 1.0
    assert np.isnan(wire_faults.figures(_waves(vdut_fault=3.2), "sense_hi_open", 2.5, 128)["valid_delay_ns"])
