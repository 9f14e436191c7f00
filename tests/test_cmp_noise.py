import math
import types

import numpy as np
import pytest
from post_script import figures_of, run_post

from measure import carry_search
from measure.cmp_noise import MeasureError, figures, noise_bandwidth, read_spectrum, read_terms

GOOD = ["held_uv 18", "decision_uv 24", "ladder_uv 19", "lsb_uv 190", "cs_pf 22"]
POLE_HZ = 2e6


def write_terms(folder, lines):
    path = folder / "cmp_noise.dat"
    path.write_text("".join(f"{line}\n" for line in lines))
    return path


def pole_spectrum(pole_hz=POLE_HZ, level=12e-9):
    frequency = np.logspace(np.log10(50e3), 9, 400)
    return frequency, level / np.sqrt(1 + (frequency / pole_hz) ** 2)


def write_spectrum(folder, frequency, density):
    path = folder / "cmp_noise_spectrum.dat"
    np.savetxt(path, np.column_stack([frequency, density]))
    return path


def recording_search():
    """Stands in for the carry search and keeps the arguments it was given."""
    calls = {}

    def miss_fraction(held_lsb, decision_lsb, correlation):
        calls["miss"] = (held_lsb, decision_lsb, correlation)
        return 0.1 * held_lsb + 0.01 * decision_lsb

    def lag_correlation(frequency, density, lag):
        calls["lag"] = lag
        return 0.4

    return types.SimpleNamespace(miss_fraction=miss_fraction, lag_correlation=lag_correlation), calls


def result_of(tmp_path, lines=GOOD, temp=85.0):
    search, calls = recording_search()
    frequency, density = pole_spectrum()
    return figures(read_terms(write_terms(tmp_path, lines)), frequency, density, temp, search), calls


def test_terms_reach_the_search_in_endpoint_lsb(tmp_path):
    result, calls = result_of(tmp_path)
    assert calls["miss"] == pytest.approx((18 / 190, 24 / 190, 0.4))
    assert calls["lag"] == pytest.approx(100e-9)
    assert result["noise_lsb"] == pytest.approx(30 / 190)
    assert result["preamp_decision_uv"] == pytest.approx(math.sqrt(24**2 - 19**2))
    assert result["ktc_uv"] == pytest.approx(math.sqrt(1.380649e-23 * 358.15 / 22e-12) * 1e6)


def test_doubled_held_term_is_seen(tmp_path):
    doubled = ["held_uv 36"] + GOOD[1:]
    single, _ = result_of(tmp_path)
    double, calls = result_of(tmp_path, doubled)
    assert calls["miss"][0] == pytest.approx(2 * 18 / 190)
    assert double["noise_lsb"] > 1.3 * single["noise_lsb"]


def test_swapped_terms_give_another_share():
    held, decision = 0.10, 0.05
    assert carry_search.miss_fraction(held, decision, 0.4, powerups=20000) != pytest.approx(
        carry_search.miss_fraction(decision, held, 0.4, powerups=20000), rel=0.1)


def test_swapped_terms_reach_the_search_swapped(tmp_path):
    swapped = ["held_uv 24", "decision_uv 18"] + GOOD[2:]
    lines = ["ladder_uv 15" if line.startswith("ladder") else line for line in swapped]
    first, _ = result_of(tmp_path)
    second, _ = result_of(tmp_path, lines)
    assert first["dnl_miss_fraction"] != pytest.approx(second["dnl_miss_fraction"])


def test_held_below_ktc_fails(tmp_path):
    with pytest.raises(MeasureError):
        result_of(tmp_path, ["held_uv 10"] + GOOD[1:])


def test_ladder_above_decision_fails(tmp_path):
    with pytest.raises(MeasureError):
        result_of(tmp_path, ["held_uv 18", "decision_uv 19", "ladder_uv 24", "lsb_uv 190", "cs_pf 22"])


def test_lsb_far_from_195_fails(tmp_path):
    with pytest.raises(MeasureError):
        result_of(tmp_path, GOOD[:3] + ["lsb_uv 380", "cs_pf 22"])


def test_noise_bandwidth_of_one_pole():
    frequency, density = pole_spectrum()
    assert noise_bandwidth(frequency, density) == pytest.approx(math.pi / 2 * POLE_HZ, rel=0.02)
    frequency, density = pole_spectrum(2 * POLE_HZ)
    assert noise_bandwidth(frequency, density) == pytest.approx(math.pi * POLE_HZ, rel=0.02)


@pytest.mark.parametrize(
    "lines",
    [
        GOOD[:4],
        GOOD[1:],
        GOOD[:4] + ["cs_pf"],
        GOOD[:4] + ["cs_pf abc"],
        GOOD[:4] + ["cs_pf nan"],
        GOOD[:4] + ["cs_pf 0"],
        GOOD + ["extra_uv 3"],
        GOOD + ["held_uv 18"],
    ],
)
def test_garbled_terms_fail(tmp_path, lines):
    with pytest.raises((MeasureError, ValueError)):
        read_terms(write_terms(tmp_path, lines))


@pytest.mark.parametrize("text", ["", "1e5 1e-8\n", "frequency density\n1 2\n", "2e5 1e-8\n1e5 1e-8\n" * 6])
def test_garbled_spectrum_fails(tmp_path, text):
    path = tmp_path / "cmp_noise_spectrum.dat"
    path.write_text(text)
    with pytest.raises((MeasureError, ValueError)):
        read_spectrum(path)


def test_script_prints_figures(tmp_path):
    write_terms(tmp_path, GOOD)
    write_spectrum(tmp_path, *pole_spectrum())
    result = run_post("cmp_noise", tmp_path, SIGNOFF_TEMP="85")
    assert result.returncode == 0, result.stderr
    values = figures_of(result.stdout)
    assert values["noise_lsb"] == pytest.approx(30 / 190, rel=1e-4)
    assert 0 < values["strobe_correlation"] < 1
    assert 0 <= values["dnl_miss_fraction"] <= 1


def test_script_fails_without_spectrum(tmp_path):
    write_terms(tmp_path, GOOD)
    assert run_post("cmp_noise", tmp_path, SIGNOFF_TEMP="85").returncode != 0


def test_script_fails_without_terms(tmp_path):
    write_spectrum(tmp_path, *pole_spectrum())
    assert run_post("cmp_noise", tmp_path, SIGNOFF_TEMP="85").returncode != 0
