import os
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "layout"))
from merge_fingers import NetlistError, merge  # noqa: E402

FINGER = "sg13_lv_nmos ad=0.76p pd=4.38u as=0.5p ps=3u w=4u l=0.13u pre_layout=0"
NETLIST = [
    ".subckt cell a b g h VSS",
    f"X0 a g b VSS {FINGER}",
    f"X1 b g a VSS {FINGER}",
    f"X2 a g b VSS {FINGER}",
    f"X3 a h b VSS {FINGER}",
    "X4 a b VSS rppd l=61.6u w=2u b=0",
    "Cw0 a VSS 2.5e-15",
    ".ends cell",
]


def devices(lines):
    return {line.split()[0]: line for line in lines if line.startswith("X") and "sg13" in line}


def test_fingers_of_one_device_merge_in_either_orientation():
    lines, fingers, merged = merge(NETLIST)
    assert (fingers, merged) == (4, 2)
    first = devices(lines)["X0"].split()
    assert first[1:6] == ["a", "g", "b", "VSS", "sg13_lv_nmos"]
    assert "w=12u" in first and "ng=3" in first and "l=0.13u" in first
    assert "ad=2.02p" in first and "as=1.76p" in first and "pd=11.76u" in first and "ps=10.38u" in first
    assert "pre_layout=0" in first
    assert "ng=1" in devices(lines)["X3"]


def test_areas_stay_with_their_nets_when_a_reversed_finger_comes_first():
    lines, _, _ = merge([NETLIST[0], NETLIST[2], NETLIST[1], NETLIST[3], NETLIST[-1]])
    first = devices(lines)["X1"].split()
    assert first[1:4] == ["b", "g", "a"]
    assert "ad=1.76p" in first and "as=2.02p" in first and "pd=10.38u" in first and "ps=11.76u" in first


def test_other_elements_pass_unchanged_inside_the_subcircuit():
    lines, _, _ = merge(NETLIST)
    assert lines[0] == NETLIST[0] and lines[-1] == ".ends cell"
    assert NETLIST[5] in lines and NETLIST[6] in lines


def test_continuation_lines_are_joined():
    split = NETLIST[:1] + ["X0 a g b VSS sg13_lv_nmos ad=0.76p pd=4.38u", "+ as=0.5p ps=3u w=4u l=0.13u"] + NETLIST[-1:]
    lines, fingers, _ = merge(split)
    assert fingers == 1 and "w=4u" in devices(lines)["X0"]


@pytest.mark.parametrize("bad", [
    [NETLIST[0], "X0 a g b VSS sg13_lv_nmos ad=0.76p pd=4.38u as=0.5p ps=3u l=0.13u", NETLIST[-1]],
    [NETLIST[0], "X0 a g b VSS sg13_lv_nmos ad=0.76q pd=4.38u as=0.5p ps=3u w=4u l=0.13u", NETLIST[-1]],
    [NETLIST[0], "X0 a g b VSS sg13_lv_nmos ad=0.76p pd=4.38u as=0.5p ps=3u w=4u l=0.13u ng=2", NETLIST[-1]],
    [NETLIST[0], f"X0 a g b VSS {FINGER}", f"X1 b g a VSS {FINGER.replace('pre_layout=0', 'pre_layout=1')}",
     NETLIST[-1]],
    NETLIST[1:],
])
def test_garbled_netlist_fails(bad):
    with pytest.raises(NetlistError):
        merge(bad)


def test_script_fails_on_a_missing_file(tmp_path):
    script = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "layout", "merge_fingers.py")
    result = subprocess.run([sys.executable, script, str(tmp_path / "none.spice"), str(tmp_path / "out.spice")],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert not (tmp_path / "out.spice").exists()
