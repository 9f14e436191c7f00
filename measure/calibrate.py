"""Whole-circuit calibration figures: clock count, carries, supply current, function error."""

import math
import os
import re
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from measure.run import BITS, MeasureError, main, run_dir  # noqa: E402

CODE_FILE = os.path.join(ROOT, "tests", "cases", "calibrate_codes.txt")
CARRIES = {8: 127, 9: 255, 10: 511}
TRIM_BITS = 5
FULL_SCALE = 2**BITS - 1

# output level: the mean over 200 ns that end 50 ns before the next code,
# at least 300 ns (the settling limit) after the code arrives
SETTLE = 300e-9
AVERAGE = 200e-9
MARGIN = 50e-9

SCALAR = re.compile(r"^(\w+) = (\S+)$")
TRIM = re.compile(r"^trim t(\d+)_(\d) level = (\S+)$")
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumk])?$", re.IGNORECASE)
SCALE = {None: 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
STATES = {"0s": "0", "1s": "1"}


def spice_number(text):
    match = NUMBER.match(text)
    if not match:
        raise MeasureError(f"'{text}' is not a number")
    suffix = match[2].lower() if match[2] else None
    return float(match[1]) * SCALE[suffix]


def read_codes(path):
    """Return [(start time, code)] of the measured windows of a d_source code file.

    The file's first vector, at time 0, holds through calibration and is not measured.
    """
    vectors = []
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            fields = line.split()
            if not fields or line.startswith("*"):
                continue
            if len(fields) != BITS + 1 or any(state not in STATES for state in fields[1:]):
                raise MeasureError(f"{path}:{number}: not a time and {BITS} strong bits")
            time = spice_number(fields[0])
            if vectors and time <= vectors[-1][0]:
                raise MeasureError(f"{path}:{number}: time does not increase")
            vectors.append((time, int("".join(STATES[state] for state in fields[1:]), 2)))
    if not vectors or vectors[0][0] != 0:
        raise MeasureError(f"{path}: the first vector must be at time 0")
    windows = vectors[1:]
    if not windows:
        raise MeasureError(f"{path}: no measured code")
    codes = [code for _, code in windows]
    repeated = sorted({code for code in codes if codes.count(code) > 1})
    if repeated:
        raise MeasureError(f"{path}: codes {repeated} appear more than once")
    return windows


def read_results(path):
    """Return (scalars, trim node voltages) from the bench's file."""
    scalars, trims = {}, {}
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            line = line.strip()
            if not line:
                continue
            if match := TRIM.match(line):
                trims[(int(match[1]), int(match[2]))] = float(match[3])
            elif match := SCALAR.match(line):
                scalars[match[1]] = float(match[2])
            else:
                raise MeasureError(f"{path}:{number}: cannot read '{line}'")
    return scalars, trims


def read_output(path):
    """Return time and output voltage from the bench's waveform file."""
    data = np.loadtxt(path, ndmin=2)
    if data.shape[0] < 2 or data.shape[1] != 2:
        raise MeasureError(f"{path}: expected two columns of time and voltage")
    time, out = data[:, 0], data[:, 1]
    if np.any(np.diff(time) <= 0):
        raise MeasureError(f"{path}: time does not increase")
    return time, out


def code_levels(windows, time, out, stop, ready):
    """Output level of each code window; a window ends at the next code or at stop."""
    levels = {}
    ends = [start for start, _ in windows[1:]] + [stop]
    for (start, code), end in zip(windows, ends):
        if start < ready:
            raise MeasureError(f"code {code} arrives at {start:.4g} s, before done at {ready:.4g} s")
        last = end - MARGIN
        first = last - AVERAGE
        if first < start + SETTLE:
            raise MeasureError(f"the window of code {code} is too short to settle")
        if first < time[0] or last > time[-1]:
            raise MeasureError(f"the output waveform does not cover code {code}")
        levels[code] = float(np.interp(np.linspace(first, last, 201), time, out).mean())
    return levels


def clocks_to_done(release, enable_fall, period, delay):
    """Rising clock edges from reset release up to the one that raises done."""
    first = math.ceil((release - delay) / period)
    last = math.floor((enable_fall - delay) / period) + 1
    if last < first:
        raise MeasureError("cmp_en fell before reset was released")
    return last - first + 1


def done_time(enable_fall, period, delay):
    """The rising clock edge after cmp_en falls."""
    return delay + (math.floor((enable_fall - delay) / period) + 1) * period


def trim_codes(trims, vdd):
    codes = {}
    for branch in CARRIES:
        code = 0
        for bit in range(TRIM_BITS):
            try:
                level = trims[(branch, bit)]
            except KeyError:
                raise MeasureError(f"no level for trim bit {bit} of b{branch}") from None
            if 0.2 * vdd < level < 0.8 * vdd:
                raise MeasureError(f"trim bit {bit} of b{branch} is at {level:.3f} V")
            code |= (level > vdd / 2) << bit
        codes[branch] = code
    return codes


def conversion_figures(levels):
    """Endpoint-fit error over the code set and the DNL of the three trimmed carries."""
    needed = {0, FULL_SCALE} | {code for low in CARRIES.values() for code in (low, low + 1)}
    missing = sorted(needed - set(levels))
    if missing:
        raise MeasureError(f"no output level for codes {missing}")
    lsb = (levels[FULL_SCALE] - levels[0]) / FULL_SCALE
    if lsb <= 0:
        raise MeasureError(f"output does not rise with code (endpoint LSB {lsb:.3g} V)")
    codes = np.array(sorted(levels))
    fit = levels[0] + codes * lsb
    errors = (np.array([levels[code] for code in codes]) - fit) / lsb
    carries = {
        branch: (levels[low + 1] - levels[low]) / lsb - 1 for branch, low in CARRIES.items()
    }
    return lsb, float(np.abs(errors).max()), carries


def measure():
    folder = run_dir()
    scalars, trims = read_results(os.path.join(folder, "calibrate.dat"))
    time, out = read_output(os.path.join(folder, "calibrate_out.dat"))
    windows = read_codes(CODE_FILE)
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
        release, period, delay = (scalars[k] for k in ("release", "clock_period", "clock_delay"))
        enable_fall, idd, stop = scalars["enable_fall"], scalars["idd"], scalars["tstop"]
    except KeyError as missing:
        raise MeasureError(f"{missing} is missing") from None
    ready = done_time(enable_fall, period, delay)
    levels = code_levels(windows, time, out, stop, ready)
    lsb, function_error, carries = conversion_figures(levels)
    figures = {
        "cal_clocks": clocks_to_done(release, enable_fall, period, delay),
        "dnl_major_lsb": max(abs(value) for value in carries.values()),
        "function_err_lsb": function_error,
        "idd_ua": -idd * 1e6,
        "lsb_uv": lsb * 1e6,
    }
    for branch, value in carries.items():
        figures[f"carry{branch}_lsb"] = value
    for branch, code in trim_codes(trims, vdd).items():
        figures[f"trim{branch}"] = code
    return figures


if __name__ == "__main__":
    main(measure)
