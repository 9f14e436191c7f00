"""Expected calibration sequence of the logic and its comparison with a bench run."""

import os
import re
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from measure.calibrate import clocks_to_done  # noqa: E402
from measure.run import MeasureError  # noqa: E402
from model.ladder import Ladder, lsb  # noqa: E402

CLOCK = 100e-9
FIRST_EDGE = 50e-9
BRANCHES = (8, 9, 10)
TRIM_BITS = 5
TRIM_MID = 16
SYNC_CLOCKS = 2
REFERENCE_CLOCKS = 24
SETTLE_CLOCKS = 3
FINAL_STROBES = 3
CAL_CLOCKS = 120
RESET_BITS = 0x7F

SIGNALS = (
    [f"b{bit}" for bit in range(1, 11)] + ["term"]
    + [f"t{branch}_{bit}" for branch in BRANCHES for bit in range(TRIM_BITS)]
    + [f"h{branch}" for branch in BRANCHES] + ["cmp_en", "az", "strobe"]
)

# each clock is sampled a quarter period after its rising edge and a quarter after its falling one
PHASES = {"high": CLOCK / 4, "low": 3 * CLOCK / 4}

# the smallest comparator input that a case may ask the model comparator to decide
DECISIVE_LSB = 0.05


def controls(bits, term, trims, search=None, az=0, cmp_en=1, strobe=0):
    """Levels of every output for one clock; strobe is its level in the clock's low phase."""
    state = {f"b{bit}": bits >> (bit - 1) & 1 for bit in range(1, 11)}
    state["term"] = term
    for index, branch in enumerate(BRANCHES):
        for bit in range(TRIM_BITS):
            state[f"t{branch}_{bit}"] = trims[index] >> bit & 1
        state[f"h{branch}"] = int(index != search)
    state.update(cmp_en=cmp_en, az=az, strobe=strobe)
    return state


def reset_state():
    return controls(RESET_BITS, 1, (TRIM_MID,) * 3, az=1)


def sequence(answers):
    """Expected outputs from reset release, one state per clock, and the trims found.

    Clock 0 holds the release and clock n follows the n-th rising edge after it.
    answers[index] lists the comparator's decisions for a branch, True when the
    branch is above its reference: one for each of the first four trials and
    one for each strobe of the fifth.
    """
    trims = [TRIM_MID] * 3
    clocks = [reset_state() for _ in range(SYNC_CLOCKS)]
    for index, branch in enumerate(BRANCHES):
        reference = (1 << (branch - 1)) - 1
        if index:
            clocks += [controls(reference, 1, trims, az=1) for _ in range(REFERENCE_CLOCKS)]
        clocks.append(controls(reference, 1, trims))
        decisions = list(answers[index])
        trim = 0
        for trial in range(TRIM_BITS):
            mask = TRIM_MID >> trial
            trim |= mask
            trims[index] = trim
            alone = 1 << (branch - 1)
            clocks += [controls(alone, 0, trims, search=index) for _ in range(SETTLE_CLOCKS)]
            strobes = FINAL_STROBES if trial == TRIM_BITS - 1 else 1
            clocks += [controls(alone, 0, trims, search=index, strobe=1) for _ in range(strobes)]
            votes, decisions = decisions[:strobes], decisions[strobes:]
            if len(votes) != strobes:
                raise ValueError(f"b{branch} has too few answers")
            if 2 * sum(votes) > strobes:
                trim &= ~mask
        trims[index] = trim
        if decisions:
            raise ValueError(f"b{branch} has too many answers")
    clocks.append(controls(0, 0, trims, cmp_en=0))
    return clocks, tuple(trims)


def conversion(trims, code):
    return controls(code, 0, trims, cmp_en=0)


def edge(clock, release):
    """Time of the clock-th rising edge after release; clock 0 is the last one before it."""
    return FIRST_EDGE + (np.floor((release - FIRST_EDGE) / CLOCK) + clock) * CLOCK


