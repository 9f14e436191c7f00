"""Routed flow of the logic on ihp-sg13g2 and its timing, DRC and power figures."""

import math
import os
import re
import shutil
import subprocess
import sys
import time
import xml.etree.ElementTree as ElementTree

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from measure.run import MeasureError, main  # noqa: E402

CONFIG = os.path.join(ROOT, "flow", "config.mk")
WORK = os.path.join(ROOT, "build", "flow")
STAGES = os.path.join("ihp-sg13g2", "pamlad_logic", "base")
CORNERS = ("slow", "fast")
TARGETS = ("finish", "drc")
TOOLS = ("make", "yosys", "openroad", "klayout")
CORES = 2

SLACK = re.compile(r"^\s*(-?\d+\.\d+)\s+slack \((MET|VIOLATED)\)\s*$", re.M)
POWER_TOTAL = re.compile(r"^Total((?:\s+\S+){4})\s+100\.0%\s*$", re.M)
ROUTE_COUNT = re.compile(r"Number of violations = (\d+)")
ANTENNA_NETS = re.compile(r"Found (\d+) net violations")
DIE_AREA = re.compile(r"^DIEAREA \( (-?\d+) (-?\d+) \) \( (-?\d+) (-?\d+) \) ;", re.M)
DEF_UNITS = re.compile(r"^UNITS DISTANCE MICRONS (\d+) ;", re.M)
CELL_TOTAL = re.compile(r"^\s*Total\s+(\d+)\s+\d+(?:\.\d+)?\s*$", re.M)
FILL_CELLS = re.compile(r"^\s*Fill cell\s+(\d+)\s+\d+(?:\.\d+)?\s*$", re.M)

# The kit's global and 800 um window density rules are judged on the filled
# die, so they are counted apart from the rules that the block alone must meet.
DENSITY_WORDS = ("density", "coverage ratio")


def read(path):
    if not os.path.isfile(path):
        raise MeasureError(f"{path} is missing")
    with open(path, errors="replace") as handle:
        return handle.read()


def sections(text):
    """Split a report at its '== NAME' headings."""
    found = {}
    name = None
    for line in text.splitlines():
        if line.startswith("== "):
            name = line[3:].strip()
            if name in found:
                raise MeasureError(f"section {name} appears twice")
            found[name] = []
        elif name is not None:
            found[name].append(line)
    return {key: "\n".join(lines) for key, lines in found.items()}


def path_slack(text, name):
    """Worst slack over the path groups of one report_checks."""
    found = SLACK.findall(text)
    paths = text.count("Startpoint:")
    if not found or len(found) != paths:
        raise MeasureError(f"{name}: {len(found)} slack lines for {paths} paths")
    for value, state in found:
        if (state == "VIOLATED") != (float(value) < 0):
            raise MeasureError(f"{name}: slack {value} marked {state}")
    return min(float(value) for value, _ in found)


def total_power(text, name):
    found = POWER_TOTAL.findall(text)
    if len(found) != 1:
        raise MeasureError(f"{name}: {len(found)} power totals, expected one")
    watts = float(found[0].split()[-1])
    if not math.isfinite(watts) or watts <= 0:
        raise MeasureError(f"{name}: total power {watts} W")
    return watts


def corner_figures(text):
    """Worst setup and hold slack over the corners, and the largest power."""
    parts = sections(text)
    setup, hold, power = {}, {}, {}
    for corner in CORNERS:
        for check, store in (("setup", setup), ("hold", hold)):
            name = f"{corner} {check}"
            if name not in parts:
                raise MeasureError(f"no {name} section")
            store[corner] = path_slack(parts[name], name)
        name = f"{corner} power"
        if name not in parts:
            raise MeasureError(f"no {name} section")
        power[corner] = total_power(parts[name], name)
    figures = {
        "setup_slack_ns": min(setup.values()),
        "hold_slack_ns": min(hold.values()),
        "power_uw": max(power.values()) * 1e6,
    }
    for corner in CORNERS:
        figures[f"setup_slack_{corner}_ns"] = setup[corner]
        figures[f"hold_slack_{corner}_ns"] = hold[corner]
        figures[f"power_{corner}_uw"] = power[corner] * 1e6
    return figures


