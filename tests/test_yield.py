import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))
import linearity  # noqa: E402

CODES = np.arange(1024)
LSB = 190e-6


def ramp(carry_lsb=0.0, bow_lsb=0.0):
    """A ramp with a step at the 511 to 512 carry and a parabolic bow peaking at mid-scale."""
    levels = 0.1 + CODES * LSB
    levels = levels + bow_lsb * LSB * (1 - ((CODES - 511.5) / 511.5) ** 2)
    levels[512:] += carry_lsb * LSB
    return levels


def test_carry_step_is_dnl_of_511():
    figures = linearity.figures(ramp(carry_lsb=0.3))
    assert figures["carries"][10] == pytest.approx(0.3, abs=0.01)
    assert figures["carries"][9] == pytest.approx(-0.3 / 1023, abs=0.01)
    assert figures["inl"] == pytest.approx(0.15, abs=0.01)


def test_bow_is_endpoint_inl():
    figures = linearity.figures(ramp(bow_lsb=0.8))
    assert figures["inl"] == pytest.approx(0.8, abs=0.01)
    assert figures["dnl"] < 0.01


def test_negative_carry_sign():
    figures = linearity.figures(ramp(carry_lsb=-0.6))
    assert figures["carries"][10] == pytest.approx(-0.6, abs=0.01)


def test_yield_figures_pass_and_fail():
    good, bad = ramp(bow_lsb=0.4), ramp(bow_lsb=1.2, carry_lsb=0.7)
    after_good = linearity.yield_figures(bad, good)
    assert after_good["inl_pass"] == 1 and after_good["inl_half_pass"] == 1 and after_good["carry_miss"] == 0
    assert after_good["inl_before_lsb"] > 1.2 and after_good["inl_after_lsb"] == pytest.approx(0.4, abs=0.01)
    after_bad = linearity.yield_figures(good, bad)
    assert after_bad["inl_pass"] == 0 and after_bad["carry_miss"] == 1
    assert after_bad["dnl_after_lsb"] == pytest.approx(0.7, abs=0.02)


def test_half_pass_between_limits():
    figures = linearity.yield_figures(ramp(), ramp(bow_lsb=0.7))
    assert figures["inl_pass"] == 1 and figures["inl_half_pass"] == 0


def test_short_or_falling_ramp_fails():
    with pytest.raises(linearity.LinearityError):
        linearity.figures(ramp()[:1000])
    with pytest.raises(linearity.LinearityError):
        linearity.figures(ramp()[::-1])
    broken = ramp()
    broken[100] = np.nan
    with pytest.raises(linearity.LinearityError):
        linearity.figures(broken)
