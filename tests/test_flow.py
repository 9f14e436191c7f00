import importlib.util
import os

import pytest

from measure.run import MeasureError

# loaded by path, since model/ holds a module of the same folder name
SCRIPT = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "flow", "run_flow.py")
SPEC = importlib.util.spec_from_file_location("run_flow", SCRIPT)
run_flow = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(run_flow)

PATH = """Startpoint: calibration/_1_ (rising edge-triggered flip-flop clocked by clk)
Endpoint: bits[3] (output port clocked by clk)
Path Group: clk
Path Type: {delay}
Corner: {corner}

  Delay    Time   Description
---------------------------------------------------------
   0.00    0.00   clock clk (rise edge)
   0.31    0.31   clock network delay (propagated)
   0.42    0.73 ^ calibration/_1_/Q (sg13g2_dfrbpq_1)
           0.73   data arrival time
---------------------------------------------------------
        {slack:8.4f}   slack ({state})

"""

POWER = """Group                  Internal  Switching    Leakage      Total
                          Power      Power      Power      Power (Watts)
----------------------------------------------------------------
Sequential             2.00e-06   1.00e-07   1.00e-09   2.10e-06  70.0%
Combinational          5.00e-07   4.00e-07   1.00e-09   9.00e-07  30.0%
Clock                  0.00e+00   0.00e+00   0.00e+00   0.00e+00   0.0%
Macro                  0.00e+00   0.00e+00   0.00e+00   0.00e+00   0.0%
Pad                    0.00e+00   0.00e+00   0.00e+00   0.00e+00   0.0%
----------------------------------------------------------------
Total                  2.50e-06   5.00e-07   2.00e-09   {total:.2e} 100.0%
                          83.3%      16.6%       0.1%
"""


def path(delay, corner, slack):
    state = "VIOLATED" if slack < 0 else "MET"
    return PATH.format(delay=delay, corner=corner, slack=slack, state=state)


def corner_report(setup, hold, power, other=99.5):
    text = ""
    for corner in ("slow", "fast"):
        text += f"== {corner} setup\n" + path("max", corner, setup[corner]) + path("max", corner, other)
        text += f"== {corner} hold\n" + path("min", corner, other) + path("min", corner, hold[corner])
        text += f"== {corner} power\n" + POWER.format(total=power[corner])
    return text


def test_known_report():
    text = corner_report({"slow": 79.25, "fast": 79.8}, {"slow": 0.35, "fast": 0.125},
                         {"slow": 3.0e-6, "fast": 4.5e-6})
    figures = run_flow.corner_figures(text)
    assert figures["setup_slack_ns"] == pytest.approx(79.25)
    assert figures["hold_slack_ns"] == pytest.approx(0.125)
    assert figures["power_uw"] == pytest.approx(4.5)
    assert figures["power_slow_uw"] == pytest.approx(3.0)


@pytest.mark.parametrize("first, second", [(-0.5, 2.0), (2.0, -0.5)])
def test_worst_slack_in_both_orders(first, second):
    slacks = {"slow": first, "fast": second}
    text = corner_report(slacks, slacks, {"slow": 2e-6, "fast": 1e-6})
    figures = run_flow.corner_figures(text)
    assert figures["setup_slack_ns"] == -0.5
    assert figures["hold_slack_ns"] == -0.5


@pytest.mark.parametrize("first, second", [(1e-6, 6e-6), (6e-6, 1e-6)])
def test_largest_power_in_both_orders(first, second):
    slacks = {"slow": 1.0, "fast": 1.0}
    figures = run_flow.corner_figures(corner_report(slacks, slacks, {"slow": first, "fast": second}))
    assert figures["power_uw"] == pytest.approx(6.0)


def test_missing_or_garbled_corner_report():
    slacks = {"slow": 1.0, "fast": 2.0}
    good = corner_report(slacks, slacks, {"slow": 1e-6, "fast": 1e-6})
    without_hold = good.replace("== fast hold", "== fast other")
    with pytest.raises(MeasureError, match="fast hold"):
        run_flow.corner_figures(without_hold)
    with pytest.raises(MeasureError, match="slack lines"):
        run_flow.corner_figures(good.replace("slack (MET)", "slack (unknown)", 1))
    with pytest.raises(MeasureError, match="slack lines"):
        run_flow.corner_figures(good.replace("slack (MET)", "slack", 1))
    with pytest.raises(MeasureError, match="marked"):
        run_flow.corner_figures(good.replace("slack (MET)", "slack (VIOLATED)", 1))
    with pytest.raises(MeasureError, match="power totals"):
        run_flow.corner_figures(good.replace("100.0%", "", 1))
    with pytest.raises(MeasureError, match="no slow setup"):
        run_flow.corner_figures("No paths found.\n")


def test_route_and_antenna_counts():
    log = ("[INFO DRT-0199]   Number of violations = 12.\n"
           "[INFO DRT-0199]   Number of violations = 1.\n"
           "[INFO ANT-0002] Found 3 net violations.\n"
           "[INFO ANT-0002] Found 0 net violations.\n")
    report = "violation type: Short\n    srcs: net1 net2\n    bbox = ( 1, 2 ) - ( 3, 4 ) on Layer Metal2\n"
    assert run_flow.route_violations(log, report) == 1
    assert run_flow.antenna_violations(log) == 0
    with pytest.raises(MeasureError, match="its report lists 0"):
        run_flow.route_violations(log, "")
    with pytest.raises(MeasureError, match="no violation count"):
        run_flow.route_violations("[INFO DRT-0198] Complete detail routing.\n", "")
    with pytest.raises(MeasureError, match="antenna"):
        run_flow.antenna_violations("")


