"""Operating points of the transistor ladder (extracted core and drivers) at a set of codes and fixed trims."""

import re

import numpy as np

import network

INPUTS = ([f"b{bit}" for bit in range(1, 11)] + ["term"]
          + [name for k in network.TRIMMED for name in [f"t{k}_{j}" for j in range(network.TRIM_BITS)] + [f"h{k}"]])


class TransistorError(Exception):
    pass


def input_levels(code, trims, vdd):
    levels = {f"b{bit}": vdd * ((code >> (bit - 1)) & 1) for bit in range(1, 11)}
    levels["term"] = 0.0
    for k in network.TRIMMED:
        for j in range(network.TRIM_BITS):
            levels[f"t{k}_{j}"] = vdd * ((trims[k] >> j) & 1)
        levels[f"h{k}"] = vdd
    return levels


def ladder_deck(header, netlist, ladder_file, trims, codes, vdd, vrefh, vrefl):
    first = input_levels(codes[0], trims, vdd)
    lines = [
        "* pamlad transistor ladder at the model's trim codes",
        f".include {header}",
        f".include {netlist}",
        f".include {ladder_file}",
        ".option klu",
        "",
        f"vsupply supply 0 {vdd}",
        "rsupply supply vdd 0.5",
        f"vrefh_source refh 0 {vrefh}",
        "rrefh refh vrefh 1",
        f"vrefl_source refl 0 {vrefl}",
        "rrefl refl vrefl 1",
        "",
        "* logic outputs through their drivers' output resistance",
    ]
    for name in INPUTS:
        lines += [f"v{name} {name}_source 0 {first[name]}", f"r{name} {name}_source {name} 200"]
    lines += ["", "xladder vdd 0 vrefh vrefl n10 " + " ".join(INPUTS) + " pamlad_ladder", "", ".control", "set num_threads=1"]
    for code in codes:
        levels = input_levels(code, trims, vdd)
        lines += [f"alter v{bit} dc = {levels[bit]}" for bit in INPUTS if bit.startswith("b")]
        lines += ["op", f"let code{code} = v(n10)", f"print code{code} >> ladder_levels.txt", "destroy all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


LINE = re.compile(r"^code(\d+)\s*=\s*(\S+)$")


def read_levels(path, codes):
    levels = {}
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            line = line.strip()
            if not line:
                continue
            match = LINE.match(line)
            if not match:
                raise TransistorError(f"{path}:{number}: cannot read '{line}'")
            code, value = int(match[1]), float(match[2])
            if code in levels:
                raise TransistorError(f"{path}:{number}: code {code} appears twice")
            if not np.isfinite(value):
                raise TransistorError(f"{path}:{number}: code {code} is at {match[2]}")
            levels[code] = value
    missing = sorted(set(codes) - set(levels))
    if missing:
        raise TransistorError(f"{path}: no level for codes {missing}")
    return levels


def endpoint_inl(levels):
    """{code: endpoint INL in LSB} of a set of codes that holds 0 and 1023, and the endpoint LSB."""
    if 0 not in levels or 1023 not in levels:
        raise TransistorError("the code set needs 0 and 1023 for an endpoint fit")
    lsb = (levels[1023] - levels[0]) / 1023
    if lsb <= 0:
        raise TransistorError(f"the ladder does not rise (endpoint LSB {lsb:.3g} V)")
    return {code: (level - levels[0]) / lsb - code for code, level in levels.items()}, lsb


def agreement(model, transistors):
    """|model - transistors| on the DNL of the 511 to 512 step and, worst over the codes, on the INL."""
    model_inl, model_lsb = endpoint_inl(model)
    transistor_inl, transistor_lsb = endpoint_inl(transistors)
    if set(model) != set(transistors):
        raise TransistorError("model and transistors hold different codes")
    for code in (511, 512):
        if code not in model:
            raise TransistorError(f"code {code} is missing")
    model_carry = (model[512] - model[511]) / model_lsb - 1
    transistor_carry = (transistors[512] - transistors[511]) / transistor_lsb - 1
    return {
        "carry_diff_lsb": abs(model_carry - transistor_carry),
        "inl_diff_lsb": max(abs(model_inl[code] - transistor_inl[code]) for code in model),
        "carry_model_lsb": model_carry,
        "carry_transistor_lsb": transistor_carry,
        "inl_model_lsb": max(abs(value) for value in model_inl.values()),
        "inl_transistor_lsb": max(abs(value) for value in transistor_inl.values()),
        "lsb_model_uv": model_lsb * 1e6,
        "lsb_transistor_uv": transistor_lsb * 1e6,
    }
