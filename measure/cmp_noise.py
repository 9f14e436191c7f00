"""Comparator noise from the cmp_noise deck, an estimate from .noise with the sampled terms."""

import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from measure.run import MeasureError, main, run_dir  # noqa: E402

BOLTZMANN = 1.380649e-23
TERMS = ("held_uv", "decision_uv", "ladder_uv", "lsb_uv", "cs_pf")
STROBE_LAG_S = 100e-9


def read_terms(path):
    terms = {}
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != 2 or fields[0] not in TERMS or fields[0] in terms:
                raise MeasureError(f"{path}:{number}: cannot read '{line.strip()}'")
            value = float(fields[1])
            if not math.isfinite(value) or value <= 0:
                raise MeasureError(f"{path}:{number}: bad value {fields[1]}")
            terms[fields[0]] = value
    missing = [name for name in TERMS if name not in terms]
    if missing:
        raise MeasureError(f"{path}: missing {', '.join(missing)}")
    return terms


def read_spectrum(path):
    """Frequency and input-referred density of the compare state, from wrdata."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise MeasureError(f"{path}: {error}") from None
    if data.shape[0] < 10 or data.shape[1] < 2:
        raise MeasureError(f"{path}: too few points")
    frequency, density = data[:, 0], data[:, -1]
    if not (np.all(np.isfinite(data)) and np.all(np.diff(frequency) > 0) and np.all(density >= 0)):
        raise MeasureError(f"{path}: frequencies must rise and densities be finite and positive")
    return frequency, density


def figures(terms, frequency, density, temp_c, carry_search):
    """Held and per-decision noise in endpoint LSB, the strobe correlation and the miss share.

    carry_search provides miss_fraction and lag_correlation.
    """
    held = terms["held_uv"]
    decision = terms["decision_uv"]
    ladder = terms["ladder_uv"]
    lsb = terms["lsb_uv"]
    ktc = math.sqrt(BOLTZMANN * (temp_c + 273.15) / (terms["cs_pf"] * 1e-12)) * 1e6
    if held < 0.95 * ktc:
        raise MeasureError(f"held noise {held:.3g} uV is below kT/C_s {ktc:.3g} uV, so a term is missing")
    if ladder > decision:
        raise MeasureError(f"ladder term {ladder} uV exceeds the per-decision total {decision} uV")
    if not 150 < lsb < 250:
        raise MeasureError(f"endpoint LSB of {lsb} uV is not near 195 uV")
    correlation = carry_search.lag_correlation(frequency, density, STROBE_LAG_S)
    if not -1 <= correlation <= 1:
        raise MeasureError(f"strobe correlation {correlation} is outside -1 to 1")
    held_lsb = held / lsb
    decision_lsb = decision / lsb
    return {
        "held_uv": held,
        "decision_uv": decision,
        "ktc_uv": ktc,
        "ladder_uv": ladder,
        "preamp_decision_uv": math.sqrt(decision**2 - ladder**2),
        "noise_bandwidth_mhz": noise_bandwidth(frequency, density) / 1e6,
        "strobe_correlation": correlation,
        "lsb_endpoint_uv": lsb,
        "noise_lsb": math.hypot(held_lsb, decision_lsb),
        "dnl_miss_fraction": carry_search.miss_fraction(held_lsb, decision_lsb, correlation),
    }


def noise_bandwidth(frequency, density):
    """Equivalent brick-wall bandwidth of the spectrum against its value at the lowest frequency."""
    power = density**2
    return float(frequency[0] + np.trapezoid(power, frequency) / power[0])


def measure():
    try:
        temp_c = float(os.environ["SIGNOFF_TEMP"])
    except KeyError:
        raise MeasureError("SIGNOFF_TEMP is not set") from None
    try:
        from measure import carry_search
    except ImportError as error:
        raise MeasureError(f"the carry search is not available: {error}") from None

    folder = run_dir()
    terms = read_terms(os.path.join(folder, "cmp_noise.dat"))
    frequency, density = read_spectrum(os.path.join(folder, "cmp_noise_spectrum.dat"))
    return figures(terms, frequency, density, temp_c, carry_search)


if __name__ == "__main__":
    main(measure)
