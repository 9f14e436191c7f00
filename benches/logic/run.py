"""Logic bench: calibration sequences through the ladder model, and the reset test in Icarus."""

import os
import re
import subprocess
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, ROOT)
from measure import logic  # noqa: E402
from measure.run import MeasureError, emit, run_dir  # noqa: E402

BENCH = os.path.join(ROOT, "benches", "logic")
RTL = ["rtl/pamlad_reset_sync.sv", "rtl/pamlad_calibration.sv", "rtl/pamlad_logic.sv"]
BUILT = ["build/cosim/pamlad_cosim.so", "build/model/pamlad_ladder.osdi",
         "build/model/pamlad_comparator.osdi"]
VDD = 1.2
LSB = 0.2 / 1024
SOURCE_PAIRS = 8
SPICE_ERROR = re.compile(r"error|aborted|timestep too small", re.IGNORECASE)

# nominal network of the ladder model at tt
NOMINAL = {"r_unit": 8000.0, "r_a": (0.8787, 0.9704, 1.0165), "ron_high": 9.3, "ron_low": 11.5,
           "r_source": 1.0}

RELEASE = 2.0e-6
RECALIBRATE = 3.0e-6
CODES = [(0.0, 0x2A5), (124.5, 0x15A), (126.5, 0x3FF)]
STOP_CLOCKS = 128
RESET_SECONDS = 120

# comparator input added at the three strobes of each fifth trial, in LSB; each
# pattern has a strobe that disagrees with the majority at a different place
MAJORITY = ((3, -3, -3), (-3, -3, 3), (3, -3, 3))

# series resistors off their nominal values give branches too heavy or too light
CASES = {
    "sequence": {"ladder": NOMINAL, "interrupt": 60, "trims": (16, 16, 16)},
    "heavy_light": {"ladder": dict(NOMINAL, r_a=(0.833, 0.996, 1.017)), "trims": (10, 19, 11)},
    "range_ends": {"ladder": dict(NOMINAL, r_a=(0.88, 0.89, 1.098)), "trims": (16, 0, 31)},
    "majority": {"ladder": NOMINAL, "majority": MAJORITY, "trims": (17, 17, 18)},
}


def model_parameters(ladder):
    """Every resistance of the ladder model, from the network that gives the expected answers."""
    unit = ladder["r_unit"]
    high, low = ladder["ron_high"], ladder["ron_low"]
    values = {"r_term": 2 * unit}
    values.update({f"r_leg{bit}": 2 * unit for bit in range(1, 8)})
    values.update({f"r_series{bit}": unit for bit in range(1, 10)})
    switches = ["term"] + [f"b{bit}" for bit in range(1, 8)]
    for branch, r_a in zip(logic.BRANCHES, ladder["r_a"]):
        values[f"r_a{branch}"] = r_a * unit
        values[f"r_fixed{branch}"] = values[f"r_split{branch}"] = 4 * unit
        values.update({f"r_cal{branch}_leg{leg}": 2 * unit for leg in range(1, branch + 1)})
        values.update({f"r_cal{branch}_series{leg}": unit for leg in range(1, branch)})
        values[f"ron_high_source{branch}"] = high / SOURCE_PAIRS
        values[f"ron_low_source{branch}"] = low / SOURCE_PAIRS
        switches += [f"t{branch}_{bit}" for bit in range(logic.TRIM_BITS)] + [f"h{branch}"]
    for switch in switches:
        values[f"ron_high_{switch}"] = high
        values[f"ron_low_{switch}"] = low
    return values


def disturbances(case):
    """Comparator input added at each of the 21 decisions, in LSB."""
    added = []
    for pattern in case.get("majority", ((0, 0, 0),) * 3):
        added.append([0.0] * 4 + [float(value) for value in pattern])
    return added


def timeline(case):
    """Reset releases, the interrupts that follow them, and the stop time."""
    releases, interrupts = [RELEASE], [None]
    if "interrupt" in case:
        interrupt = logic.edge(case["interrupt"], RELEASE) + 30e-9
        interrupts = [interrupt, None]
        releases.append(interrupt + RECALIBRATE)
    last = releases[-1]
    codes = [(0.0 if clocks == 0 else logic.edge(0, last) + clocks * logic.CLOCK, code)
             for clocks, code in CODES]
    return releases, interrupts, codes, logic.edge(STOP_CLOCKS, last)


def pwl(points):
    return "pwl(" + " ".join(f"{t:.6e} {v:.6e}" for t, v in points) + ")"


def reset_source(releases, interrupts):
    points = [(0.0, 0.0)]
    for release, interrupt in zip(releases, interrupts):
        points += [(release, 0.0), (release + 100e-12, VDD)]
        if interrupt is not None:
            points += [(interrupt, VDD), (interrupt + 100e-12, 0.0)]
    return pwl(points)


def disturbance_source(releases, added):
    """The added input, stepped 10 ns after the rising edge that starts each decision clock."""
    clocks, _ = logic.sequence([[False] * 7] * 3)
    decisions = [clock for clock, state in enumerate(clocks) if state["strobe"]]
    values = [value for branch in added for value in branch]
    steps = {}
    for clock, value in zip(decisions, values):
        steps[logic.edge(clock, releases[-1]) + 10e-9] = value * LSB
        steps.setdefault(logic.edge(clock + 1, releases[-1]) + 10e-9, 0.0)
    points = [(0.0, 0.0)]
    for start in sorted(steps):
        points += [(start, points[-1][1]), (start + 1e-9, steps[start])]
    return pwl(points)


