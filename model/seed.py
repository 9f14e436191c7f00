"""Model parameters of one corner and seed from operating points of the extracted core and a buffer sweep."""

import os
import re
import subprocess

import numpy as np

import network

CORE_INSTANCE = "xcore"
BUFFER_STEP = 10e-3
BUFFER_CENTRE = 0.2

# Gate states of the operating points. The first two flip every gate, so that each
# switch conducts in one of them. The third repeats the other half of the trim bits
# with their branches on, because a switch to S_k is 14 ohm with S_k at VREFH and
# 7 ohm at VREFL, and only the first matters in operation.
STATES = (
    {"code": 0b1111010101, "term": True, "trim": 0b10101, "half": True},
    {"code": 0b0000101010, "term": False, "trim": 0b01010, "half": False},
    {"code": 0b1111010101, "term": True, "trim": 0b01010, "half": False},
)

# Operating points of the buffer and bias at 1.08 V, the yield rows' supply. Given as a
# nodeset, the corner's own lets the buffer's operating point converge without gmin
# stepping, which took 0.4 s of a run.
BUFFER_NODES = (
    "ibuf", "icmp", "out", "xbias.db", "xbias.dc", "xbias.dm2", "xbias.enb", "xbias.kick",
    "xbias.nb", "xbias.nc", "xbias.pc", "xbias.pct", "xbias.src", "xbias.vcas", "xbias.vgb",
    "xbias.vgc", "xbias.vgk", "xbias.vgn", "xbias.vgp", "xbias.y", "xbuffer.drive",
    "xbuffer.folda", "xbuffer.foldb", "xbuffer.mirror", "xbuffer.pa", "xbuffer.pb",
    "xbuffer.stage1", "xbuffer.tail", "xbuffer.vbn", "xbuffer.vcn", "xbuffer.vcp", "xbuffer.vpb",
    "xbuffer.xcc.1", "xbuffer.zero",
)
BUFFER_NODESET = {
    "tt": (
        0.5686, 0.9403, 0.1992, 0.1886, 0.0, 0.277, 1.08, 0.0017, 0.1998, 0.4676, 1.08, 0.5022,
        0.0619, 0.5048, 0.3505, 0.0, 0.4891, 0.2143, 0.5047, 0.2195, 0.2661, 0.199, 0.1991, 0.5602,
        0.9509, 0.9509, 0.5795, 0.6419, 0.2576, 0.4539, 0.4716, 0.5591, 0.5795, 0.5795,
    ),
    "ss_1v08_m40": (
        0.5096, 0.9496, 0.1997, 0.1351, 0.0, 0.3394, 1.08, 0.0022, 0.139, 0.476, 1.08, 0.4318,
        0.047, 0.5344, 0.4245, 0.0, 0.6688, 0.2987, 0.4885, 0.2801, 0.3631, 0.1993, 0.2053, 0.5114,
        0.9567, 0.9594, 0.781, 0.7096, 0.3238, 0.532, 0.4172, 0.5059, 0.781, 0.781,
    ),
    "ff_1v32_85": (
        0.6345, 0.9388, 0.1985, 0.2355, 0.0, 0.2223, 1.08, 0.0014, 0.2694, 0.4691, 1.0795, 0.5891,
        0.0754, 0.4924, 0.283, 0.0, 0.3255, 0.1379, 0.5283, 0.1719, 0.1755, 0.2045, 0.1967, 0.6144,
        0.9445, 0.9431, 0.3909, 0.5705, 0.1974, 0.3888, 0.5311, 0.6193, 0.3909, 0.3909,
    ),
}
NODESET_SUPPLY = 1.08


class SimulationError(Exception):
    pass


def core_ports(text, cell="pamlad_core"):
    match = re.search(rf"(?im)^\.subckt\s+{cell}\s+(.*(?:\n\+.*)*)", text)
    if not match:
        raise network.NetlistError(f"no subcircuit {cell}")
    return match[1].replace("\n+", " ").split()


