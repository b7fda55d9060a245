"""Windows and the gain trim of the production procedure."""

import pytest

from pomir import tester, tester_levels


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


@pytest.mark.parametrize("name", list(tester.WINDOWS))
def test_each_window_holds_its_node_range_through_its_follower(name):
    node, _ = tester.READS[name]
    follower = tester.NODE_FOLLOWERS[node]
    low, high, _ = tester.WINDOWS[name]
    assert low <= tester.NODES[node][0] + tester.SHIFTS[follower][0] - tester.GUARD
    assert high >= tester.NODES[node][1] + tester.SHIFTS[follower][1] + tester.GUARD
    assert high - low < tester.NODES[node][1] - tester.NODES[node][0] + tester.SHIFTS[follower][1] \
        - tester.SHIFTS[follower][0] + 2 * tester.GUARD + 0.1


# Reads of make tester on the schematic at each corner, VTG 2.5 V and 128 Ohm
CORNER_READS = {
    "tt": {"ca_read_v": 2.8638, "out_m2_read_v": 2.2284, "cb_read_v": 2.1619, "out_m3_read_v": 2.2244,
           "pgate_read_v": 2.1579},
    "ss_cold": {"ca_read_v": 3.0659, "out_m2_read_v": 1.8395, "cb_read_v": 1.7816, "out_m3_read_v": 1.8094,
                "pgate_read_v": 1.7517},
    "ff_hot": {"ca_read_v": 2.6365, "out_m2_read_v": 2.6295, "cb_read_v": 2.5508, "out_m3_read_v": 2.6620,
               "pgate_read_v": 2.5831},
}


@pytest.mark.parametrize("corner", list(CORNER_READS))
def test_the_reads_of_a_good_part_pass_at_every_corner(corner):
    _, failures, _ = tester.judge(reads(**CORNER_READS[corner]), 1.8, 2.5, 128)
    assert failures == []


def test_ca_lifted_by_1_41_v_at_ss_cold_passes():
    # CA of 1.6755 V read as 3.0852 V, which the window of 1.4 to 3.0 V rejected
    _, failures, _ = tester.judge(reads(ca_read_v=3.0852), 1.62, 2.5, 128)
    assert failures == []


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


def level_reads(**changes):
    """Two-level reads in the middle of every window, with the pins high and each level's drive on its VTG."""
    found = {name: (low + high) / 2 for name, (low, high, _) in tester_levels.WINDOWS.items()}
    found |= {name: 1.8 for name in tester_levels.CHECKS}
    found |= {"vdut_step_error_mv": 0.2, "vdut_high_error_mv": -0.3, "vdut_low_error_mv": 0.4,
              "imeas_high_ua": 3.5 / (32 * 128) * 1e6, "imeas_low_ua": 1.0 / (32 * 128) * 1e6}
    found.update(changes)
    return found


def test_two_level_reads_inside_their_windows_pass_with_unit_trims():
    lines, failures, trims = tester_levels.judge(level_reads(), 1.8, 3.5, 1.0, 128)
    assert failures == []
    assert trims == {"high": pytest.approx(1.0), "low": pytest.approx(1.0)}
    assert len(lines) == len(tester_levels.WINDOWS) + len(tester_levels.CHECKS) + len(tester_levels.DRIVES) + 2


@pytest.mark.parametrize("name", list(tester_levels.WINDOWS))
def test_a_two_level_read_just_outside_its_window_fails(name):
    low, high, _ = tester_levels.WINDOWS[name]
    for value in (low - 0.001, high + 0.001):
        _, failures, _ = tester_levels.judge(level_reads(**{name: value}), 1.8, 3.5, 1.0, 128)
        assert failures == [name]


def test_level_l_reads_share_the_windows_of_level_h():
    windows = tester_levels.WINDOWS
    assert windows["ca_low_read_v"][:2] == windows["ca_high_read_v"][:2] == tester.WINDOWS["ca_read_v"][:2]
    assert windows["cb_low_read_v"][:2] == windows["cb_high_read_v"][:2] == tester.WINDOWS["cb_read_v"][:2]
    assert windows["out_m2_low_read_v"][:2] == tester.WINDOWS["out_m2_read_v"][:2]
    assert windows["pgate_read_v"][:2] == tester.WINDOWS["pgate_read_v"][:2]


