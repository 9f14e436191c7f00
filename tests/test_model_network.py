import os
import re
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))
import network  # noqa: E402


def extracted_net(net):
    match = re.fullmatch(r"(c|e)(\d+)_(\d)", net)
    if match and (match[1] == "e" or int(match[3]) <= 4):
        return f"xcal{match[2]}_{match[1]}{match[3]}"
    match = re.fullmatch(r"hend(\d+)", net)
    return f"xcal{match[1]}_hend" if match else net


def synthetic_core(swap_gates=None, extra=""):
    """A core netlist in the extraction's naming: every leg of two units, one dummy, one switch per gate."""
    lines = [".subckt pamlad_core VREFH VREFL n10 VSS"]
    count = 0
    for parameter, (a, b) in network.resistor_places().items():
        middle = f"net_{count}"
        lines.append(f"X{count} {extracted_net(a)} {middle} VSS rppd l=61.6u w=2u b=0")
        lines.append(f"X{count + 1} {middle} {extracted_net(b)} VSS rppd l=61.6u w=2u b=0")
        count += 2
    lines.append(f"X{count} VSS VSS VSS rppd l=61.6u w=2u b=0")
    for parameter, (gate, node, other) in network.switch_places().items():
        count += 1
        if swap_gates and gate in swap_gates:
            gate = swap_gates[gate]
        lines.append(f"X{count} {extracted_net(node)} {gate} {extracted_net(other)} VSS sg13_lv_nmos w=64u l=0.13u")
    lines.append(extra)
    lines.append(".ends pamlad_core")
    return "\n".join(lines)


def test_every_place_is_found():
    resistors, switches = network.read_core(synthetic_core())
    placed, devices = network.place_devices(resistors, switches)
    assert len(placed) == 77 and len(devices) == 58
    assert all(len(chain) == 2 for chain in placed.values())
    assert devices["ron_high_t9_3"][1] == "t9_3"
    assert devices["ron_low_source10"][1] == "b10b"


def test_model_names_of_coded_sections():
    assert network.model_net("xcal8_c1") == "c8_1"
    assert network.model_net("xcal10_e4") == "e10_4"
    assert network.model_net("xcal9_hend") == "hend9"
    assert network.model_net("c10_10") == "c10_10"


def test_swapped_gates_fail():
    text = synthetic_core(swap_gates={"t8_2": "t8_2b", "t8_2b": "t8_2"})
    resistors, switches = network.read_core(text)
    with pytest.raises(network.NetlistError, match="t8_2"):
        network.place_devices(resistors, switches)


def test_stray_resistor_fails():
    text = synthetic_core(extra="X9999 n3 n5 VSS rppd l=61.6u w=2u b=0")
    resistors, switches = network.read_core(text)
    with pytest.raises(network.NetlistError, match="no place"):
        network.place_devices(resistors, switches)


def test_missing_leg_fails():
    text = "\n".join(line for line in synthetic_core().split("\n") if not line.startswith("X1 "))
    resistors, switches = network.read_core(text)
    with pytest.raises(network.NetlistError):
        network.place_devices(resistors, switches)


def test_garbled_netlist_fails():
    with pytest.raises(network.NetlistError):
        network.read_core("X1 a b VSS rppd\n")
    with pytest.raises(network.NetlistError, match="cannot place"):
        network.read_core(".subckt pamlad_core a b\nX1 a b c d e f g sg13_lv_pmos\n.ends\n")


def test_verilog_a_ladder_has_the_same_network():
    with open(os.path.join(ROOT, "model", "pamlad_ladder.va")) as handle:
        text = handle.read()
    resistors = {r: {a, b} for a, b, r in re.findall(r"`resistor\((\w+), (\w+), (\w+)\)", text)}
    assert resistors == {name: set(pair) for name, pair in network.resistor_places().items()}
    switches = {}
    for node, high, gate, r_high, r_low in re.findall(r"`pair\((\w+), (\w+), (\w+), (\w+), (\w+)\)", text):
        switches[r_high] = (gate, {node, high})
        switches[r_low] = (gate + "b", {node, "VREFL"})
    expected = {name: (gate, {node, other}) for name, (gate, node, other) in network.switch_places().items()}
    assert switches == expected
    declared = set(re.findall(r"parameter real (r\w+) =", text))
    assert declared == set(network.resistor_places()) | set(network.switch_places())
