"""Crossings: configuration, passive corners and the verdict on each figure."""

import math

import pytest

from pomir import crossings

HEADER = """title
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_fet_ff.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_res_low.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_cap_low.spice
.include /opt/pdk/sky130A/libs.tech/combined/rescap/res_low__cap_low.spice
.include /opt/pdk/sky130A/libs.tech/combined/rescap/res_low__cap_low__lin.spice
xload vdh sense vss sky130_fd_pr__res_high_po w=0.35 l=540
xdiv tap vss vss sky130_fd_pr__res_low_po_0p35 l=10
"""


def test_judge_known_answers():
    assert crossings.judge(0.37, None, 3) == "pass"
    assert crossings.judge(72.0, 55, None) == "pass"
    assert crossings.judge(14.0, None, None) == "reported"


def test_judge_a_factor_of_two_fails():
    print("a figure twice its maximum, and half its minimum, must miss")
    assert crossings.judge(6.0, None, 3) == "miss"
    assert crossings.judge(27.5, 55, None) == "miss"


@pytest.mark.parametrize("value", [None, math.nan, math.inf])
def test_judge_a_garbled_figure_misses(value):
    assert crossings.judge(value, None, 3) == "miss"


def test_swap_passives_touches_the_model_lines_only():
    swapped = crossings.swap_passives(HEADER, "high")
    print("checking that the cell lines keep their resistor names")
    assert "parameters_res_high.spice" in swapped and "parameters_cap_high.spice" in swapped
    assert "rescap/res_high__cap_high.spice" in swapped and "rescap/res_high__cap_high__lin.spice" in swapped
    assert "sky130_fd_pr__res_high_po w=0.35 l=540" in swapped and "res_low_po_0p35" in swapped
    assert "parameters_fet_ff.spice" in swapped


def test_swap_passives_both_ways():
    assert crossings.swap_passives(crossings.swap_passives(HEADER, "high"), "low") == HEADER
    nominal = crossings.swap_passives(HEADER, "nom")
    assert "rescap/res_typical__cap_typical.spice" in nominal and "parameters_res_nom.spice" in nominal


def test_swap_passives_refuses_a_deck_without_the_kit():
    with pytest.raises(crossings.CrossingError):
        crossings.swap_passives("title\nr1 a b 1k\n", "high")


def test_the_configuration_loads():
    benches, rows = crossings.load()
    assert "cycle" in benches and {row["name"] for row in rows} >= {"slow_cold_high", "fast_hot_low"}


@pytest.mark.parametrize("text", ["benches = [\n", "benches = ['cycle']\n",
                                  "benches = ['cycle']\n[[crossing]]\nname = 'x'\nprocess = 'nokit'\npassives = 'nom'\n"
                                  "temp = 27\nvdd = 5.0\nvddl = 1.8\n",
                                  "benches = ['cycle']\n[[crossing]]\nname = 'x'\nprocess = 'ss'\n"])
def test_a_garbled_configuration_is_refused(tmp_path, text):
    path = tmp_path / "crossings.toml"
    path.write_text(text)
    with pytest.raises(crossings.CrossingError):
        crossings.load(path)


def test_rows_keep_each_limit_once():
    judged = crossings.rows()
    assert ("vdut_error_mv", "function_typical", None, 3) in judged["cycle"]
    assert [entry for entry in judged["noise"] if entry[0] == "r_noise_mohm"] == [("r_noise_mohm", "noise", None, 4)]
    assert judged["offset"] == [("precal_mv", "offset_uncalibrated", None, None)]
