"""The model's power-up calibration through the RTL, and the code ramp of the calibrated model."""

import zlib

import numpy as np

import network

LSB_NOMINAL = 0.2 / 1024
CLOCK = 100e-9
RELEASE = 1e-6
RUN_CLOCKS = 125
CLOCKS = 140

# Comparator sizes at each corner from the sign-off run of revision 1661753: held and
# per-decision noise and the strobe correlation from the cmp_noise bench, and the mean
# and the 3 sigma about it of the residual_offset bench's six samples.
COMPARATOR = {
    "tt": {"held_uv": 13.86, "decision_uv": 18.92, "correlation": 0.411, "offset_lsb": 0.0059, "offset_3sigma_lsb": 0.0399},
    "ss_1v08_m40": {"held_uv": 11.51, "decision_uv": 15.78, "correlation": 0.512, "offset_lsb": 0.0215, "offset_3sigma_lsb": 0.0128},
    "ff_1v32_85": {"held_uv": 16.23, "decision_uv": 21.97, "correlation": 0.302, "offset_lsb": -0.0124, "offset_3sigma_lsb": 0.1313},
}

# logic output vector of the d_cosim wrapper, msb first
OUTPUTS = (["strobe", "az", "cmp_en", "h10", "h9", "h8"]
           + [f"t{k}_{j}" for k in (10, 9, 8) for j in range(4, -1, -1)]
           + ["term"] + [f"b{bit}" for bit in range(10, 0, -1)])

LADDER_PORTS = (["b" + str(bit) for bit in range(1, 11)] + ["term"]
                + [name for k in network.TRIMMED for name in [f"t{k}_{j}" for j in range(network.TRIM_BITS)] + [f"h{k}"]])
TRIM_PORTS = [f"t{k}_{j}" for k in network.TRIMMED for j in range(network.TRIM_BITS)]


class CalibrationError(Exception):
    pass


def comparator_sizes(corner):
    if corner not in COMPARATOR:
        raise CalibrationError(f"no comparator noise and offset sizes for corner {corner}")
    return COMPARATOR[corner]


def noise_draws(corner, seed, clocks=CLOCKS):
    """Held noise per clock, per-decision noise per clock and the residual offset, in volts.

    The held reference keeps the held noise of the clock in which the auto-zero opens.
    Decision noise is correlated from one clock to the next, as consecutive strobes are.
    """
    sizes = comparator_sizes(corner)
    rng = np.random.default_rng([int(seed), zlib.crc32(corner.encode())])
    held = sizes["held_uv"] * 1e-6 * rng.standard_normal(clocks)
    rho = sizes["correlation"]
    fresh = sizes["decision_uv"] * 1e-6 * rng.standard_normal(clocks)
    decision = np.empty(clocks)
    decision[0] = fresh[0]
    for clock in range(1, clocks):
        decision[clock] = rho * decision[clock - 1] + np.sqrt(1 - rho**2) * fresh[clock]
    offset = LSB_NOMINAL * (sizes["offset_lsb"] + sizes["offset_3sigma_lsb"] / 3 * rng.standard_normal())
    return held, decision, offset


def pwl(values, start, period=CLOCK, edge=5e-9):
    """Steps of one clock each, the first change at start plus one period."""
    points = [f"0 {values[0]:.6e}"]
    for clock in range(1, len(values)):
        time = start + clock * period
        points.append(f"{time:.6e} {values[clock - 1]:.6e} {time + edge:.6e} {values[clock]:.6e}")
    return "pwl(" + " ".join(points) + ")"


def instance(name, nodes, model, parameters):
    lines = [f"{name} " + " ".join(nodes) + f" {model}"]
    lines += [f"+ {key}={value:.9g}" for key, value in parameters.items()]
    return lines


def ladder_nodes(prefix, inputs, out):
    return ["vdd", "0", f"{prefix}vrefh", f"{prefix}vrefl", out] + list(inputs)


def references(prefix, vrefh, vrefl):
    return [
        f"v{prefix}refh_source {prefix}refh 0 {vrefh}",
        f"r{prefix}refh {prefix}refh {prefix}vrefh 1",
        f"v{prefix}refl_source {prefix}refl 0 {vrefl}",
        f"r{prefix}refl {prefix}refl {prefix}vrefl 1",
    ]


