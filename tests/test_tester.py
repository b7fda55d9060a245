"""Windows and the gain trim of the production procedure."""

import pytest

from pomir import tester


def reads(**changes):
    """Reads in the middle of every window, with the modes held and the drive on VTG."""
    found = {name: (low + high) / 2 for name, (low, high, _) in tester.WINDOWS.items()}
    found |= {name: 1.8 for name in tester.CHECKS}
    found |= {"vdut_step_error_mv": 0.2, "vdut_free_error_mv": -0.3, "imeas_ua": 2.5 / (32 * 128) * 1e6}
    found.update(changes)
    return found


def test_reads_inside_their_windows_pass_with_unit_trim():
    lines, failures, trim = tester.judge(reads(), 1.8, 2.5, 128)
    assert failures == []
    assert trim == pytest.approx(1.0)
    assert len(lines) == len(tester.WINDOWS) + len(tester.CHECKS) + 3


@pytest.mark.parametrize("name", list(tester.WINDOWS))
def test_a_read_below_or_above_its_window_fails(name):
    low, high, _ = tester.WINDOWS[name]
    for value in (low - 0.01, high + 0.01):
        _, failures, _ = tester.judge(reads(**{name: value}), 1.8, 2.5, 128)
        assert failures == [name]


def test_a_mode_pin_low_or_a_drive_error_fails():
    _, failures, _ = tester.judge(reads(phi2_at_cb=0.1), 1.8, 2.5, 128)
    assert failures == ["phi2_at_cb"]
    _, failures, _ = tester.judge(reads(vdut_free_error_mv=-3.5), 1.8, 2.5, 128)
    assert failures == ["vdut_free_error_mv"]


def test_gain_trim_brings_imeas_onto_its_expected_value():
    # 0.5 % low reads as a trim of 1/0.995, and 2 % high fails the IMEAS window
    expected = 2.5 / (32 * 128) * 1e6
    _, failures, trim = tester.judge(reads(imeas_ua=expected * 0.995), 1.8, 2.5, 128)
    assert trim == pytest.approx(1 / 0.995) and failures == []
    _, failures, trim = tester.judge(reads(imeas_ua=expected * 1.02), 1.8, 2.5, 128)
    assert trim == pytest.approx(1 / 1.02) and failures == ["imeas_ua"]
    with pytest.raises(tester.TestFailure):
        tester.gain_trim(expected, 0.0)


def test_a_missing_read_is_an_error():
    found = reads()
    del found["cb_read_v"]
    with pytest.raises(KeyError):
        tester.judge(found, 1.8, 2.5, 128)
