# ==============================================================================
# test_rules.py    Latch-up reach and wide-metal spacing script
# ==============================================================================

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))

import klayout.db as db  # noqa: E402
import rules  # noqa: E402


def _layout(shapes):
    """A one-cell layout from (layer, x1, y1, x2, y2) boxes in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("top")
    for layer, x1, y1, x2, y2 in shapes:
        index = layout.layer(*layer)
        cell.shapes(index).insert(db.DBox(x1, y1, x2, y2))
    return layout, cell


def _tie(x, y):
    return [(rules.ACTIV, x, y, x + 1, y + 1), (rules.PSD, x - 0.1, y - 0.1, x + 1.1, y + 1.1),
            (rules.CONT, x + 0.4, y + 0.4, x + 0.56, y + 0.56)]


# ------------------------------------------------------------------------------
# Latch-up reach
# ------------------------------------------------------------------------------

def test_nplus_within_reach_passes():
    layout, cell = _layout(_tie(0, 0) + [(rules.ACTIV, 10, 0, 12, 2)])
    assert rules.latchup_uncovered(layout, cell) == 0.0


def test_far_end_of_nplus_is_caught():
    # a 10 um strip from 15 to 25 um: about 4 um of it lies beyond 20 um
    layout, cell = _layout(_tie(0, 0) + [(rules.ACTIV, 15, 0, 25, 1)])
    uncovered = rules.latchup_uncovered(layout, cell)
    assert 3.0 < uncovered < 5.5


def test_nplus_in_a_well_needs_no_tie():
    layout, cell = _layout([(rules.ACTIV, 40, 0, 42, 2), (rules.NWELL, 39, -1, 43, 3)])
    assert rules.latchup_uncovered(layout, cell) == 0.0


def test_tie_without_contact_does_not_count():
    shapes = _tie(0, 0)[:2] + [(rules.ACTIV, 5, 0, 6, 1)]
    layout, cell = _layout(shapes)
    assert rules.latchup_uncovered(layout, cell) == pytest.approx(1.0, rel=1e-6)


# ------------------------------------------------------------------------------
# Wide-metal spacing
# ------------------------------------------------------------------------------

def _metal1_count(layout, cell):
    found = rules.wide_spacing_violations(layout, cell)
    return sum(count for name, width, space, count in found if name == "Metal1")


def test_wide_line_too_close_is_caught():
    # a 0.5 um line 0.2 um from a thin one over a 3 um run
    layout, cell = _layout([(rules.METALS["Metal1"], 0, 0, 3, 0.5),
                            (rules.METALS["Metal1"], 0, 0.7, 3, 0.9)])
    assert _metal1_count(layout, cell) >= 1


def test_wide_line_at_its_space_passes():
    layout, cell = _layout([(rules.METALS["Metal1"], 0, 0, 3, 0.5),
                            (rules.METALS["Metal1"], 0, 0.73, 3, 0.93)])
    assert _metal1_count(layout, cell) == 0


def test_two_thin_lines_need_only_the_minimum():
    layout, cell = _layout([(rules.METALS["Metal1"], 0, 0, 3, 0.2),
                            (rules.METALS["Metal1"], 0, 0.4, 3, 0.6)])
    assert _metal1_count(layout, cell) == 0


def test_short_run_passes():
    layout, cell = _layout([(rules.METALS["Metal1"], 0, 0, 3, 0.5),
                            (rules.METALS["Metal1"], 1, 0.7, 1.8, 0.9)])
    assert _metal1_count(layout, cell) == 0


def test_very_wide_line_needs_its_larger_space():
    # 12 um wide and 12 um long, 0.4 um from its neighbour on Metal3
    layout, cell = _layout([(rules.METALS["Metal3"], 0, 0, 12, 12),
                            (rules.METALS["Metal3"], 0, 12.4, 12, 12.8)])
    found = rules.wide_spacing_violations(layout, cell)
    counts = {(name, width): count for name, width, space, count in found}
    assert counts[("Metal3", 0.39)] == 0
    assert counts[("Metal3", 10.0)] >= 1


# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------

def test_missing_file_fails(tmp_path):
    with pytest.raises(rules.RuleError):
        rules.check(str(tmp_path / "none.gds"))


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"not a layout")
    with pytest.raises(rules.RuleError):
        rules.check(str(path))


def test_main_prints_both_figures(tmp_path, capsys):
    layout, cell = _layout(_tie(0, 0) + [(rules.ACTIV, 15, 0, 25, 1)])
    path = tmp_path / "case.gds"
    layout.write(str(path))
    assert rules.main(["rules.py", str(path)]) == 0
    out = capsys.readouterr().out
    assert "lu_b_uncovered_um2 = " in out
    assert "wide_space_violations = 0" in out


def test_netlist_must_define_the_cell(tmp_path, capsys):
    layout, cell = _layout(_tie(0, 0))
    gds = tmp_path / "case.gds"
    layout.write(str(gds))
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt other a b\n.ends\n")
    assert rules.main(["rules.py", str(gds), "top", "--netlist", str(netlist)]) == 1
    netlist.write_text(".subckt top a b\n.ends\n")
    assert rules.main(["rules.py", str(gds), "top", "--netlist", str(netlist)]) == 0
    assert rules.main(["rules.py", str(gds), "top", "--netlist", str(tmp_path / "none.spice")]) == 1
