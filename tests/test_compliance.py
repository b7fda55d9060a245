"""The bisection behind the compliance sweep."""

import pytest

from pomir import compliance


def edge_at(edge, calls=None):
    def passes(x):
        if calls is not None:
            calls.append(x)
        return x <= edge
    return passes


def test_finds_a_known_edge():
    found, capped = compliance.largest_passing(edge_at(3.137), 2.5, 3.5, 8)
    print(f"edge 3.137 found at {found:.4f}")
    assert not capped
    assert 3.137 - 1.0 / 2 ** 8 <= found <= 3.137


def test_a_wrong_factor_of_two_fails():
    found, _ = compliance.largest_passing(edge_at(3.0), 2.5, 3.5, 8)
    assert found != pytest.approx(3.0 / 2, abs=0.01)
    assert found != pytest.approx(3.0 * 2, abs=0.01)
    assert found == pytest.approx(3.0, abs=1.0 / 2 ** 8)


def test_a_passing_upper_bound_is_returned_as_the_whole_range():
    calls = []
    assert compliance.largest_passing(edge_at(4.0, calls), 2.5, 3.5, 6) == (3.5, True)
    assert calls == [3.5]


def test_the_step_count_bounds_the_runs():
    calls = []
    compliance.largest_passing(edge_at(2.9, calls), 2.5, 3.5, 5)
    assert len(calls) == 2 + 5


@pytest.mark.parametrize("low, high, steps", [(3.5, 2.5, 5), (2.5, 2.5, 5), (2.5, 3.5, 0), (2.5, 3.5, 2.5)])
def test_garbled_bounds_are_refused(low, high, steps):
    with pytest.raises(compliance.SearchError):
        compliance.largest_passing(edge_at(3.0), low, high, steps)


def test_a_failing_lower_bound_is_refused():
    with pytest.raises(compliance.SearchError):
        compliance.largest_passing(edge_at(2.0), 2.5, 3.5, 5)
