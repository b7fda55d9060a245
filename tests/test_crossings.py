"""Crossings: configuration, passive corners and the verdict on each figure."""

import math

import pytest

from pomir import crossings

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


def test_the_configuration_loads():
    benches, rows = crossings.load()
    assert "cycle" in benches and {row["name"] for row in rows} >= {"slow_cold_high", "fast_hot_low"}


@pytest.mark.parametrize("text", ["benches = [\n", "benches = ['cycle']\n",
                                  "benches = ['cycle']\n[[crossing]]\nname = 'x'\nprocess = 'nokit'\npassives = 'nom'\n"
                                  "temp = 27\nvdd = 5.0\nvddl = 1.8\n",
                                  "benches = ['cycle']\n[[crossing]]\nname = 'x'\nprocess = 'ss'\npassives = 'medium'\n"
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