def route_violations(log, drc_report):
    """Violations left by detailed routing, from its log and its report."""
    counts = ROUTE_COUNT.findall(log)
    if not counts:
        raise MeasureError("detailed routing log has no violation count")
    listed = sum(1 for line in drc_report.splitlines() if line.startswith("violation type:"))
    if int(counts[-1]) != listed:
        raise MeasureError(f"routing log counts {counts[-1]} violations, its report lists {listed}")
    return listed


def antenna_violations(log):
    counts = ANTENNA_NETS.findall(log)
    if not counts:
        raise MeasureError("detailed routing log has no antenna check")
    return int(counts[-1])


def layout_violations(database):
    """Items in KLayout's DRC report database, outside and inside the density rules."""
    try:
        root = ElementTree.fromstring(database)
    except ElementTree.ParseError as error:
        raise MeasureError(f"DRC report database: {error}") from None
    categories = root.find("categories")
    items = root.find("items")
    if root.tag != "report-database" or categories is None or items is None:
        raise MeasureError("DRC report database lacks its categories or items")
    rules = {category.findtext("name"): category.findtext("description") or ""
             for category in categories.findall("category")}
    counts = {"drc": 0, "density": 0}
    for item in items.findall("item"):
        rule = (item.findtext("category") or "").strip("'")
        if rule not in rules:
            raise MeasureError(f"DRC item of unknown rule {rule!r}")
        density = any(word in rules[rule] for word in DENSITY_WORDS)
        counts["density" if density else "drc"] += 1
    return counts["drc"], counts["density"]


def die_area_um2(definition):
    units = DEF_UNITS.search(definition)
    box = DIE_AREA.search(definition)
    if not units or not box:
        raise MeasureError("final DEF has no units or die area")
    x0, y0, x1, y1 = (int(value) for value in box.groups())
    return (x1 - x0) * (y1 - y0) / int(units.group(1)) ** 2


def cell_count(log):
    """Instances of the final report's cell usage, fillers aside."""
    total = CELL_TOTAL.findall(log)
    fill = FILL_CELLS.findall(log)
    if not total or not fill:
        raise MeasureError("final report log has no cell usage with its fillers")
    return int(total[-1]) - int(fill[-1])


def run(work):
    home = os.environ.get("FLOW_HOME", "")
    makefile = os.path.join(home, "Makefile")
    if not os.path.isabs(home) or not os.path.isfile(makefile):
        raise MeasureError("FLOW_HOME is not set to the flow's folder")
    for tool in TOOLS:
        if shutil.which(tool) is None:
            raise MeasureError(f"{tool} is not on PATH")

    # the run folder is emptied first, so it must lie under build/
    if os.path.commonpath([work, os.path.join(ROOT, "build")]) != os.path.join(ROOT, "build"):
        raise MeasureError(f"{work} is not under build/")
    shutil.rmtree(work, ignore_errors=True)
    os.makedirs(work)
    log = os.path.join(work, "make.log")
    command = ["make", "-f", makefile, f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}", f"NUM_CORES={CORES}"]
    with open(log, "w") as handle:
        for target in TARGETS:
            result = subprocess.run(command + [target], cwd=work, stdin=subprocess.DEVNULL,
                                    stdout=handle, stderr=subprocess.STDOUT)
            if result.returncode:
                raise MeasureError(f"make {target} exited with {result.returncode}, see {log}")


def figures(work):
    logs = os.path.join(work, "logs", STAGES)
    reports = os.path.join(work, "reports", STAGES)
    results = os.path.join(work, "results", STAGES)
    route_log = read(os.path.join(logs, "5_2_route.log"))

    found = corner_figures(read(os.path.join(reports, "6_corners.rpt")))
    found["route_violations"] = route_violations(route_log, read(os.path.join(reports, "5_route_drc.rpt")))
    found["antenna_violations"] = antenna_violations(route_log)
    drc, density = layout_violations(read(os.path.join(reports, "6_drc.lyrdb")))
    found["drc_violations"] = drc
    found["density_violations"] = density
    found["violations"] = found["route_violations"] + found["antenna_violations"] + found["drc_violations"]
    found["cells"] = cell_count(read(os.path.join(logs, "6_report.log")))
    found["die_area_um2"] = die_area_um2(read(os.path.join(results, "6_final.def")))
    return found


def measure():
    work = os.path.abspath(sys.argv[1]) if len(sys.argv) > 1 else WORK
    start = time.monotonic()
    run(work)
    found = figures(work)
    found["flow_minutes"] = (time.monotonic() - start) / 60
    return found


if __name__ == "__main__":
    main(measure)
