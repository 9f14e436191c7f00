import math

import numpy as np
import pytest

from measure.carry_search import carry_errors, held_miss_fraction, lag_correlation, miss_fraction

SMALL = 40_000


def test_no_noise_no_misses():
    errors = carry_errors(0.0, 0.0, 0.4, powerups=SMALL)
    assert miss_fraction(0.0, 0.0, 0.4, powerups=SMALL) == 0.0
    assert errors.min() >= -0.25 - 1e-12
    assert errors.max() < 0.25


def test_noiseless_residual_is_uniform_and_centred():
    errors = carry_errors(0.0, 0.0, 0.0, powerups=SMALL).ravel()
    assert abs(errors.mean()) < 0.005
    assert errors.std() == pytest.approx(0.5 / math.sqrt(12), rel=0.02)


@pytest.mark.parametrize("held", [0.12, 0.2, 0.3])
def test_held_noise_alone_matches_the_closed_form(held):
    closed = held_miss_fraction(held)
    searched = miss_fraction(held, 0.0, 0.4)
    spread = math.sqrt(closed * (1 - closed) / 200_000)
    assert searched == pytest.approx(closed, abs=4 * spread + 1e-4)


def test_closed_form_known_answers():
    assert held_miss_fraction(0.0) == 0.0
    assert held_miss_fraction(0.10) == pytest.approx(0.0024, rel=0.05)
    assert held_miss_fraction(0.20) == pytest.approx(0.117, rel=0.03)


def test_held_noise_adds_to_the_residual_in_power():
    errors = carry_errors(0.2, 0.0, 0.4, powerups=SMALL).ravel()
    assert np.std(errors) == pytest.approx(math.sqrt(0.2**2 + 0.5**2 / 12), rel=0.02)
    assert abs(np.mean(errors)) < 0.01


def test_more_noise_more_misses_in_both_terms():
    assert miss_fraction(0.10, 0.15, 0.4, powerups=SMALL) < miss_fraction(0.15, 0.15, 0.4, powerups=SMALL)
    assert miss_fraction(0.15, 0.10, 0.4, powerups=SMALL) < miss_fraction(0.15, 0.15, 0.4, powerups=SMALL)


def test_held_noise_does_more_harm_than_decision_noise():
    held_heavy = miss_fraction(0.15, 0.05, 0.4, powerups=SMALL)
    decision_heavy = miss_fraction(0.05, 0.15, 0.4, powerups=SMALL)
    assert held_heavy > 1.2 * decision_heavy


def test_majority_helps_only_when_strobes_differ():
    independent = miss_fraction(0.05, 0.3, 0.0, powerups=SMALL)
    identical = miss_fraction(0.05, 0.3, 1.0, correlation_far=1.0, powerups=SMALL)
    assert independent < identical


def test_seeded_result_repeats():
    assert miss_fraction(0.1, 0.12, 0.4, powerups=SMALL) == miss_fraction(0.1, 0.12, 0.4, powerups=SMALL)


@pytest.mark.parametrize("held, decision, correlation", [
    (-0.1, 0.1, 0.4), (0.1, -0.1, 0.4), (math.nan, 0.1, 0.4), (0.1, math.inf, 0.4), (0.1, 0.1, 1.5),
])
def test_bad_terms_fail(held, decision, correlation):
    with pytest.raises(ValueError):
        miss_fraction(held, decision, correlation, powerups=100)


def test_invalid_strobe_covariance_fails():
    with pytest.raises(ValueError):
        miss_fraction(0.1, 0.1, 0.9, correlation_far=-0.9, powerups=100)


def test_single_pole_correlation():
    corner = 1.6e6
    frequency = np.linspace(0, 2e9, 2_000_001)
    density = 1 / np.sqrt(1 + (frequency / corner) ** 2)
    expected = math.exp(-2 * math.pi * corner * 100e-9)
    assert lag_correlation(frequency, density, 100e-9) == pytest.approx(expected, abs=0.01)
    assert lag_correlation(frequency, density, 0.0) == pytest.approx(1.0)
    assert lag_correlation(frequency, density, 200e-9) < lag_correlation(frequency, density, 100e-9)


def test_correlation_is_of_power_not_density():
    frequency = np.linspace(0, 1e8, 100_001)
    density = np.where(frequency < 2e6, 1.0, 0.1)
    # a brick wall of 2 MHz has its first zero at 250 ns; the tail above it keeps the answer off zero
    squared = lag_correlation(frequency, density, 250e-9)
    assert abs(squared) < 0.06


@pytest.mark.parametrize("frequency, density", [
    ([1.0, 2.0], [1.0]), ([2.0, 1.0], [1.0, 1.0]), ([1.0, 2.0], [math.nan, 1.0]), ([1.0, 2.0], [0.0, 0.0]),
])
def test_garbled_spectrum_fails(frequency, density):
    with pytest.raises(ValueError):
        lag_correlation(frequency, density, 1e-7)
