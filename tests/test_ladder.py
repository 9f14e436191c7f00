import os
import re
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))
import ladder  # noqa: E402

# the comment above each series resistor gives its drawn value in units of R
DRAWN = re.compile(r"^\*[^\n]*?(\d+\.\d+) R\b[^\n]*\nxra(\d+) ", re.MULTILINE)


def drawn_series():
    with open(os.path.join(ROOT, "spice", "core.sp")) as handle:
        found = {int(branch): float(value) for value, branch in DRAWN.findall(handle.read())}
    assert sorted(found) == list(ladder.TRIMMED), f"series resistors found in core.sp: {found}"
    return found


def test_solution_matches_the_drawn_core():
    solved = ladder.solve_series(ladder.Ladder())
    for branch, drawn in drawn_series().items():
        assert solved[branch] == pytest.approx(drawn, abs=5e-4), f"b{branch}"


def test_drawn_core_carries_at_mid_code():
    drawn = drawn_series()
    network = ladder.Ladder(r_a=tuple(drawn[k] for k in ladder.TRIMMED))
    for branch in ladder.TRIMMED:
        assert abs(ladder.carry_error(network, branch)) < 0.1, f"b{branch}"


def test_carry_sign_and_size():
    # b10's series resistor 0.1 % long: the branch is light by about 0.25 LSB
    network = ladder.Ladder(r_a=(0.87891, 0.97070, 1.01684 * 1.001))
    assert ladder.carry_error(network, 10) == pytest.approx(-0.25, abs=0.05)


def test_trim_step_is_half_an_lsb():
    network = ladder.Ladder()
    ladder.solve_series(network)
    for branch in ladder.TRIMMED:
        up = {k: ladder.TRIM_MID for k in ladder.TRIMMED}
        up[branch] += 1
        step = ladder.carry_error(network, branch, up) - ladder.carry_error(network, branch)
        assert step == pytest.approx(0.5, abs=0.05), f"b{branch}"
