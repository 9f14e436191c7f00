import numpy as np
import pytest
from post_script import figures_of, run_post

from measure import calibrate
from measure.run import MeasureError

VREFL, LSB = 0.1, 0.2 / 1024
WINDOWS = calibrate.read_codes(calibrate.CODE_FILE)
STOP = WINDOWS[-1][0] + 1e-6


def ideal_levels(**moves):
    """Output levels of an ideal converter, with named codes moved by a number of LSB."""
    levels = {code: VREFL + code * LSB for _, code in WINDOWS}
    for name, lsb in moves.items():
        levels[int(name[1:])] += lsb * LSB
    return levels


def staircase(levels, step=10e-9):
    """Output on a uniform step: each code's level, 0.1 V before the first code."""
    time = np.arange(0, STOP + step / 2, step)
    out = np.full_like(time, VREFL)
    for start, code in WINDOWS:
        out[time >= start] = levels[code]
    return time, out


def write_results(folder, levels, trims=(9, 20, 4), enable_fall=23.0511e-6, vdd=1.2):
    lines = [
        "release = 11.2e-6",
        "clock_period = 100e-9",
        "clock_delay = 50e-9",
        f"enable_fall = {enable_fall:.10e}",
        "idd = -7.5e-05",
        f"tstop = {STOP:.10e}",
    ]
    for branch, code in zip((8, 9, 10), trims):
        for bit in range(5):
            lines.append(f"trim t{branch}_{bit} level = {vdd * (code >> bit & 1):.10e}")
    (folder / "calibrate.dat").write_text("\n".join(lines) + "\n")
    np.savetxt(folder / "calibrate_out.dat", np.column_stack(staircase(levels)))


def test_code_file():
    assert [code for _, code in WINDOWS] == [0, 127, 128, 255, 256, 511, 512, 1023, 341, 682, 64]
    starts = np.array([start for start, _ in WINDOWS])
    assert starts[0] == pytest.approx(24e-6)
    assert np.diff(starts) == pytest.approx(np.full(len(starts) - 1, 0.6e-6))


def test_code_bits_msb_first(tmp_path):
    path = tmp_path / "codes.txt"
    path.write_text("* two codes\n0 " + "0s " * 10 + "\n1.5u 1s 1s" + " 0s" * 8 + "\n2u" + " 0s" * 9 + " 1s\n")
    assert calibrate.read_codes(path) == [(pytest.approx(1.5e-6), 768), (pytest.approx(2e-6), 1)]


@pytest.mark.parametrize("text", [
    "0" + " 0s" * 10 + "\n1u" + " 0s" * 9 + " 2s\n",
    "0" + " 0s" * 10 + "\n1u" + " 0s" * 9 + "\n",
    "0" + " 0s" * 10 + "\n1x" + " 0s" * 10 + "\n",
    "0" + " 0s" * 10 + "\n2u" + " 1s" * 10 + "\n1u" + " 0s" * 10 + "\n",
    "1u" + " 0s" * 10 + "\n2u" + " 1s" * 10 + "\n",
    "0" + " 0s" * 10 + "\n1u" + " 1s" * 10 + "\n2u" + " 1s" * 10 + "\n",
    "* only a comment\n",
])
def test_garbled_code_file_fails(tmp_path, text):
    path = tmp_path / "codes.txt"
    path.write_text(text)
    with pytest.raises(MeasureError):
        calibrate.read_codes(path)


def test_level_is_taken_late_in_the_window():
    # the first code window steps from 0.1 V to 0.2 V at 500 ns: the level is the late value
    windows = [(1e-6, 5), (2e-6, 6)]
    time = np.arange(0, 3e-6, 10e-9)
    out = np.where(time < 1.5e-6, 0.1, 0.2)
    out[time >= 2e-6] = 0.3
    levels = calibrate.code_levels(windows, time, out, 3e-6 - 10e-9, 0.5e-6)
    assert levels[5] == pytest.approx(0.2, abs=1e-9)
    assert levels[6] == pytest.approx(0.3, abs=1e-9)


def test_short_or_early_window_fails():
    time = np.arange(0, 3e-6, 10e-9)
    out = np.full_like(time, 0.1)
    with pytest.raises(MeasureError):
        calibrate.code_levels([(1e-6, 5), (1.4e-6, 6)], time, out, 2.9e-6, 0.5e-6)
    with pytest.raises(MeasureError):
        calibrate.code_levels([(1e-6, 5), (2e-6, 6)], time, out, 2.9e-6, 1.5e-6)
    with pytest.raises(MeasureError):
        calibrate.code_levels([(1e-6, 5), (2e-6, 6)], time, out, 4e-6, 0.5e-6)


def test_ideal_converter(tmp_path):
    write_results(tmp_path, ideal_levels())
    result = run_post("calibrate", tmp_path)
    assert result.returncode == 0, result.stderr
    figures = figures_of(result.stdout)
    assert figures["cal_clocks"] == 120
    assert figures["function_err_lsb"] < 1e-6
    assert figures["dnl_major_lsb"] < 1e-6
    assert figures["idd_ua"] == pytest.approx(75.0)
    assert figures["lsb_uv"] == pytest.approx(195.3125, rel=1e-5)
    assert (figures["trim8"], figures["trim9"], figures["trim10"]) == (9, 20, 4)


