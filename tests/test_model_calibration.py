import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))
import calibration  # noqa: E402


def test_noise_sizes_and_correlation():
    sizes = calibration.COMPARATOR["ff_1v32_85"]
    held, decision, offsets = [], [], []
    for seed in range(1, 401):
        h, d, offset = calibration.noise_draws("ff_1v32_85", seed, clocks=40)
        held.append(h)
        decision.append(d)
        offsets.append(offset)
    held, decision = np.array(held), np.array(decision)
    assert np.std(held) == pytest.approx(sizes["held_uv"] * 1e-6, rel=0.05)
    assert np.std(decision[:, 5:]) == pytest.approx(sizes["decision_uv"] * 1e-6, rel=0.05)
    lag = np.corrcoef(decision[:, 10:-1].ravel(), decision[:, 11:].ravel())[0, 1]
    assert lag == pytest.approx(sizes["correlation"], abs=0.05)
    lsb = calibration.LSB_NOMINAL
    assert np.mean(offsets) / lsb == pytest.approx(sizes["offset_lsb"], abs=0.01)
    assert 3 * np.std(offsets) / lsb == pytest.approx(sizes["offset_3sigma_lsb"], rel=0.15)


def test_draws_repeat_by_seed_and_differ_between_seeds():
    first = calibration.noise_draws("tt", 7)
    again = calibration.noise_draws("tt", 7)
    other = calibration.noise_draws("tt", 8)
    assert np.array_equal(first[1], again[1]) and first[2] == again[2]
    assert not np.array_equal(first[1], other[1])


def test_unknown_corner_fails():
    with pytest.raises(calibration.CalibrationError):
        calibration.noise_draws("ss_1v08_85", 1)


def test_pwl_holds_each_clock():
    text = calibration.pwl([1.0, 2.0, 3.0], start=50e-9, period=100e-9, edge=1e-9)
    numbers = [float(word) for word in text[4:-1].split()]
    times, values = numbers[0::2], numbers[1::2]
    assert times == pytest.approx([0, 150e-9, 151e-9, 250e-9, 251e-9])
    assert values == [1.0, 1.0, 2.0, 2.0, 3.0]


def test_read_calibration(tmp_path):
    path = tmp_path / "calibration.txt"
    lines = ["enable_fall = 1.31e-05"]
    for k, code in ((8, 0b10011), (9, 16), (10, 0)):
        lines += [f"level_t{k}_{j} = {1.08 if (code >> j) & 1 else 0.001}" for j in range(5)]
    path.write_text("\n".join(lines) + "\n")
    trims, fall = calibration.read_calibration(path, 1.08)
    assert trims == {8: 0b10011, 9: 16, 10: 0} and fall == pytest.approx(13.1e-6)
    path.write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(calibration.CalibrationError, match="no level"):
        calibration.read_calibration(path, 1.08)
    path.write_text("\n".join(lines[1:]) + "\n")
    with pytest.raises(calibration.CalibrationError, match="switched off"):
        calibration.read_calibration(path, 1.08)
    path.write_text("\n".join(lines[:-1] + ["level_t10_4 = 0.5"]) + "\n")
    with pytest.raises(calibration.CalibrationError, match="sits at"):
        calibration.read_calibration(path, 1.08)


def test_ramp_bits():
    deck = calibration.ramp_deck({"r_term": 16000.0}, {"offset": 0.0}, {"after": {8: 16, 9: 16, 10: 16}}, 1.2, 0.3, 0.1)
    for bit in (1, 4, 10):
        line = next(line for line in deck.split("\n") if line.startswith(f"bbit{bit} "))
        expression = line.split("v=", 1)[1].replace("v(code)", "code").replace("floor", "np.floor")
        for code in (0, 5, 511, 512, 1023):
            assert eval(expression, {"np": np, "code": code}) == pytest.approx(1.2 * ((code >> (bit - 1)) & 1))