def code_at(codes, time):
    """Code input at a time, from [(start, code)] in time order."""
    value = None
    for start, code in codes:
        if start <= time:
            value = code
    if value is None:
        raise MeasureError(f"no code input at {time:.4g} s")
    return value


def sample_times(begin, end):
    """(rising edge, phase, time) of every sample strictly between two times."""
    times = []
    rise = edge(0, begin)
    while rise < end:
        for phase, offset in PHASES.items():
            if begin < rise + offset < end:
                times.append((rise, phase, rise + offset))
        rise += CLOCK
    return times


def expected_samples(releases, interrupts, answers, codes, stop):
    """[(time, label, state)] for every sample of a run, and the trims it must find.

    releases are the times at which rst_n rises, and interrupts the times at which
    it falls again (None after the last release). Reset is held from time zero.
    """
    clocks, trims = sequence(answers)
    samples = []
    start = FIRST_EDGE
    for release, interrupt in zip(releases, interrupts):
        for _, _, time in sample_times(start, release):
            samples.append((time, f"reset, {time * 1e6:.3f} us", reset_state()))
        end = stop if interrupt is None else interrupt
        for rise, phase, time in sample_times(release, end):
            clock = round((rise - edge(0, release)) / CLOCK)
            # done is not in the cosim vector, so it is checked through the code
            # register, which loads on the clock after done rises
            if clock < len(clocks):
                state = dict(clocks[clock])
            elif clock == len(clocks):
                state = conversion(trims, 0)
            else:
                state = conversion(trims, code_at(codes, rise))
            if phase == "high":
                state["strobe"] = 0
            label = f"release at {release * 1e6:.2f} us, clock {clock} {phase}"
            samples.append((time, label, state))
        start = end
    return samples, trims


def answers_of(ladder, disturbances=None, vrefh=0.30, vrefl=0.10):
    """The comparator's decisions for a ladder, and its input at each, in LSB.

    disturbances[index] optionally gives the input added at each of a branch's
    seven decisions, in LSB.
    """
    unit = lsb(vrefh, vrefl)
    trims = {branch: TRIM_MID for branch in BRANCHES}
    search = {branch: True for branch in BRANCHES}
    answers = []
    inputs = []
    for index, branch in enumerate(BRANCHES):
        reference = ladder.output((1 << (branch - 1)) - 1, trims, search, term=True,
                                  vrefh=vrefh, vrefl=vrefl)
        halves = {**search, branch: False}
        added = list(disturbances[index]) if disturbances else [0.0] * 7
        decisions = []
        trim = 0
        for trial in range(TRIM_BITS):
            mask = TRIM_MID >> trial
            trim |= mask
            trims[branch] = trim
            alone = ladder.output(1 << (branch - 1), trims, halves, vrefh=vrefh, vrefl=vrefl)
            strobes = FINAL_STROBES if trial == TRIM_BITS - 1 else 1
            votes = []
            for _ in range(strobes):
                inputs.append((alone - reference) / unit + added.pop(0))
                votes.append(inputs[-1] > 0)
            decisions += votes
            if 2 * sum(votes) > strobes:
                trim &= ~mask
        trims[branch] = trim
        answers.append(decisions)
    return answers, inputs