@pytest.mark.parametrize("b9, b10", [(-0.6, 0.3), (0.3, -0.6)])
def test_worst_carry_in_both_orders(tmp_path, b9, b10):
    write_results(tmp_path, ideal_levels(c256=b9, c512=b10))
    figures = figures_of(run_post("calibrate", tmp_path).stdout)
    assert figures["carry9_lsb"] == pytest.approx(b9, abs=1e-3)
    assert figures["carry10_lsb"] == pytest.approx(b10, abs=1e-3)
    assert figures["dnl_major_lsb"] == pytest.approx(0.6, abs=1e-3)


def test_carry_sign_and_size():
    # code 512 half an LSB high: the b10 carry is +0.5, b9's untouched
    _, _, carries = calibrate.conversion_figures(ideal_levels(c512=0.5))
    assert carries[10] == pytest.approx(0.5, abs=1e-3)
    assert carries[9] == pytest.approx(0.0, abs=1e-3)
    _, _, carries = calibrate.conversion_figures(ideal_levels(c511=0.5))
    assert carries[10] == pytest.approx(-0.5, abs=1e-3)


def test_worst_error_in_both_orders():
    _, first, _ = calibrate.conversion_figures(ideal_levels(c341=0.3, c682=-0.8))
    _, second, _ = calibrate.conversion_figures(ideal_levels(c341=-0.8, c682=0.3))
    assert first == pytest.approx(0.8, abs=0.01)
    assert second == pytest.approx(0.8, abs=0.01)


def test_endpoint_fit_ignores_gain_and_offset():
    levels = {code: 0.102 + code * LSB * 0.97 for _, code in WINDOWS}
    _, error, _ = calibrate.conversion_figures(levels)
    assert error < 1e-6


def test_clock_count():
    # release between edges 111 and 112; cmp_en falls after edge 230, done on edge 231
    assert calibrate.clocks_to_done(11.2e-6, 23.0511e-6, 100e-9, 50e-9) == 120
    assert calibrate.clocks_to_done(11.2e-6, 23.1511e-6, 100e-9, 50e-9) == 121
    with pytest.raises(MeasureError):
        calibrate.clocks_to_done(11.2e-6, 10e-6, 100e-9, 50e-9)


def test_trim_code_bit_order():
    trims = {(branch, bit): 1.2 * (bit == 0) for branch in (8, 9, 10) for bit in range(5)}
    assert calibrate.trim_codes(trims, 1.2) == {8: 1, 9: 1, 10: 1}
    trims[(9, 4)] = 1.2
    assert calibrate.trim_codes(trims, 1.2)[9] == 17


def test_undecided_trim_level_fails():
    trims = {(branch, bit): 0.0 for branch in (8, 9, 10) for bit in range(5)}
    trims[(8, 2)] = 0.6
    with pytest.raises(MeasureError):
        calibrate.trim_codes(trims, 1.2)


def test_falling_output_fails():
    levels = {code: 0.3 - code * LSB for _, code in WINDOWS}
    with pytest.raises(MeasureError):
        calibrate.conversion_figures(levels)


def test_missing_code_fails():
    levels = ideal_levels()
    del levels[511]
    with pytest.raises(MeasureError, match="511"):
        calibrate.conversion_figures(levels)


def test_late_done_fails(tmp_path):
    write_results(tmp_path, ideal_levels(), enable_fall=WINDOWS[0][0])
    result = run_post("calibrate", tmp_path)
    assert result.returncode != 0
    assert "before done" in result.stderr


def test_garbled_line_fails(tmp_path):
    write_results(tmp_path, ideal_levels())
    with open(tmp_path / "calibrate.dat", "a") as handle:
        handle.write("trim t8_0 level =\n")
    assert run_post("calibrate", tmp_path).returncode != 0


def test_garbled_waveform_fails(tmp_path):
    write_results(tmp_path, ideal_levels())
    with open(tmp_path / "calibrate_out.dat", "a") as handle:
        handle.write("3.6e-05 nonsense\n")
    assert run_post("calibrate", tmp_path).returncode != 0


def test_missing_tstop_fails(tmp_path):
    write_results(tmp_path, ideal_levels())
    text = (tmp_path / "calibrate.dat").read_text()
    (tmp_path / "calibrate.dat").write_text(
        "\n".join(line for line in text.splitlines() if not line.startswith("tstop")) + "\n"
    )
    result = run_post("calibrate", tmp_path)
    assert result.returncode != 0
    assert "tstop" in result.stderr


def test_missing_files_fail(tmp_path):
    assert run_post("calibrate", tmp_path).returncode != 0
    write_results(tmp_path, ideal_levels())
    (tmp_path / "calibrate_out.dat").unlink()
    assert run_post("calibrate", tmp_path).returncode != 0
