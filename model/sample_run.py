"""One corner and seed of the model: parameters from the extracted core, then calibration through the RTL."""

import glob
import os
import time

import calibration
import network
import seed

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OSDI = ("pamlad_ladder", "pamlad_comparator", "pamlad_buffer")
COSIM = os.path.join(ROOT, "build", "cosim", "pamlad_cosim.so")


class Setting:
    """The corner and seed that signoff gives a command bench."""

    def __init__(self, environment):
        try:
            self.folder = environment["SIGNOFF_DIR"]
            self.header = environment["SIGNOFF_HEADER"]
            self.netlist = environment["SIGNOFF_NETLIST"]
            self.corner = environment["SIGNOFF_CORNER"]
            self.vdd = float(environment["SIGNOFF_VDD"])
            self.vrefh = float(environment["SIGNOFF_VREFH"])
            self.vrefl = float(environment["SIGNOFF_VREFL"])
        except KeyError as missing:
            raise seed.SimulationError(f"{missing} is not set") from None
        self.seed = int(environment.get("SIGNOFF_SEED") or 0)
        self.environment = model_environment(self.folder, environment)


def model_environment(folder, environment):
    """ngspice's start-up file with the model's compiled modules added where signoff's does not load them."""
    paths = [os.path.join(ROOT, "build", "model", f"{name}.osdi") for name in OSDI]
    missing = [path for path in paths + [COSIM] if not os.path.exists(path)]
    if missing:
        raise seed.SimulationError(f"{', '.join(missing)} not built; run make model cosim")
    lines = []
    given = environment.get("SPICE_USERINIT_DIR")
    if given:
        with open(os.path.join(given, ".spiceinit")) as handle:
            lines = handle.read().splitlines()
    else:
        lines = ["set num_threads=1"] + [f"osdi {path}" for path in sorted(glob.glob(
            os.path.join(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2/libs.tech/ngspice/osdi/*.osdi")))]
    lines += [f"osdi '{path}'" for path in paths if not any(os.path.basename(path) in line for line in lines)]
    init = os.path.join(folder, "model_init")
    os.makedirs(init, exist_ok=True)
    with open(os.path.join(init, ".spiceinit"), "w") as handle:
        handle.write("\n".join(lines) + "\n")
    return {**environment, "SPICE_USERINIT_DIR": init}


def write(folder, name, text):
    path = os.path.join(folder, name)
    with open(path, "w") as handle:
        handle.write(text)
    return path


def simulate(setting, name, text):
    path = write(setting.folder, f"{name}.sp", text)
    return seed.run_ngspice(path, os.path.join(setting.folder, f"{name}.log"), setting.environment)


def core_parameters(setting, with_buffer=True):
    """Ladder and buffer parameters of this corner and seed, and the largest error of the buffer fit."""
    with open(setting.netlist) as handle:
        text = handle.read()
    resistors, switches = network.read_core(text)
    placed, devices = network.place_devices(resistors, switches)
    ports = seed.core_ports(text)
    names = [name for chain in placed.values() for name in chain]
    switch_names = [name for name, _ in devices.values()]
    states = [seed.gate_levels(setting.vdd, state) for state in seed.STATES]
    results = [os.path.join(setting.folder, f"core_{index}.txt") for index in range(len(states))]
    for path in results + [os.path.join(setting.folder, "buffer_dc.txt")]:
        if os.path.exists(path):
            os.remove(path)
    deck = seed.core_deck(setting.header, setting.netlist, ports, names, switch_names,
                          setting.vdd, setting.vrefh, setting.vrefl)
    simulate(setting, "core", deck)
    values = [seed.read_vectors(path) for path in results]
    ladder = seed.ladder_parameters(placed, devices, values, states)
    if not with_buffer:
        return ladder, None, None
    simulate(setting, "buffer", seed.buffer_deck(setting.header, setting.netlist, setting.vdd, setting.corner))
    buffer, fit_error = seed.buffer_parameters(os.path.join(setting.folder, "buffer_dc.txt"))
    return ladder, buffer, fit_error


def calibrate(setting, ladder):
    """Trim codes that the RTL finds on the model with this seed's comparator noise and offset."""
    held, decision, offset = calibration.noise_draws(setting.corner, setting.seed)
    deck = calibration.calibration_deck(ladder, offset, held, decision, setting.vdd, setting.vrefh,
                                        setting.vrefl, COSIM)
    results = os.path.join(setting.folder, "calibration.txt")
    if os.path.exists(results):
        os.remove(results)
    simulate(setting, "calibration", deck)
    return calibration.read_calibration(results, setting.vdd)


def ramps(setting, ladder, buffer, states, node="out"):
    deck = calibration.ramp_deck(ladder, buffer, states, setting.vdd, setting.vrefh, setting.vrefl, node)
    simulate(setting, "ramp", deck)
    return calibration.read_ramp(os.path.join(setting.folder, "ramp.txt"), list(states))


class Stopwatch:
    def __init__(self):
        self.start = time.perf_counter()
        self.laps = {}

    def lap(self, name):
        now = time.perf_counter()
        self.laps[name] = now - self.start
        self.start = now
