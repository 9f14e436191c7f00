import importlib.util
import os
import shutil
import subprocess

import numpy as np
import pytest

from measure import logic

SCRIPT = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))),
                      "benches", "logic", "run.py")
spec = importlib.util.spec_from_file_location("logic_bench", SCRIPT)
run = importlib.util.module_from_spec(spec)
spec.loader.exec_module(run)
FAULT = os.path.join(run.ROOT, "tests", "faults", "code_register_no_reset.patch")


def points(text):
    values = [float(value) for value in text[len("pwl("):-1].split()]
    return np.array(values[0::2]), np.array(values[1::2])


def test_disturbance_at_the_fifth_strobes():
    case = run.CASES["majority"]
    releases, _, _, _ = run.timeline(case)
    time, value = points(run.disturbance_source(releases, run.disturbances(case)))
    assert np.all(np.diff(time) > 0)
    strobe = lambda clock: logic.edge(clock, releases[-1]) + logic.PHASES["low"]
    seen = [np.interp(strobe(clock), time, value) / run.LSB for clock in (18, 22, 23, 24, 25, 69, 70, 71)]
    assert seen == pytest.approx([0, 3, -3, -3, 0, -3, -3, 3], abs=1e-6)


def test_no_disturbance_without_a_pattern():
    case = run.CASES["sequence"]
    releases, _, _, _ = run.timeline(case)
    _, value = points(run.disturbance_source(releases, run.disturbances(case)))
    assert np.all(value == 0)


def test_reset_source_of_the_interrupted_case():
    releases, interrupts, codes, stop = run.timeline(run.CASES["sequence"])
    time, value = points(run.reset_source(releases, interrupts))
    assert np.all(np.diff(time) > 0)
    level = lambda at: np.interp(at, time, value)
    assert level(releases[0] - 1e-9) == 0 and level(releases[0] + 1e-9) == pytest.approx(run.VDD)
    assert level(interrupts[0] + 1e-9) == 0 and level(releases[1] - 1e-9) == 0
    assert level(stop) == pytest.approx(run.VDD)
    assert releases[1] - interrupts[0] == pytest.approx(3e-6)


def test_code_file_is_msb_first():
    text = run.code_file([(0.0, 0x201), (1e-6, 0x002)])
    assert text.splitlines() == ["0.000000e+00 1s 0s 0s 0s 0s 0s 0s 0s 0s 1s",
                                 "1.000000e-06 0s 0s 0s 0s 0s 0s 0s 0s 1s 0s"]


def test_failed_simulation_raises(tmp_path):
    (tmp_path / "logic.sp").write_text("* broken deck\nr1 a 0 1k\nx1 a b missing_cell\n.end\n")
    with pytest.raises(run.MeasureError):
        run.simulate([str(tmp_path)])


def test_missing_build_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(run, "BUILT", ["build/logic/no_such_model.osdi"])
    with pytest.raises(run.MeasureError, match="not built"):
        run.measure()


def test_reset_test_of_the_rtl(tmp_path):
    assert run.reset_test(str(tmp_path)) == 0


def test_code_register_without_reset_is_counted(tmp_path, monkeypatch):
    tree = tmp_path / "tree"
    shutil.copytree(os.path.join(run.ROOT, "rtl"), tree / "rtl")
    subprocess.run(["patch", "-p1", "-s", "-i", FAULT], cwd=tree, check=True)
    monkeypatch.setattr(run, "ROOT", str(tree))
    assert run.reset_test(str(tmp_path)) == 10
    log = (tmp_path / "reset_test.log").read_text()
    # bits follow the unloaded register for the clock on which done rises
    assert all(f"unknown: bits[{bit}] at 15350.001 ns" in log for bit in range(10))