def gate_levels(vdd, state):
    """Voltage of every gate port of the core in one of the states."""
    levels = {"term": state["term"]}
    for bit in range(1, 11):
        levels[f"b{bit}"] = bool((state["code"] >> (bit - 1)) & 1)
    for k in network.TRIMMED:
        for j in range(network.TRIM_BITS):
            levels[f"t{k}_{j}"] = bool((state["trim"] >> j) & 1)
        levels[f"h{k}"] = state["half"]
    volts = {}
    for port, high in levels.items():
        volts[port] = vdd if high else 0.0
        volts[port + "b"] = 0.0 if high else vdd
    return volts


def measuring_state(parameter, states):
    """Index of the first state in which a switch conducts, with its branch on where it ends on S_k."""
    gate, _, other = network.switch_places()[parameter]
    for index, levels in enumerate(states):
        if levels[gate] > 0 and (not other.startswith("s") or levels["b" + other[1:]] > 0):
            return index
    raise SimulationError(f"no operating point has {parameter} conducting")


def resistor_vector(name):
    return f"@n.{CORE_INSTANCE}.{name}.nr1[r_dc]"


def switch_vector(name):
    return f"@n.{CORE_INSTANCE}.{name}.nsg13_lv_nmos[gds]"


def core_deck(header, netlist, ports, resistors, switches, vdd, vrefh, vrefl):
    gates = [port for port in ports if port not in ("VREFH", "VREFL", "n10", "VSS")]
    states = [gate_levels(vdd, state) for state in STATES]
    first = states[0]
    if set(gates) != set(first):
        raise network.NetlistError(f"core ports {' '.join(ports)} are not the ladder's")
    lines = [
        "* pamlad core operating points at one seed",
        f".include {header}",
        f".include {netlist}",
        ".option klu",
        "",
        "* references through their source resistance",
        f"vrefh_source refh 0 {vrefh}",
        "rrefh refh vrefh 1",
        f"vrefl_source refl 0 {vrefl}",
        "rrefl refl vrefl 1",
        "",
        "* gates through the drivers' output resistance",
    ]
    for port in gates:
        lines += [f"vg_{port} g_{port} 0 {first[port]}", f"rg_{port} g_{port} {port} 200"]
    lines += ["", f"{CORE_INSTANCE} vrefh vrefl n10 0 " + " ".join(ports[4:]) + " pamlad_core"]
    lines += ["", ".control", "set num_threads=1"]
    vectors = [resistor_vector(name) for name in resistors] + [switch_vector(name) for name in switches]
    for index, levels in enumerate(states):
        if index:
            lines += [f"alter vg_{port} dc = {levels[port]}" for port in gates]
        lines += ["op"]
        lines += [f"print {vector} >> core_{index}.txt" for vector in vectors]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def nodeset_level(volts, vdd):
    """A node in the upper half of the supply keeps its distance from VDD."""
    return volts + (vdd - NODESET_SUPPLY) if volts > NODESET_SUPPLY / 2 else volts


