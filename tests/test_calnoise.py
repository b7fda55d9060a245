"""Known answers for the frozen-noise check's measurements, and refused input."""

import math

import numpy as np
import pytest

from pomir import calnoise


def test_white_samples_carry_their_density():
    samples = calnoise.white_samples(4e-12, 1e-6, 200000, seed=3)
    assert calnoise.density_of(samples, 1e-6) == pytest.approx(4e-12, rel=0.02)
    # The same seed gives the same record
    assert np.array_equal(samples[:10], calnoise.white_samples(4e-12, 1e-6, 200000, seed=3)[:10])
    with pytest.raises(calnoise.CalnoiseError):
        calnoise.white_samples(-1e-12, 1e-6, 100, seed=1)
    with pytest.raises(calnoise.CalnoiseError):
        calnoise.density_of([0.0, float("nan")], 1e-6)


def test_predicted_sigma_is_the_formula():
    # (2 uV/rtHz)^2 * pi/2 * 25 kHz is 396.3 uV rms
    assert calnoise.predicted_sigma(4e-12, 25e3) == pytest.approx(396.33e-6, rel=1e-4)
    with pytest.raises(calnoise.CalnoiseError):
        calnoise.predicted_sigma(4e-12, 0.0)


def test_held_scatter_and_its_miss():
    values = [1.0, -1.0] * 8
    assert calnoise.held_scatter(values) == pytest.approx(math.sqrt(16 / 15), rel=1e-12)
    assert calnoise.held_scatter(np.array(values) + 5.0) == pytest.approx(math.sqrt(16 / 15), rel=1e-12)
    assert calnoise.miss(1.2, 1.0) == pytest.approx(0.2)
    assert calnoise.miss(0.5, 1.0) == pytest.approx(-0.5)
    with pytest.raises(calnoise.CalnoiseError):
        calnoise.held_scatter([1.0, 2.0, 3.0])
    with pytest.raises(calnoise.CalnoiseError):
        calnoise.held_scatter([1.0] * 7 + [float("nan")] * 2)
    with pytest.raises(calnoise.CalnoiseError):
        calnoise.miss(1.0, 0.0)


def test_every_sample_falls_in_a_hold():
    m2, stop, samples = calnoise.schedule(40)
    assert len(samples) == 40 and len(m2) == 41
    for (_, end), (start, _), time in zip(m2[1:], m2[2:] + [(stop, stop)], samples):
        assert end < time < start