RULES = {"M1.b": "Min. Metal1 space or notch = 0.18", "M1.j/k": "Global Metal1 density [%] = 35.0 .. 60.0",
         "AFil.g2/g3": "Activ coverage ratio for any 800 x 800 um2 chip area [%] = 25.00 .. 65.00"}


def database(rules):
    categories = "".join(f"<category><name>{name}</name><description>{text}</description></category>"
                         for name, text in RULES.items())
    items = "".join(f"<item><category>'{rule}'</category><values><value>edge</value></values></item>"
                    for rule in rules)
    return (f"<?xml version=\"1.0\" encoding=\"utf-8\"?>\n<report-database><categories>{categories}"
            f"</categories><cells/><items>{items}</items></report-database>\n")


def test_layout_violations():
    assert run_flow.layout_violations(database([])) == (0, 0)
    assert run_flow.layout_violations(database(["M1.b", "M1.j/k", "M1.b", "AFil.g2/g3"])) == (2, 2)
    with pytest.raises(MeasureError):
        run_flow.layout_violations(database(["M1.b"])[:-30])
    with pytest.raises(MeasureError, match="unknown rule"):
        run_flow.layout_violations(database(["Via1.a"]))
    with pytest.raises(MeasureError, match="categories or items"):
        run_flow.layout_violations("<report-database></report-database>")


def test_die_area_and_cells():
    definition = "VERSION 5.8 ;\nUNITS DISTANCE MICRONS 2000 ;\nDIEAREA ( 0 0 ) ( 200000 100000 ) ;\n"
    assert run_flow.die_area_um2(definition) == pytest.approx(5000.0)
    with pytest.raises(MeasureError):
        run_flow.die_area_um2("DIEAREA ( 0 0 ) ( 200000 100000 ) ;\n")
    usage = ("Cell type report:                       Count       Area\n"
             "  Fill cell                              3009   10721.29\n"
             "  Sequential cell                          56    2743.37\n"
             "  Total                                  3375   16717.88\n")
    assert run_flow.cell_count(usage) == 366
    with pytest.raises(MeasureError):
        run_flow.cell_count(usage.replace("Fill cell", "Filler"))
    with pytest.raises(MeasureError):
        run_flow.cell_count("Cell type report:\n")


def test_missing_reports(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        run_flow.figures(str(tmp_path))


def test_figures_from_a_run_tree(tmp_path):
    folders = {kind: tmp_path / kind / run_flow.STAGES for kind in ("logs", "reports", "results")}
    for folder in folders.values():
        folder.mkdir(parents=True)
    slacks = {"slow": 29.3, "fast": 29.6}
    holds = {"slow": 0.39, "fast": 0.13}
    (folders["reports"] / "6_corners.rpt").write_text(corner_report(slacks, holds, {"slow": 3.2e-5, "fast": 4.9e-5}))
    (folders["reports"] / "5_route_drc.rpt").write_text("violation type: Short\n    srcs: net1 net2\n")
    (folders["reports"] / "6_drc.lyrdb").write_text(database(["M1.j/k", "M1.b"]))
    (folders["logs"] / "5_2_route.log").write_text("Number of violations = 1.\nFound 2 net violations.\n")
    (folders["logs"] / "6_report.log").write_text("  Fill cell    10   1.0\n  Total    376   9.0\n")
    (folders["results"] / "6_final.def").write_text(
        "UNITS DISTANCE MICRONS 1000 ;\nDIEAREA ( 0 0 ) ( 165480 165480 ) ;\n")
    figures = run_flow.figures(str(tmp_path))
    assert figures["setup_slack_ns"] == pytest.approx(29.3)
    assert figures["hold_slack_ns"] == pytest.approx(0.13)
    assert figures["power_uw"] == pytest.approx(49.0)
    assert figures["violations"] == 1 + 2 + 1
    assert figures["density_violations"] == 1
    assert figures["cells"] == 366
    assert figures["die_area_um2"] == pytest.approx(165.48 ** 2)


def test_missing_flow_tool_or_failed_stage(tmp_path, monkeypatch):
    monkeypatch.setattr(run_flow, "ROOT", str(tmp_path))
    tmp_path.joinpath("build").mkdir()
    work = str(tmp_path / "build" / "work")
    monkeypatch.delenv("FLOW_HOME", raising=False)
    with pytest.raises(MeasureError, match="FLOW_HOME"):
        run_flow.run(work)

    (tmp_path / "Makefile").write_text("finish:\n\tfalse\n")
    monkeypatch.setenv("FLOW_HOME", str(tmp_path))
    monkeypatch.setattr(run_flow.shutil, "which", lambda tool: None if tool == "openroad" else "/bin/true")
    with pytest.raises(MeasureError, match="openroad"):
        run_flow.run(work)

    monkeypatch.setattr(run_flow.shutil, "which", lambda tool: "/bin/true")
    with pytest.raises(MeasureError, match="make finish exited"):
        run_flow.run(work)
    with pytest.raises(MeasureError, match="not under build"):
        run_flow.run(str(tmp_path))