def read_waveforms(path):
    """Time and the sampled signals from an ngspice wrdata file with a header."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            data = np.array([[float(value) for value in line.split()] for line in handle if line.strip()])
    except ValueError as error:
        raise MeasureError(f"{path}: {error}") from None
    if data.ndim != 2:
        raise MeasureError(f"{path}: rows of unequal length or no rows")
    names = [re.sub(r"^v\((.*)\)$", r"\1", name) for name in header]
    if not names or names[0] != "time" or data.shape[1] != len(names) or len(data) < 2:
        raise MeasureError(f"{path}: not a time column and {len(names) - 1} signals")
    missing = sorted(set(SIGNALS) - set(names))
    if missing:
        raise MeasureError(f"{path}: no waveform of {', '.join(missing)}")
    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"{path}: time does not increase")
    return time, {name: data[:, column] for column, name in enumerate(names) if column}


def level(time, wave, at, vdd):
    """0 or 1 for a valid logic level, None for anything between 20 % and 80 % of vdd."""
    value = float(np.interp(at, time, wave))
    if value > 0.8 * vdd:
        return 1
    if value < 0.2 * vdd:
        return 0
    return None


def compare(time, waves, samples, vdd):
    """Names of the failed checks, one for every signal that differs in a sample."""
    if samples and (samples[0][0] < time[0] or samples[-1][0] > time[-1]):
        raise MeasureError("the waveforms do not cover the samples")
    failures = []
    for at, label, state in samples:
        for name in SIGNALS:
            got = level(time, waves[name], at, vdd)
            if got != state[name]:
                seen = "invalid" if got is None else got
                failures.append(f"{label}: {name} is {seen}, expected {state[name]}")
    return failures


def enable_falls(time, wave, vdd, after):
    """Times at which cmp_en falls through vdd / 2 after a time."""
    above = wave > vdd / 2
    index = np.nonzero(above[:-1] & ~above[1:])[0]
    falls = []
    for i in index:
        fall = time[i] + (wave[i] - vdd / 2) / (wave[i] - wave[i + 1]) * (time[i + 1] - time[i])
        if fall > after:
            falls.append(float(fall))
    return falls


def clock_count(time, wave, vdd, release):
    falls = enable_falls(time, wave, vdd, release)
    if not falls:
        return None
    return clocks_to_done(release, falls[0], CLOCK, FIRST_EDGE)


RESET_FIGURE = re.compile(r"^(\w+) = (\d+)$")
RESET_UNKNOWN = re.compile(r"^unknown: (\w+(?:\[\d\])?) at \d+\.\d{3} ns, outputs [01xz]{33}$")
RESET_FIGURES = ("checks", "clock_edges", "conversion_clocks", "unknown_outputs")

# the reset test runs from reset assertion to release + 136 clocks, so done is
# high before the last 16 rising edges
RESET_EDGES = 333
RESET_CONVERSION_CLOCKS = 136 - CAL_CLOCKS


def reset_unknowns(text):
    """Output bits unknown at any time after reset assertion, from the reset test's log."""
    figures = {}
    named = set()
    for line in text.splitlines():
        if line.startswith("unknown:"):
            match = RESET_UNKNOWN.match(line)
            if not match or match[1] in named:
                raise MeasureError(f"the reset test printed an unreadable line: {line}")
            named.add(match[1])
        elif line.split(" ", 1)[0] in RESET_FIGURES:
            match = RESET_FIGURE.match(line)
            if not match or match[1] in figures:
                raise MeasureError(f"the reset test printed an unreadable line: {line}")
            figures[match[1]] = int(match[2])
    missing = [name for name in RESET_FIGURES if name not in figures]
    if missing:
        raise MeasureError(f"the reset test printed no {', '.join(missing)}")
    if figures["clock_edges"] != RESET_EDGES:
        raise MeasureError(f"the reset test saw {figures['clock_edges']} clock edges,"
                           f" not {RESET_EDGES}")
    if figures["checks"] < RESET_EDGES:
        raise MeasureError(f"the reset test made {figures['checks']} checks"
                           f" over {RESET_EDGES} clock edges")
    if figures["conversion_clocks"] != RESET_CONVERSION_CLOCKS:
        raise MeasureError(f"the reset test saw {figures['conversion_clocks']} clocks"
                           f" of conversion, not {RESET_CONVERSION_CLOCKS}")
    if figures["unknown_outputs"] != len(named):
        raise MeasureError(f"the reset test counted {figures['unknown_outputs']} unknown outputs"
                           f" and named {len(named)}")
    return figures["unknown_outputs"]


def ladder_for(case):
    """The network of model/ladder.py with a case's resistances, for the expected answers."""
    return Ladder(r_unit=case["r_unit"], r_a=tuple(case["r_a"]), ron_high=case["ron_high"],
                  ron_low=case["ron_low"], r_source=case["r_source"])
