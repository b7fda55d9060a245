"""Measurement helpers against signals with known answers."""

import numpy as np
import pytest

from pomir import measure


def test_value_at_interpolates_a_ramp():
    time = np.linspace(0, 1e-3, 11)
    assert measure.value_at(time, 2 * time, 0.25e-3) == pytest.approx(0.5e-3)


def test_value_at_refuses_a_time_outside_the_run():
    with pytest.raises(measure.MeasureError):
        measure.value_at([0, 1], [0, 1], 1.5)


def test_intervals_of_a_square_wave():
    time = np.linspace(0, 10, 1001)
    signal = np.where((time > 2) & (time < 5), 1.8, 0.0) + np.where(time > 8, 1.8, 0.0)
    spans = measure.intervals(time, signal, 0.9)
    assert len(spans) == 2
    assert spans[0] == pytest.approx((2.005, 4.995), abs=0.01)
    assert spans[1][0] == pytest.approx(8.005, abs=0.01)
    assert spans[1][1] == pytest.approx(10)


def test_intervals_keep_the_edge_order():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    assert measure.intervals(time, [1.0, 1.0, 0.0, 0.0], 0.5) == [(0.0, 1.5)]
    assert measure.intervals(time, [0.0, 0.0, 1.0, 1.0], 0.5) == [(1.5, 3.0)]


def test_integrated_rms_of_white_noise():
    frequency = np.logspace(0, 3, 61)
    density = np.full_like(frequency, 100e-9)
    assert measure.integrated_rms(frequency, density) == pytest.approx(100e-9 * np.sqrt(999), rel=1e-9)


def test_integrated_rms_of_flicker_noise():
    frequency = np.logspace(0, 3, 3001)
    density = 1e-6 / np.sqrt(frequency)
    assert measure.integrated_rms(frequency, density) == pytest.approx(1e-6 * np.sqrt(np.log(1000)), rel=1e-4)


@pytest.mark.parametrize("frequency, density", [([1, 2, 3], [1, 2]), ([3, 2, 1], [1, 1, 1]), ([0, 1, 2], [1, 1, 1]),
                                                ([1, 2, 3], [1, np.nan, 1]), ([1, 2, 3], [1, -1, 1])])
def test_integrated_rms_refuses_garbled_input(frequency, density):
    with pytest.raises(measure.MeasureError):
        measure.integrated_rms(frequency, density)


def test_worst_deviation_finds_the_larger_in_both_orders():
    assert measure.worst_deviation([1.001, 0.997], 1.0) == pytest.approx(-0.003)
    assert measure.worst_deviation([0.997, 1.001], 1.0) == pytest.approx(-0.003)
    assert measure.worst_deviation([1.004, 0.998], 1.0) == pytest.approx(0.004)


def test_worst_deviation_refuses_empty_input():
    with pytest.raises(measure.MeasureError):
        measure.worst_deviation([], 1.0)
