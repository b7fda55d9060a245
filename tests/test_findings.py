"""Start-up cases: deck variants and the verdict on their figures."""

import pytest

from pomir import findings, kit, schedule

CYCLE = """vvdh vdh 0 pwl(0 0 10u {vdd})
vvddl vddl 0 pwl(0 0 20u 0 30u {vddl})
vvref1 vref1_src 0 pwl(0 0 10u {0.9 + vtg})
vvref2 vref2_src 0 pwl(0 0 10u 0.9)
vvref3 vref3_src 0 pwl(0 0 10u 0.7)
vvref4 vref4_src 0 pwl(0 0 10u {0.9 + vtg_low})
iibias ibias 0 pwl(0 0 10u 10u)
vrst rst_src 0 pwl(0 0 38u 0 38.002u {vddl})
.meas tran vdut_error_mv param='1'
.tran 0.1u {t_read + 1u}
"""

GOOD = {"m1_cycles": schedule.read()["start_a"], "m2_cycles": schedule.read()["start_b"], "vdut_error_mv": 0.4, "vdut_valid_error_mv": 0.4, "irtd_end_ma": 19.5}


def test_reset_before_vdh_moves_reset_ahead_of_the_supply():
    deck = findings.variant(CYCLE, "reset_before_vdh")
    print("checking the supply and reset order of reset_before_vdh")
    assert "vrst rst_src 0 pwl(0 0 15u 0 15.002u {vddl})" in deck
    assert "vvdh vdh 0 pwl(0 0 20u 0 30u {vdd * 1})" in deck
    assert "vvddl vddl 0 pwl(0 0 10u {vddl})" in deck
    assert ".meas" not in deck


def test_ramps_follow_vdh():
    deck = findings.variant(CYCLE, "vdh_ramp_1ms")
    print("checking that the references and bias ramp with VDH")
    for line in ("vvdh vdh 0 pwl(0 0 1m {vdd * 1})", "vvref1 vref1_src 0 pwl(0 0 1m {(0.9 + vtg) * 1})",
                 "vvref4 vref4_src 0 pwl(0 0 1m {(0.9 + vtg_low) * 1})", "iibias ibias 0 pwl(0 0 1m {10u * 1})"):
        assert line in deck


def test_a_bench_without_the_ramp_is_refused():
    with pytest.raises(kit.SetupError):
        findings.variant(CYCLE.replace("vvref2 vref2_src 0 pwl(0 0 10u 0.9)", "vvref2 vref2_src 0 0.9"), "vdh_ramp_1us")


def test_a_start_frame_passes():
    assert findings.verdict("vdh_dip", GOOD, 2.5) == ""


@pytest.mark.parametrize("name, value", [("m1_cycles", 100.0), ("m2_cycles", 100.0), ("m1_cycles", 200.0), ("m2_cycles", 200.0), ("vdut_error_mv", 3.5),
                                         ("vdut_valid_error_mv", 6.0)])
def test_a_missing_start_frame_or_a_poor_drive_fails(name, value):
    print(f"checking that {name} = {value} fails")
    assert findings.verdict("vdh_dip", GOOD | {name: value}, 2.5)


def test_stuck_drive_fails_when_the_drive_stays_off():
    assert findings.verdict("stuck_drive", {"vdut_end": 2.5002, "pgate_end": 3.7}, 2.5) == ""
    assert findings.verdict("stuck_drive", {"vdut_end": 1e-6, "pgate_end": 5.0}, 2.5)
    assert findings.verdict("stuck_drive", {"vdut_end": 1.25, "pgate_end": 4.0}, 2.5)


def test_gate_high_needs_the_gate_to_fall_and_settle():
    figures = {"held_op_error_mv": 0.3, "gate_below_vdh_v": 0.01, "gate_drop_10us_v": 0.8, "release_error_mv": 0.5}
    assert findings.verdict("m3_gate_high", figures, 2.5) == ""
    assert findings.verdict("m3_gate_high", figures | {"held_op_error_mv": 2500.0}, 2.5)
    assert findings.verdict("m3_gate_high", figures | {"gate_below_vdh_v": 1.7}, 2.5)
    assert findings.verdict("m3_gate_high", figures | {"gate_drop_10us_v": -0.01}, 2.5)
    assert findings.verdict("m3_gate_high", figures | {"release_error_mv": 2500.0}, 2.5)


def test_held_reset_fails_with_current_in_the_rtd():
    assert findings.verdict("held_reset", {"irtd_end_ma": 1e-6}, 2.5) == ""
    assert findings.verdict("held_reset", {"irtd_end_ma": 2.0}, 2.5)


def test_unknown_case_is_refused(capsys):
    assert findings.main(["nocase"]) == 1
    assert "unknown case" in capsys.readouterr().err


def test_detector_thresholds_are_judged():
    figures = {"vdh_rise_v": 4.1, "vdh_fall_v": 3.97, "vdh_ok_low_peak": 0.01}
    assert findings.verdict("vdh_detector", figures, 2.5) == ""
    assert findings.verdict("vdh_detector", figures | {"vdh_rise_v": 4.7}, 2.5)
    assert findings.verdict("vdh_detector", figures | {"vdh_fall_v": 4.2}, 2.5)
    assert findings.verdict("vdh_detector", figures | {"vdh_ok_low_peak": 1.8}, 2.5)


SHIM = "Error: time reversal (0.000560757751->0.0005607567879) in Icarus Shim VPI!"


def test_short_shim_reversals_are_tolerated():
    log = "vdut_error_mv = 0.38\n" + SHIM + "\n" + SHIM.replace("567879", "576356") + "\n"
    print("checking a log whose only errors are two reversals under 1 ns")
    assert findings.only_small_reversals(log)


def test_long_reversals_and_other_errors_are_not():
    long = SHIM.replace("0.0005607567879", "0.0005607")
    assert not findings.only_small_reversals("x = 1\n" + long + "\n")
    assert not findings.only_small_reversals("x = 1\n" + SHIM + "\nError: singular matrix\n")
    assert not findings.only_small_reversals("x = 1\n")
    assert not findings.only_small_reversals("x = 1\nError: time reversal (abc->def) in Icarus Shim VPI!\n")


def test_a_forward_jump_is_not_a_reversal():
    assert not findings.only_small_reversals(SHIM.replace("(0.000560757751->0.0005607567879)", "(0.00056->0.000561)"))
