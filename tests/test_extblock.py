# ==============================================================================
# test_extblock.py    EXTBlock and nSD step of the layout
# ==============================================================================

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))

import klayout.db as db  # noqa: E402
import extblock  # noqa: E402


def _write(path, cells):
    """A top cell holding one instance of each (name, pSD box) cell."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    for name, box in cells:
        cell = layout.create_cell(name)
        if box is not None:
            cell.shapes(layout.layer(*extblock.PSD)).insert(db.DBox(*box))
        top.insert(db.CellInstArray(cell.cell_index(), db.Trans()))
    layout.write(str(path))


def _area(path, cell_name, layer):
    layout = db.Layout()
    layout.read(str(path))
    index = layout.find_layer(*layer)
    if index is None:
        return 0.0
    return db.Region(layout.cell(cell_name).begin_shapes_rec(index)).area() * layout.dbu ** 2


def test_each_resistor_gets_its_layers(tmp_path):
    source, target = tmp_path / "in.gds", tmp_path / "out.gds"
    _write(source, [("rppd_A1", (0, 0, 1, 3)), ("rhigh_B2", (0, 0, 0.5, 4)), ("sg13_lv_nmos_C3", (0, 0, 2, 2))])
    assert extblock.add_extblock(str(source), str(target)) == 2
    assert _area(target, "rppd_A1", extblock.EXTBLOCK) == pytest.approx(3.0)
    assert _area(target, "rppd_A1", extblock.NSD) == 0.0
    assert _area(target, "rhigh_B2", extblock.EXTBLOCK) == pytest.approx(2.0)
    assert _area(target, "rhigh_B2", extblock.NSD) == pytest.approx(2.0)
    assert _area(target, "sg13_lv_nmos_C3", extblock.EXTBLOCK) == 0.0


def test_resistor_without_psd_fails(tmp_path):
    source = tmp_path / "in.gds"
    _write(source, [("rppd_A1", None)])
    with pytest.raises(RuntimeError):
        extblock.add_extblock(str(source), str(tmp_path / "out.gds"))


def test_missing_file_fails(tmp_path):
    with pytest.raises(RuntimeError):
        extblock.add_extblock(str(tmp_path / "none.gds"), str(tmp_path / "out.gds"))
