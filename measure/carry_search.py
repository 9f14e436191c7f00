"""Share of power-ups whose calibrated carry misses the DNL limit, by a seeded search.

Each trimmed branch is searched against the reference held on C_s. The held noise
shifts that reference for the whole search, and every strobe adds its own noise.
The fifth trial is strobed three times and decided by the majority, and the three
strobes are correlated because they lie a clock apart. Weights are in endpoint LSB.
"""

import math

import numpy as np

TRIM_BITS = 5
STEP_LSB = 0.5
SPLIT_LSB = 0.25
CARRIES = 3
DNL_LIMIT_LSB = 0.5
POWERUPS = 200_000
SEED = 20261222


def _check_sigma(name, value):
    if not math.isfinite(value) or value < 0:
        raise ValueError(f"{name} noise {value} is not a finite non-negative number")


def _strobe_noise(rng, shape, sigma, near, far):
    """Three correlated draws for the strobes of the last trial."""
    covariance = np.array([[1, near, far], [near, 1, near], [far, near, 1]])
    values, vectors = np.linalg.eigh(covariance)
    if values.min() < -1e-9:
        raise ValueError(f"strobe correlations {near} and {far} are not a valid covariance")
    factor = vectors * np.sqrt(np.clip(values, 0, None))
    return sigma * rng.standard_normal(shape + (3,)) @ factor.T


def carry_errors(held_lsb, decision_lsb, correlation, correlation_far=None,
                 powerups=POWERUPS, carries=CARRIES, seed=SEED):
    """Carry error of every branch in every power-up, shape (powerups, carries)."""
    _check_sigma("held", held_lsb)
    _check_sigma("decision", decision_lsb)
    if correlation_far is None:
        correlation_far = correlation**2
    for value in (correlation, correlation_far):
        if not -1 <= value <= 1:
            raise ValueError(f"strobe correlation {value} is outside -1 to 1")
    rng = np.random.default_rng(seed)
    shape = (powerups, carries)

    # trim code at which the search-half weight crosses the reference, away from the ends
    crossing = rng.uniform(8, 24, shape)
    held = held_lsb * rng.standard_normal(shape)

    code = np.zeros(shape, dtype=int)
    for trial in range(TRIM_BITS - 1, -1, -1):
        candidate = code | (1 << trial)
        margin = STEP_LSB * (candidate - crossing) - held
        if trial:
            above = margin + decision_lsb * rng.standard_normal(shape) > 0
        else:
            votes = margin[..., None] + _strobe_noise(rng, shape, decision_lsb, correlation, correlation_far) > 0
            above = votes.sum(axis=-1) >= 2
        code = np.where(above, code, candidate)

    return STEP_LSB * (code - crossing) + SPLIT_LSB


def miss_fraction(held_lsb, decision_lsb, correlation, correlation_far=None,
                  powerups=POWERUPS, carries=CARRIES, limit_lsb=DNL_LIMIT_LSB, seed=SEED):
    """Share of power-ups with at least one carry beyond the limit.

    correlation is between consecutive strobes; the first and third default to its square.
    """
    errors = carry_errors(held_lsb, decision_lsb, correlation, correlation_far, powerups, carries, seed)
    return float(np.mean(np.any(np.abs(errors) > limit_lsb, axis=1)))


def held_miss_fraction(held_lsb, carries=CARRIES, limit_lsb=DNL_LIMIT_LSB, residual_lsb=SPLIT_LSB):
    """Closed form with held noise alone: a uniform residual plus a Gaussian shift."""
    _check_sigma("held", held_lsb)
    if held_lsb == 0:
        return 0.0
    residuals = np.linspace(-residual_lsb, residual_lsb, 4001)
    tail = np.vectorize(lambda x: 0.5 * math.erfc(x / math.sqrt(2)))
    outside = tail((limit_lsb - residuals) / held_lsb) + tail((limit_lsb + residuals) / held_lsb)
    single = np.trapezoid(outside, residuals) / (2 * residual_lsb)
    return float(1 - (1 - single) ** carries)


def lag_correlation(frequency_hz, density, lag_s):
    """Normalised autocorrelation at a lag of noise with this one-sided density (per root Hz)."""
    frequency = np.asarray(frequency_hz, dtype=float)
    power = np.asarray(density, dtype=float) ** 2
    if frequency.ndim != 1 or frequency.shape != power.shape or frequency.size < 2:
        raise ValueError("frequency and density must be one-dimensional and of equal length")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(power))):
        raise ValueError("spectrum holds a value that is not finite")
    if np.any(np.diff(frequency) <= 0):
        raise ValueError("frequencies must rise")
    if lag_s < 0:
        raise ValueError(f"lag {lag_s} is negative")
    total = np.trapezoid(power, frequency)
    if total <= 0:
        raise ValueError("spectrum carries no power")
    return float(np.trapezoid(power * np.cos(2 * np.pi * frequency * lag_s), frequency) / total)
