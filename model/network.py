"""Places of the extracted core's devices in the ladder model, found by the nets they connect."""

import re

TRIMMED = (8, 9, 10)
TRIM_BITS = 5
MAIN_BITS = 7


class NetlistError(Exception):
    pass


def resistor_places():
    """Model parameter of every resistor place, with its two nodes in the model's names."""
    places = {"r_term": ("n1", "tend")}
    for bit in range(1, MAIN_BITS + 1):
        places[f"r_leg{bit}"] = (f"n{bit}", f"l{bit}")
    for bit in range(1, 10):
        places[f"r_series{bit}"] = (f"n{bit}", f"n{bit + 1}")
    for k in TRIMMED:
        places[f"r_a{k}"] = (f"c{k}_{k}", f"n{k}")
    for k in TRIMMED:
        places[f"r_fixed{k}"] = (f"c{k}_1", "VREFL")
        places[f"r_split{k}"] = (f"c{k}_1", f"hend{k}")
        for j in range(1, k + 1):
            end = f"e{k}_{j - 1}" if j <= TRIM_BITS else f"s{k}"
            places[f"r_cal{k}_leg{j}"] = (f"c{k}_{j}", end)
        for j in range(1, k):
            places[f"r_cal{k}_series{j}"] = (f"c{k}_{j}", f"c{k}_{j + 1}")
    return places


def switch_places():
    """Model parameter of every switch: (core port on its gate, its two nodes in the model's names)."""
    pairs = {"term": ("term", "tend", "VREFH")}
    pairs |= {f"b{bit}": (f"b{bit}", f"l{bit}", "VREFH") for bit in range(1, MAIN_BITS + 1)}
    pairs |= {f"source{k}": (f"b{k}", f"s{k}", "VREFH") for k in TRIMMED}
    for k in TRIMMED:
        pairs |= {f"t{k}_{j}": (f"t{k}_{j}", f"e{k}_{j}", f"s{k}") for j in range(TRIM_BITS)}
        pairs[f"h{k}"] = (f"h{k}", f"hend{k}", f"s{k}")
    places = {}
    for name, (gate, node, high) in pairs.items():
        places[f"ron_high_{name}"] = (gate, node, high)
        places[f"ron_low_{name}"] = (gate + "b", node, "VREFL")
    return places


def model_net(net):
    """The model's name of an extracted net; nets inside a coded calibration section are flattened."""
    match = re.fullmatch(r"xcal(\d+)_(c\d|e\d|hend)", net)
    if not match:
        return net
    k, inner = match[1], match[2]
    if inner == "hend":
        return f"hend{k}"
    return f"{inner[0]}{k}_{inner[1]}"


def read_core(text, cell="pamlad_core"):
    """Resistors [(name, a, b)] and switches [(name, drain, gate, source)] of a cell's netlist."""
    body = re.search(rf"(?ims)^\.subckt\s+{cell}\b.*?^\.ends\b", text)
    if not body:
        raise NetlistError(f"no subcircuit {cell}")
    lines = body[0].replace("\n+", " ").split("\n")
    resistors, switches = [], []
    for line in lines[1:-1]:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0][0] in "xX":
            parts = [word for word in words if "=" not in word]
            if len(parts) == 5 and parts[4] == "rppd":
                resistors.append((parts[0].lower(), parts[1], parts[2]))
            elif len(parts) == 6 and parts[5] == "sg13_lv_nmos":
                switches.append((parts[0].lower(), parts[1], parts[2], parts[3]))
            else:
                raise NetlistError(f"cannot place '{line.strip()}'")
    if not resistors or not switches:
        raise NetlistError(f"{cell} holds {len(resistors)} resistors and {len(switches)} switches")
    return resistors, switches


def chains(resistors, switches, keep):
    """Series chains of resistors between nets that are kept or that more than two devices share.

    Returns {(net a, net b): [resistor names]} with the nets in the model's names.
    """
    touches = {}
    for name, a, b in resistors:
        for net in (a, b):
            touches.setdefault(net, []).append(name)
    for name, drain, _, source in switches:
        for net in (drain, source):
            touches.setdefault(net, []).append(name)
    ends = {name: (a, b) for name, a, b in resistors}

    def inner(net):
        return model_net(net) not in keep and len(touches[net]) == 2 and all(device in ends for device in touches[net])

    found, used = {}, set()
    for name, a, b in resistors:
        if name in used or (a == b):
            continue
        if inner(a) and inner(b):
            continue
        start = b if inner(a) else a
        chain, net, device = [], start, name
        while True:
            chain.append(device)
            used.add(device)
            first, second = ends[device]
            net = second if first == net else first
            if not inner(net):
                break
            device = next(other for other in touches[net] if other != device)
        key = tuple(sorted((model_net(start), model_net(net))))
        if key in found:
            raise NetlistError(f"two resistor chains join {key[0]} and {key[1]}")
        found[key] = chain
    left = [name for name, a, b in resistors if name not in used and a != b]
    if left:
        raise NetlistError(f"resistors in a loop of inner nets: {', '.join(left)}")
    return found


def place_devices(resistors, switches):
    """Device names behind every model parameter: {parameter: [names]} of resistors, {parameter: (name, gate)} of switches."""
    places = resistor_places()
    keep = {net for pair in places.values() for net in pair}
    found = chains(resistors, switches, keep)
    placed = {}
    for parameter, (a, b) in places.items():
        key = tuple(sorted((a, b)))
        if key not in found:
            raise NetlistError(f"no resistor joins {a} and {b} for {parameter}")
        placed[parameter] = found.pop(key)
    stray = {key: chain for key, chain in found.items() if not set(key) <= {"VSS"}}
    if stray:
        key = next(iter(stray))
        raise NetlistError(f"resistors between {key[0]} and {key[1]} have no place in the model")

    by_gate = {}
    for name, drain, gate, source in switches:
        if gate in by_gate:
            raise NetlistError(f"gate {gate} drives more than one switch")
        by_gate[gate] = (name, {model_net(drain), model_net(source)})
    devices = {}
    for parameter, (gate, node, other) in switch_places().items():
        if gate not in by_gate:
            raise NetlistError(f"no switch has its gate on {gate}")
        name, nets = by_gate.pop(gate)
        if nets != {node, other}:
            raise NetlistError(f"the switch on gate {gate} joins {' and '.join(sorted(nets))}, not {node} and {other}")
        devices[parameter] = (name, gate)
    if by_gate:
        raise NetlistError(f"switches with no place in the model: gates {', '.join(sorted(by_gate))}")
    return placed, devices