def calibration_deck(ladder, offset, held, decision, vdd, vrefh, vrefl, cosim):
    """Transient of the model ladder and comparator with the RTL from reset to done.

    The decision noise steps just after each rising clock edge, before the strobe of that
    clock. The held noise steps on falling edges, because the auto-zero opens on a rising
    edge and a step there would be held half-way.
    """
    delay = CLOCK / 2
    stop = RELEASE + RUN_CLOCKS * CLOCK
    if stop + CLOCK > delay + len(held) * CLOCK:
        raise CalibrationError("the noise draws end before the transient")
    lines = [
        "* pamlad model calibration through the logic",
        f"vsupply supply 0 {vdd}",
        "rsupply supply vdd 0.5",
        *references("", vrefh, vrefl),
        "",
        *instance("nladder", ladder_nodes("", LADDER_PORTS, "n10"), "ladder", ladder),
        ".model ladder pamlad_ladder",
        "cn10 n10 0 100f",
        "",
        "* comparator with the seed's noise and residual offset",
        "ncomparator vdd 0 n10 held_noise decision_noise cmp_en az strobe cmp comparator" + f" offset={offset:.6e}",
        ".model comparator pamlad_comparator",
        f"vheld held_noise 0 {pwl(held, delay + CLOCK / 2)}",
        f"vdecision decision_noise 0 {pwl(decision, delay)}",
        "ccmp cmp 0 5f",
        "",
        "* clock and reset",
        f"vclock clock_source 0 pulse(0 {vdd} {delay} 100p 100p {delay - 100e-12} {CLOCK})",
        "rclock clock_source clk 100",
        f"vreset reset_source 0 pwl(0 0 {RELEASE} 0 {RELEASE + 100e-12} {vdd})",
        "rreset reset_source rst_n 1k",
        "",
        "* logic with its code input held at zero",
        "ainputs [cmp rst_n clk] [d_cmp d_rst_n d_clk] logic_input",
        "acodes [0 0 0 0 0 0 0 0 0 0] [d_code9 d_code8 d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0] logic_input",
        f".model logic_input adc_bridge in_low={vdd / 2} in_high={vdd / 2} rise_delay=10p fall_delay=10p",
        "alogic [d_code9 d_code8 d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0 d_cmp d_rst_n d_clk]",
        "+ [" + " ".join(f"d_{name}" for name in OUTPUTS) + "] logic_model",
        f'.model logic_model d_cosim simulation="{cosim}"',
        "aoutputs [" + " ".join(f"d_{name}" for name in OUTPUTS) + "]",
        "+ [" + " ".join(f"l_{name}" for name in OUTPUTS) + "] logic_output",
        f".model logic_output dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p",
    ]
    lines += [f"r{name} l_{name} {name} 200" for name in OUTPUTS]
    lines += [
        "",
        ".control",
        "set num_threads=1",
        "save v(cmp_en) " + " ".join(f"v({name})" for name in TRIM_PORTS),
        f"tran 10n {stop:.6e} 0 20n uic",
        f"meas tran enable_fall when v(cmp_en)={vdd / 2} fall=1",
        "print enable_fall > calibration.txt",
    ]
    for name in TRIM_PORTS:
        lines.append(f"meas tran level_{name} find v({name}) at={stop - CLOCK:.6e}")
        lines.append(f"print level_{name} >> calibration.txt")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_calibration(path, vdd):
    """Trim codes found and the time at which the comparator was switched off."""
    values = {}
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            if not line.strip():
                continue
            fields = line.split()
            if len(fields) != 3 or fields[1] != "=":
                raise CalibrationError(f"{path}:{number}: cannot read '{line.strip()}'")
            values[fields[0]] = float(fields[2])
    if "enable_fall" not in values:
        raise CalibrationError(f"{path}: the comparator was never switched off")
    trims = {}
    for k in network.TRIMMED:
        code = 0
        for j in range(network.TRIM_BITS):
            level = values.get(f"level_t{k}_{j}")
            if level is None:
                raise CalibrationError(f"{path}: no level for trim bit {j} of b{k}")
            if 0.2 * vdd < level < 0.8 * vdd:
                raise CalibrationError(f"{path}: trim bit {j} of b{k} sits at {level:.3f} V")
            code |= (level > vdd / 2) << j
        trims[k] = code
    return trims, values["enable_fall"]


def trim_inputs(trims):
    """Ladder input nodes for a fixed trim state in operation: each bit on vdd or ground, halves on vdd."""
    inputs = {}
    for k in network.TRIMMED:
        for j in range(network.TRIM_BITS):
            inputs[f"t{k}_{j}"] = "vdd" if (trims[k] >> j) & 1 else "0"
        inputs[f"h{k}"] = "vdd"
    return inputs


def ramp_deck(ladder, buffer, states, vdd, vrefh, vrefl, node="out"):
    """DC sweep of all 1024 codes of the model ladder and buffer for each trim state; node is out or n10."""
    lines = [
        "* pamlad model code ramp",
        f"vsupply supply 0 {vdd}",
        "rsupply supply vdd 0.5",
        "vcode code 0 0",
    ]
    for bit in range(1, 11):
        low, high = 2 ** (bit - 1), 2**bit
        lines.append(f"bbit{bit} bit{bit} 0 v={vdd} * (floor((v(code) + 0.5) / {low}) - 2 * floor((v(code) + 0.5) / {high}))")
    saved = []
    for name, trims in states.items():
        inputs = trim_inputs(trims)
        nodes = [f"bit{bit}" for bit in range(1, 11)] + ["0"] + [inputs[port] for port in LADDER_PORTS[11:]]
        lines += ["", *references(f"{name}_", vrefh, vrefl)]
        lines += instance(f"n{name}_ladder", ladder_nodes(f"{name}_", nodes, f"{name}_n10"), "ladder", ladder)
        lines += instance(f"n{name}_buffer", ["0", f"{name}_n10", f"{name}_out"], "buffer", buffer)
        saved += [f"v({name}_{node})"]
    lines += [
        ".model ladder pamlad_ladder",
        ".model buffer pamlad_buffer",
        "",
        ".control",
        "set num_threads=1",
        "dc vcode 0 1023 1",
        "wrdata ramp.txt " + " ".join(saved),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def read_ramp(path, names):
    """{state: output voltage of codes 0 to 1023} from wrdata's pairs of columns."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise CalibrationError(f"{path}: {error}") from None
    if data.shape != (1024, 2 * len(names)) or not np.all(np.isfinite(data)):
        raise CalibrationError(f"{path}: expected 1024 codes of {len(names)} outputs, found {data.shape}")
    if np.any(np.abs(data[:, 0] - np.arange(1024)) > 1e-6):
        raise CalibrationError(f"{path}: the sweep does not step through the codes")
    return {name: data[:, 2 * index + 1] for index, name in enumerate(names)}