def code_file(codes):
    lines = []
    for start, code in codes:
        states = " ".join(f"{code >> bit & 1}s" for bit in reversed(range(10)))
        lines.append(f"{start:.6e} {states}")
    return "\n".join(lines) + "\n"


def write_case(folder, name, case):
    releases, interrupts, codes, stop = timeline(case)
    with open(os.path.join(BENCH, "logic.sp")) as handle:
        title, body = handle.read().replace("$ROOT", ROOT).split("\n", 1)
    block = [
        f".param tstop={stop:.6e}",
        ".csparam tstop={tstop}",
        f"vreset reset_source 0 {reset_source(releases, interrupts)}",
        f"vdisturbance disturbance_source 0 {disturbance_source(releases, disturbances(case))}",
        ".model ladder pamlad_ladder",
    ]
    block += [f"+ {key}={value:.6g}" for key, value in model_parameters(case["ladder"]).items()]
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, "logic.sp"), "w") as handle:
        handle.write(f"{title} ({name})\n" + "\n".join(block) + "\n" + body)
    with open(os.path.join(folder, "codes.txt"), "w") as handle:
        handle.write(code_file(codes))


def check_case(folder, name, case):
    """Names of the failed checks of one case, each prefixed by the case."""
    releases, interrupts, codes, stop = timeline(case)
    answers, inputs = logic.answers_of(logic.ladder_for(case["ladder"]), disturbances(case))
    smallest = min(abs(value) for value in inputs)
    samples, trims = logic.expected_samples(releases, interrupts, answers, codes, stop)
    time_axis, waves = logic.read_waveforms(os.path.join(folder, "logic.dat"))
    failures = logic.compare(time_axis, waves, samples, VDD)
    if smallest < logic.DECISIVE_LSB:
        failures.append(f"the case asks the comparator to decide {smallest:.3f} LSB")
    clocks = logic.clock_count(time_axis, waves["cmp_en"], VDD, releases[-1])
    if clocks != logic.CAL_CLOCKS:
        failures.append(f"calibration took {clocks} clocks, not {logic.CAL_CLOCKS}")
    if trims != case["trims"]:
        failures.append(f"the ladder's network gives trims {trims}, not {case['trims']}")
    print(f"{name}: trims {trims}, {clocks} clocks, smallest decision {smallest:.3f} LSB,"
          f" {len(samples)} samples", file=sys.stderr)
    return [f"{name}: {failure}" for failure in failures], len(samples) * len(logic.SIGNALS)


def reset_test(folder):
    image = os.path.join(folder, "reset_test.vvp")
    sources = [os.path.join(BENCH, "reset_test.sv")] + [os.path.join(ROOT, path) for path in RTL]
    try:
        compiled = subprocess.run(["iverilog", "-g2012", "-o", image] + sources,
                                  capture_output=True, text=True, timeout=RESET_SECONDS)
        log = compiled.stdout + compiled.stderr
        if compiled.returncode == 0:
            ran = subprocess.run(["vvp", "-n", image], capture_output=True, text=True,
                                 timeout=RESET_SECONDS)
            log += ran.stdout + ran.stderr
    except subprocess.TimeoutExpired as expired:
        raise MeasureError(f"the reset test did not finish in {RESET_SECONDS} s: {expired.cmd[0]}")
    with open(os.path.join(folder, "reset_test.log"), "w") as handle:
        handle.write(log)
    if compiled.returncode != 0 or ran.returncode != 0:
        raise MeasureError(f"the reset test did not run:\n{log}")
    return logic.reset_unknowns(log)


def simulate(folders):
    """Run ngspice on every case folder, one after the other."""
    failed = []
    for folder in folders:
        with open(os.path.join(folder, "run.log"), "w") as log:
            process = subprocess.run(["ngspice", "-b", "logic.sp"], cwd=folder, stdout=log,
                                     stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
        with open(os.path.join(folder, "run.log")) as handle:
            text = handle.read()
        if (process.returncode != 0 or SPICE_ERROR.search(text)
                or not os.path.exists(os.path.join(folder, "logic.dat"))):
            failed.append(folder)
    if failed:
        raise MeasureError("ngspice failed in " + ", ".join(failed))


def measure():
    folder = run_dir()
    missing = [path for path in BUILT if not os.path.exists(os.path.join(ROOT, path))]
    if missing:
        raise MeasureError(f"not built: {', '.join(missing)}")
    started = time.monotonic()
    unknowns = reset_test(folder)

    folders = {name: os.path.join(folder, name) for name in CASES}
    for name, case in CASES.items():
        write_case(folders[name], name, case)
    simulate(folders.values())
    failures = []
    checks = 0
    for name, case in CASES.items():
        found, made = check_case(folders[name], name, case)
        failures += found
        checks += made
    for failure in failures:
        print(f"failed: {failure}", file=sys.stderr)
    print(f"{len(failures)} of {checks} checks failed in {time.monotonic() - started:.1f} s",
          file=sys.stderr)
    return {"failures": len(failures), "unknown_outputs": unknowns, "checks": checks}


if __name__ == "__main__":
    try:
        emit(measure())
    except (MeasureError, OSError, ValueError) as error:
        print(f"logic bench failed: {error}", file=sys.stderr)
        sys.exit(1)
