"""Merge the finger transistors of an extracted netlist back into multi-finger devices.

Magic extracts every finger of a PCell transistor as a device of its own, so the
core's 100 switch transistors come back as 2,400 and a whole-circuit transient
runs five to ten times longer. Fingers that share gate, bulk, length and the pair
of diffusion nets are one device: widths, areas and perimeters add, and ng counts
the fingers. A finger whose drain is the device's source adds its source area and
perimeter to the device's drain, and the other way round. Wiring capacitors and
resistors pass through unchanged.

usage: python3 layout/merge_fingers.py EXTRACTED MERGED
"""

import re
import sys

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
SUMMED = ("w", "ad", "as", "pd", "ps")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
NUMBER = re.compile(r"^([-+]?[0-9.]+(?:e[-+]?\d+)?)([fpnum]?)$", re.IGNORECASE)


class NetlistError(Exception):
    pass


def value_of(text):
    match = NUMBER.match(text)
    if not match:
        raise NetlistError(f"cannot read the value '{text}'")
    return float(match[1]) * SCALE[match[2].lower()]


def logical_lines(lines):
    """Join continuation lines."""
    joined = []
    for line in lines:
        line = line.rstrip("\n")
        if line.startswith("+"):
            if not joined:
                raise NetlistError("a continuation line opens the netlist")
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    return joined


def parse_mos(line):
    fields = line.split()
    positional = [field for field in fields[1:] if "=" not in field]
    if len(positional) != 5 or positional[4] not in MOS_MODELS:
        return None
    drain, gate, source, bulk, model = positional
    parameters = dict(field.split("=", 1) for field in fields[1:] if "=" in field)
    for name in SUMMED + ("l",):
        if name not in parameters:
            raise NetlistError(f"{fields[0]} has no {name}")
    if parameters.get("ng", "1") != "1":
        raise NetlistError(f"{fields[0]} already has {parameters['ng']} fingers")
    return fields[0], drain, gate, source, bulk, model, parameters


def merge(lines):
    devices = {}
    order = []
    passed = []
    for line in logical_lines(lines):
        parsed = parse_mos(line) if line[:1] in "Xx" else None
        if parsed is None:
            passed.append(line)
            continue
        name, drain, gate, source, bulk, model, parameters = parsed
        key = (model, gate, bulk, parameters["l"], frozenset((drain, source)))
        if key not in devices:
            others = {field: value for field, value in parameters.items() if field not in SUMMED + ("l",)}
            devices[key] = {"name": name, "drain": drain, "source": source, "fingers": 0,
                            "l": parameters["l"], "others": others, **{field: 0.0 for field in SUMMED}}
            order.append(key)
        device = devices[key]
        others = {field: value for field, value in parameters.items() if field not in SUMMED + ("l",)}
        if others != device["others"]:
            raise NetlistError(f"{name} differs from {device['name']} in {others}")
        device["fingers"] += 1
        if drain != device["drain"]:
            parameters = {**parameters, "ad": parameters["as"], "as": parameters["ad"],
                          "pd": parameters["ps"], "ps": parameters["pd"]}
        for field in SUMMED:
            device[field] += value_of(parameters[field])

    ends = [index for index, line in enumerate(passed) if line.strip().lower().startswith(".ends")]
    if len(ends) != 1 or not any(line.lower().startswith(".subckt") for line in passed):
        raise NetlistError("expected exactly one subcircuit")
    merged = []
    for key in order:
        model, gate, bulk, _, _ = key
        device = devices[key]
        merged.append(
            f"{device['name']} {device['drain']} {gate} {device['source']} {bulk} {model}"
            f" w={device['w'] * 1e6:.6g}u l={device['l']} ng={device['fingers']}"
            f" ad={device['ad'] * 1e12:.6g}p as={device['as'] * 1e12:.6g}p"
            f" pd={device['pd'] * 1e6:.6g}u ps={device['ps'] * 1e6:.6g}u"
            + "".join(f" {field}={value}" for field, value in device["others"].items())
        )
    at = ends[0]
    return passed[:at] + merged + passed[at:], sum(d["fingers"] for d in devices.values()), len(order)


def main(arguments):
    if len(arguments) != 2:
        print(__doc__.strip().splitlines()[-1], file=sys.stderr)
        return 2
    source, target = arguments
    try:
        with open(source) as handle:
            lines, fingers, merged = merge(handle.readlines())
    except (OSError, NetlistError) as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        return 1
    if fingers == 0:
        print(f"merge_fingers: no transistor in {source}", file=sys.stderr)
        return 1
    with open(target, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    print(f"merge_fingers: {fingers} fingers into {merged} transistors")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
