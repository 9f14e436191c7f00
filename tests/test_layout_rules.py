"""The kit's wide-line space rules on the drawn core, applied without shielding.

The kit's KLayout deck writes M1.e, M1.f, M2.e to M5.f and TM2.bR as a
separation between a metal and the part of it wider than the rule's width,
with KLayout's default shielding. A line that is itself wide then shields the
pair through its own coincident edge, so two wide lines pass however close
they stand: run_drc.py --table=topmetal2 in flat mode passes two 10 um
TopMetal2 lines 3.6 um apart over 80 um, and flags a 10 um line beside a 3 um
one. signoff's DRC runs that deck. Here the same rules, with the values of the
kit's rule tables, run with shielding off. TM2.bR is applied to all of
TopMetal2: the deck leaves out inductor areas (layer 27), and the core has none.
"""
import json
import os
import subprocess

import klayout.db as db
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
KIT = os.path.join(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2", "libs.tech", "klayout")
TABLES = ["python/sg13g2_pycell_lib/sg13g2_tech_mod.json", "tech/drc/rule_decks/sg13g2_tech_default.json"]

# rule, drawn layer as the deck reads it, key of the rule's values in the tables
METALS = {2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0)}
RULES = ([("M1.e", (8, 0), "M1_e"), ("M1.f", (8, 0), "M1_f")]
         + [(f"M{n}.{rule}", layer, f"Mn_{rule}") for n, layer in METALS.items() for rule in "ef"]
         + [("TM2.bR", (134, 0), "TM2_bR")])


def kit_values():
    """The deck's own order: the technology's table first, its defaults after."""
    values = {}
    for table in reversed(TABLES):
        path = os.path.join(KIT, table)
        if not os.path.isfile(path):
            pytest.fail(f"the kit's rule table {path} is missing; set PDK_ROOT")
        with open(path) as handle:
            values.update(json.load(handle)["drc_rules"])
    missing = [key + part for _, _, key in RULES for part in ("", "_w", "_cr") if key + part not in values]
    assert not missing, f"rule values missing from the kit's tables: {missing}"
    return values


def wide_line_spaces(layout, cell):
    """{rule: [(x, y) in um of each pair of edges closer than the rule allows]}."""
    values, dbu = kit_values(), layout.dbu
    found = {}
    for rule, layer, key in RULES:
        space, width, run = (float(values[key + part]) for part in ("", "_w", "_cr"))
        metal = db.Region(cell.begin_shapes_rec(layout.layer(*layer)))
        half = round(width / 2 / dbu)
        wide = metal.sized(-half).sized(half)
        pairs = metal.separation_check(wide, round(space / dbu), False, db.Metrics.Euclidian, None,
                                       round(run / dbu) + 1, None, False)
        found[rule] = sorted({(round(p.bbox().center().x * dbu, 2), round(p.bbox().center().y * dbu, 2))
                              for p in pairs.each()})
    return found


def lines(boxes, layer=(134, 0)):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("lines")
    for box in boxes:
        cell.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    return layout, cell


def test_two_wide_lines_too_close_are_found():
    found = wide_line_spaces(*lines([(0, 0, 10, 80), (13.6, 0, 23.6, 80)]))
    assert found["TM2.bR"] == [(11.8, 40.0)]
    assert not any(places for rule, places in found.items() if rule != "TM2.bR")


def test_wide_beside_narrow_is_found():
    assert wide_line_spaces(*lines([(0, 0, 10, 80), (13.6, 0, 16.6, 80)]))["TM2.bR"] == [(11.8, 40.0)]


def test_wide_lines_at_the_space_or_with_a_short_run_pass():
    assert wide_line_spaces(*lines([(0, 0, 10, 80), (15, 0, 25, 80)]))["TM2.bR"] == []
    assert wide_line_spaces(*lines([(0, 0, 10, 50), (13.6, 0, 23.6, 50)]))["TM2.bR"] == []


def test_metal3_wide_lines_too_close_are_found():
    found = wide_line_spaces(*lines([(0, 0, 1.2, 5), (1.4, 0, 2.6, 5)], layer=(30, 0)))
    assert found["M3.e"] == [(1.3, 2.5)]


def test_drawn_core_keeps_every_wide_line_space(tmp_path):
    """Draws the core afresh in its own folder, as make layout does."""
    scratch = tmp_path / "tmp"
    scratch.mkdir()
    env = dict(os.environ, TMPDIR=str(scratch), KLAYOUT_PATH=KIT)
    run = subprocess.run(["klayout", "-zz", "-r", os.path.join(ROOT, "layout", "core.py")], cwd=tmp_path,
                         env=env, capture_output=True, text=True, timeout=600)
    gds = tmp_path / "build" / "layout" / "pamlad_core.gds"
    assert run.returncode == 0 and gds.is_file() and gds.stat().st_size, run.stdout + run.stderr
    layout = db.Layout()
    layout.read(str(gds))
    found = wide_line_spaces(layout, layout.cell("pamlad_core"))
    assert set(found) == {rule for rule, _, _ in RULES}
    assert not any(found.values()), {rule: places[:5] for rule, places in found.items() if places}
