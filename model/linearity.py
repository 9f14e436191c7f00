"""Endpoint-fit INL and DNL of a code ramp."""

import numpy as np

CARRIES = {8: 127, 9: 255, 10: 511}
FULL_SCALE = 1023
INL_LIMIT = 1.0
INL_STRETCH = 0.5
CARRY_LIMIT = 0.5


class LinearityError(Exception):
    pass


def endpoint(levels):
    """Endpoint LSB, INL of every code and DNL of every step, in that LSB."""
    levels = np.asarray(levels, dtype=float)
    if levels.shape != (FULL_SCALE + 1,) or not np.all(np.isfinite(levels)):
        raise LinearityError(f"expected {FULL_SCALE + 1} finite levels, found shape {levels.shape}")
    lsb = (levels[-1] - levels[0]) / FULL_SCALE
    if lsb <= 0:
        raise LinearityError(f"the ramp does not rise (endpoint LSB {lsb:.3g} V)")
    inl = (levels - levels[0]) / lsb - np.arange(FULL_SCALE + 1)
    dnl = np.diff(levels) / lsb - 1
    return lsb, inl, dnl


def figures(levels):
    """Worst |INL|, worst |DNL| and the DNL of the three trimmed carries."""
    lsb, inl, dnl = endpoint(levels)
    carries = {k: float(dnl[low]) for k, low in CARRIES.items()}
    return {
        "lsb": lsb,
        "inl": float(np.abs(inl).max()),
        "dnl": float(np.abs(dnl).max()),
        "carries": carries,
    }


def yield_figures(before, after):
    """Figures of one seed from its ramps before and after calibration."""
    first, last = figures(before), figures(after)
    return {
        "inl_pass": float(last["inl"] <= INL_LIMIT),
        "inl_half_pass": float(last["inl"] <= INL_STRETCH),
        "inl_before_lsb": first["inl"],
        "dnl_before_lsb": first["dnl"],
        "inl_after_lsb": last["inl"],
        "dnl_after_lsb": last["dnl"],
        "carry_miss": float(max(abs(value) for value in last["carries"].values()) > CARRY_LIMIT),
        **{f"carry{k}_lsb": value for k, value in last["carries"].items()},
    }