@pytest.mark.parametrize("name", list(tester_levels.CHECKS))
def test_a_pin_low_at_a_two_level_read_fails(name):
    _, failures, _ = tester_levels.judge(level_reads(**{name: 0.1}), 1.8, 3.5, 1.0, 128)
    assert failures == [name]


@pytest.mark.parametrize("name", list(tester_levels.DRIVES))
def test_a_drive_error_just_outside_its_window_fails(name):
    _, failures, _ = tester_levels.judge(level_reads(**{name: 3.01}), 1.8, 3.5, 1.0, 128)
    assert failures == [name]
    _, failures, _ = tester_levels.judge(level_reads(**{name: -3.01}), 1.8, 3.5, 1.0, 128)
    assert failures == [name]


def test_each_level_gets_its_own_gain_trim():
    # Level L 0.5 % low trims L alone, and level H 1.1 % high fails the IMEAS window
    expected_high = 3.5 / (32 * 128) * 1e6
    expected_low = 1.0 / (32 * 128) * 1e6
    _, failures, trims = tester_levels.judge(level_reads(imeas_low_ua=expected_low * 0.995), 1.8, 3.5, 1.0, 128)
    assert failures == []
    assert trims == {"high": pytest.approx(1.0), "low": pytest.approx(1 / 0.995)}
    _, failures, trims = tester_levels.judge(level_reads(imeas_high_ua=expected_high * 1.011), 1.8, 3.5, 1.0, 128)
    assert failures == ["imeas_high_ua"]
    with pytest.raises(tester.TestFailure):
        tester_levels.judge(level_reads(imeas_low_ua=0.0), 1.8, 3.5, 1.0, 128)


def test_a_missing_two_level_read_is_an_error():
    found = level_reads()
    del found["cb_low_read_v"]
    with pytest.raises(KeyError):
        tester_levels.judge(found, 1.8, 3.5, 1.0, 128)


# Reads of make tester-levels on the schematic at each corner run, VTG_H 3.5 V, VTG_L 1.0 V and 128 Ohm
LEVEL_CORNER_READS = {
    "tt": {"ca_high_read_v": 3.0494, "out_m2_high_read_v": 2.2284, "cb_high_read_v": 2.1619,
           "ca_low_read_v": 2.5399, "out_m2_low_read_v": 2.2284, "cb_low_read_v": 2.1619,
           "out_m3_read_v": 2.1040, "pgate_read_v": 2.0385, "vdut_step_error_mv": -0.7831,
           "vdut_high_error_mv": -0.7768, "vdut_low_error_mv": -0.0443, "imeas_high_ua": 854.237,
           "imeas_low_ua": 244.075},
    "ss_cold": {"ca_high_read_v": 3.2282, "out_m2_high_read_v": 1.8395, "cb_high_read_v": 1.7816,
                "ca_low_read_v": 2.7939, "out_m2_low_read_v": 1.8395, "cb_low_read_v": 1.7816,
                "out_m3_read_v": 1.6104, "pgate_read_v": 1.5541, "vdut_step_error_mv": -1.1491,
                "vdut_high_error_mv": -1.1548, "vdut_low_error_mv": -0.1573, "imeas_high_ua": 854.150,
                "imeas_low_ua": 244.048},
}


@pytest.mark.parametrize("corner", list(LEVEL_CORNER_READS))
def test_the_two_level_reads_of_a_good_part_pass(corner):
    _, failures, trims = tester_levels.judge(level_reads(**LEVEL_CORNER_READS[corner]), 1.62, 3.5, 1.0, 128)
    assert failures == []
    assert all(1 < trim < 1.001 for trim in trims.values())


@pytest.mark.parametrize("node", ["ca_low_v", "cb_low_v"])
def test_level_l_nodes_of_the_corner_runs_lie_in_their_node_ranges(node):
    # CA_L of 1.2557 V at tt and 1.3779 V at ss_cold, CB_L of 3.7267 V and 3.3560 V
    values = {"ca_low_v": (1.2557, 1.3779), "cb_low_v": (3.7267, 3.3560)}[node]
    low, high = tester.NODES[tester_levels.NODES[node]]
    assert all(low <= value <= high for value in values)
