"""The bitstream run's deck edits, its wave reader and its refusals."""

import numpy as np
import pytest

from pomir import bitstream


DECK = "vvdh vdh 0 pwl(0 0 10u {vdd})\n.control\nrun\nlinearize v(power_rtd) v(power_counted)\n.endc\n"


def test_vdh_step_lands_in_the_first_regular_m1():
    at = bitstream.step_time()
    assert at == pytest.approx(525e-6 + (194 + 2 + 5) * 4e-6)
    deck = bitstream.with_vdh_step(DECK, 5.0, at)
    assert "5.15)" in deck and "{vdd}" not in deck


def test_deck_without_one_vdh_ramp_is_refused():
    with pytest.raises(bitstream.BitstreamError):
        bitstream.with_vdh_step(DECK.replace("{vdd}", "5"), 5.0, 1e-3)


def test_waves_are_written_before_the_energy_sums():
    deck = bitstream.with_waves(DECK, "bits")
    assert deck.index("wrdata bits.txt") < deck.index("linearize")
    with pytest.raises(bitstream.BitstreamError):
        bitstream.with_waves("no control here", "bits")


def test_waves_read_pairs_and_refuse_a_short_file(tmp_path):
    names = bitstream.SAVED.split()
    time = np.linspace(0, 1e-3, 5)
    columns = np.column_stack([column for index in range(len(names)) for column in (time, time * index)])
    np.savetxt(tmp_path / "bitstream.txt", columns)
    seconds, waves = bitstream.waves(tmp_path)
    assert np.allclose(seconds, time) and np.allclose(waves[names[2]], time * 2)
    np.savetxt(tmp_path / "bitstream.txt", columns[:, :4])
    with pytest.raises(bitstream.BitstreamError):
        bitstream.waves(tmp_path)


def test_unknown_corner_fails_cleanly(capsys):
    assert bitstream.main(["--corner", "nokit"]) == 1
    assert "unknown corner" in capsys.readouterr().err
