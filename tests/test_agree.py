import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))
import transistors  # noqa: E402

CODES = (0, 127, 128, 255, 256, 511, 512, 1023)
LSB = 190e-6


def levels(carry_lsb=0.0, bow_lsb=0.0):
    found = {}
    for code in CODES:
        bow = bow_lsb * (1 - ((code - 511.5) / 511.5) ** 2)
        found[code] = 0.1 + (code + bow + carry_lsb * (code >= 512)) * LSB
    return found


def test_carry_difference():
    figures = transistors.agreement(levels(carry_lsb=0.1), levels(carry_lsb=-0.2))
    assert figures["carry_diff_lsb"] == pytest.approx(0.3, abs=0.005)
    assert figures["carry_model_lsb"] == pytest.approx(0.1, abs=0.005)
    assert figures["carry_transistor_lsb"] == pytest.approx(-0.2, abs=0.005)


def test_inl_difference_in_both_orders():
    flat, bowed = levels(), levels(bow_lsb=0.13)
    for model, measured in ((flat, bowed), (bowed, flat)):
        figures = transistors.agreement(model, measured)
        assert figures["inl_diff_lsb"] == pytest.approx(0.13, abs=0.002)
        assert figures["carry_diff_lsb"] < 0.01


def test_missing_code_fails():
    partial = levels()
    del partial[512]
    with pytest.raises(transistors.TransistorError):
        transistors.agreement(partial, partial)
    with pytest.raises(transistors.TransistorError):
        transistors.agreement(levels(), partial)


def test_read_levels(tmp_path):
    path = tmp_path / "ladder_levels.txt"
    path.write_text("code0 = 1.000000e-01\ncode1023 = 2.950000e-01\n")
    assert transistors.read_levels(path, [0, 1023]) == {0: 0.1, 1023: 0.295}
    with pytest.raises(transistors.TransistorError, match="no level"):
        transistors.read_levels(path, [0, 511, 1023])
    path.write_text("code0 = 1.000000e-01\nop failed\n")
    with pytest.raises(transistors.TransistorError, match="cannot read"):
        transistors.read_levels(path, [0])


def test_deck_sets_every_code_and_trim():
    trims = {8: 0b10110, 9: 16, 10: 1}
    deck = transistors.ladder_deck("h.spice", "n.spice", "pamlad.sp", trims, [0, 5, 1023], 1.08, 0.3, 0.1)
    assert "vt8_1 t8_1_source 0 1.08" in deck and "vt8_0 t8_0_source 0 0.0" in deck
    assert "vt10_0 t10_0_source 0 1.08" in deck and "vh9 h9_source 0 1.08" in deck
    assert deck.count("\nop\n") == 3
    code5 = deck.split("let code5")[0].rsplit("let code0", 1)[1]
    assert "alter vb1 dc = 1.08" in code5 and "alter vb2 dc = 0.0" in code5 and "alter vb3 dc = 1.08" in code5