def buffer_deck(header, netlist, vdd, corner):
    # a run of its own, because beside the core the buffer's operating point needs gmin
    # stepping, which made the run ten times longer
    lines = [
        "* pamlad buffer sweep at one seed",
        f".include {header}",
        f".include {netlist}",
        "",
        "* buffer from a source of one unit R, bias with the comparator branch off",
        f"vsupply supply 0 {vdd}",
        "rsupply supply vdd 0.5",
        f"vlevel level 0 {BUFFER_CENTRE}",
        "rladder level inp 8k",
        "xbuffer vdd 0 inp out out ibuf pamlad_buffer",
        "cload out 0 2p",
        "xbias vdd 0 cmp_en ibuf icmp pamlad_bias",
        "vcmp_en cmp_en_source 0 0",
        "rcmp_en cmp_en_source cmp_en 1k",
        "xicmp icmp icmp vdd vdd sg13_lv_pmos w=8u l=2u ng=2 as=1.84p ad=1.04p ps=11.84u pd=5.52u",
        "",
        ".nodeset " + " ".join(f"v({node})={nodeset_level(volts, vdd):.4g}"
                               for node, volts in zip(BUFFER_NODES, BUFFER_NODESET.get(corner, BUFFER_NODESET["tt"]))),
        "",
        ".control",
        "set num_threads=1",
        f"dc vlevel 0.1 0.3 {BUFFER_STEP}",
        "wrdata buffer_dc.txt v(out)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


VALUE = re.compile(r"^(@\S+)\s*=\s*(\S+)$")


def read_vectors(path):
    values = {}
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            line = line.strip()
            if not line:
                continue
            match = VALUE.match(line)
            if not match:
                raise SimulationError(f"{path}:{number}: cannot read '{line}'")
            try:
                value = float(match[2])
            except ValueError:
                raise SimulationError(f"{path}:{number}: '{match[2]}' is not a number") from None
            if not np.isfinite(value):
                raise SimulationError(f"{path}:{number}: {match[1]} is {match[2]}")
            values[match[1].lower()] = value
    return values


def ladder_parameters(placed, devices, values, states):
    """Resistances as the mean of the first two operating points, each switch from the one that measures it."""
    parameters = {}
    for parameter, chain in placed.items():
        total = 0.0
        for name in chain:
            key = resistor_vector(name).lower()
            if key not in values[0] or key not in values[1]:
                raise SimulationError(f"no resistance printed for {name}")
            total += 0.5 * (values[0][key] + values[1][key])
        if not total > 0:
            raise SimulationError(f"{parameter} is {total} Ohm")
        parameters[parameter] = total
    for parameter, (name, gate) in devices.items():
        key = switch_vector(name).lower()
        state = values[measuring_state(parameter, states)]
        if key not in state:
            raise SimulationError(f"no conductance printed for switch {name}")
        if not state[key] > 0:
            raise SimulationError(f"switch {name} on gate {gate} conducts {state[key]} S")
        parameters[parameter] = 1.0 / state[key]
    return parameters


def buffer_parameters(path, step=BUFFER_STEP, centre=BUFFER_CENTRE):
    """Offset and cubic transfer of the buffer about the centre of the output range."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise SimulationError(f"{path}: {error}") from None
    if data.shape[0] < 8 or data.shape[1] != 2 or not np.all(np.isfinite(data)):
        raise SimulationError(f"{path}: expected a sweep of input and output")
    level, out = data[:, 0], data[:, 1]
    if np.any(np.abs(np.diff(level) - step) > step * 1e-3):
        raise SimulationError(f"{path}: input steps are not {step} V")
    x = level - centre
    coefficients = np.polynomial.polynomial.polyfit(x, out - level, 3)
    residual = out - level - np.polynomial.polynomial.polyval(x, coefficients)
    return {
        "centre": centre,
        "offset": coefficients[0],
        "gain_error": coefficients[1],
        "curve2": coefficients[2],
        "curve3": coefficients[3],
    }, float(np.abs(residual).max())


def run_ngspice(deck_path, log_path, environment=None):
    with open(log_path, "w") as log:
        done = subprocess.run(["ngspice", "-b", deck_path], cwd=os.path.dirname(deck_path), stdout=log,
                              stderr=subprocess.STDOUT, env=environment)
    with open(log_path, errors="replace") as log:
        text = log.read()
    failure = re.search(r"(?im)^.*\b(error|fatal|timestep too small|aborted)\b.*$", text)
    if done.returncode != 0 or failure:
        reason = failure[0].strip() if failure else f"exit code {done.returncode}"
        raise SimulationError(f"ngspice failed on {os.path.basename(deck_path)}: {reason}; see {log_path}")
    return text
