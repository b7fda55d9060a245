"""Parsing and coverage checks behind the tester's windows."""

import pytest

from pomir import ngspice, tester, tester_ranges


def log(regulating=1, count=12):
    lines = [f"point 2.5 4.75 {80 + index} 1.5{index:02d} 3.7 3.6 0.4 {regulating}" for index in range(count)]
    return "Note: a solver note\n" + "\n".join(lines) + "\n"


def test_hold_points_reads_every_point():
    print("tester-ranges test: twelve regulating points")
    rows = tester_ranges.hold_points(log())
    assert len(rows) == 12
    assert rows[3] == {"vtg": 2.5, "vdh": 4.75, "rtd": 83.0, "ca": 1.503, "cb": 3.7, "pgate": 3.6, "error_mv": 0.4}


def test_a_point_that_does_not_regulate_or_a_missing_point_is_an_error():
    print("tester-ranges test: a failed or missing point")
    with pytest.raises(ngspice.RunError):
        tester_ranges.hold_points(log(regulating=0))
    with pytest.raises(ngspice.RunError):
        tester_ranges.hold_points(log(count=11))


def test_the_follower_bench_takes_its_shifts_at_the_ends_of_the_node_ranges():
    print("tester-ranges test: the bench's node ends")
    found = tester_ranges.ends()
    assert (found["ca_low"], found["ca_high"]) == tester.NODES["ca"]
    assert found["nmos_low"] == min(tester.NODES["cb"][0], tester.NODES["pgate"][0])
    assert found["nmos_high"] == max(tester.NODES["cb"][1], tester.NODES["pgate"][1])


def test_covered_needs_both_ends_inside():
    print("tester-ranges test: coverage at each end")
    assert tester_ranges.covered((1.1, 1.8), (1.05, 1.85))
    assert not tester_ranges.covered((1.0, 1.8), (1.05, 1.85))
    assert not tester_ranges.covered((1.1, 1.9), (1.05, 1.85))
