# ==============================================================================
# rules.py    Latch-up reach and wide-metal spacing of a layout
# ==============================================================================

import math
import sys

import klayout.db as db

# GDS layers of the kit
ACTIV = (1, 0)
CONT = (6, 0)
PSD = (14, 0)
NWELL = (31, 0)
METALS = {
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

TIE_REACH_UM = 20.0

# layer, width above (um), parallel run above (um), space (um)
WIDE_RULES = [
    ("Metal1", 0.30, 1.0, 0.22),
    ("Metal1", 10.0, 10.0, 0.60),
    *[(name, 0.39, 1.0, 0.24) for name in ("Metal2", "Metal3", "Metal4", "Metal5")],
    *[(name, 10.0, 10.0, 0.60) for name in ("Metal2", "Metal3", "Metal4", "Metal5")],
    ("TopMetal2", 5.0, 50.0, 5.0),
]

# A circle drawn inside its radius, so that the reach is never overstated.
CIRCLE_POINTS = 64


class RuleError(Exception):
    pass


def _region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def _circle(radius_dbu):
    points = [db.Point(round(radius_dbu * math.cos(2 * math.pi * k / CIRCLE_POINTS)),
                       round(radius_dbu * math.sin(2 * math.pi * k / CIRCLE_POINTS)))
              for k in range(CIRCLE_POINTS)]
    return db.Polygon(points)


def top_cell(layout, name=None):
    if name is not None:
        cell = layout.cell(name)
        if cell is None:
            raise RuleError(f"no cell {name} in the layout")
        return cell
    tops = layout.top_cells()
    if len(tops) != 1:
        raise RuleError(f"expected one top cell, found {len(tops)}")
    return tops[0]


def latchup_uncovered(layout, cell, reach_um=TIE_REACH_UM):
    """N+ area outside any well farther than reach_um from every substrate tie (um^2)."""
    active = _region(layout, cell, ACTIV)
    psd = _region(layout, cell, PSD)
    nwell = _region(layout, cell, NWELL)
    contacts = _region(layout, cell, CONT)

    nplus = active - psd - nwell
    ties = ((active & psd) - nwell).interacting(contacts)
    if nplus.is_empty():
        return 0.0
    reach = ties.minkowski_sum(_circle(reach_um / layout.dbu)) if not ties.is_empty() else db.Region()
    uncovered = nplus - reach
    return uncovered.area() * layout.dbu ** 2


def wide_spacing_violations(layout, cell):
    """Edge pairs closer than the space that a wide line needs, per rule."""
    found = []
    for name, width, run, space in WIDE_RULES:
        metal = _region(layout, cell, METALS[name])
        if metal.is_empty():
            found.append((name, width, space, 0))
            continue
        half = round(width / 2 / layout.dbu)
        # opened by half the width, then regrown: only lines wider than width stay
        wide = metal.sized(-half - 1).sized(half + 1)
        pairs = metal.separation_check(wide, round(space / layout.dbu), False,
                                       db.Metrics.Projection, None,
                                       round(run / layout.dbu) + 1, None)
        found.append((name, width, space, pairs.count()))
    return found


def check(path, cell_name=None):
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise RuleError(f"cannot read {path}: {error}") from error
    cell = top_cell(layout, cell_name)
    uncovered = latchup_uncovered(layout, cell)
    wide = wide_spacing_violations(layout, cell)
    return uncovered, wide


def netlist_holds(path, cell_name):
    """The netlist that the layout is signed off against must define the cell."""
    try:
        text = open(path).read().lower()
    except OSError as error:
        raise RuleError(f"cannot read the netlist {path}: {error}") from error
    if f".subckt {cell_name.lower()} " not in text:
        raise RuleError(f"the netlist {path} defines no cell {cell_name}")


def main(argv):
    args = list(argv[1:])
    netlist = None
    if "--netlist" in args:
        index = args.index("--netlist")
        if index + 1 >= len(args):
            print("rules: --netlist needs a path", file=sys.stderr)
            return 2
        netlist = args[index + 1]
        del args[index:index + 2]
    if len(args) not in (1, 2):
        print("usage: rules.py LAYOUT.gds [CELL] [--netlist NETLIST]", file=sys.stderr)
        return 2
    try:
        if netlist is not None:
            netlist_holds(netlist, args[1] if len(args) == 2 else "")
        uncovered, wide = check(args[0], args[1] if len(args) == 2 else None)
    except RuleError as error:
        print(f"rules: {error}", file=sys.stderr)
        return 1
    count = sum(item[3] for item in wide)
    for name, width, space, pairs in wide:
        print(f"rules: {name} wider than {width} um, space {space} um: {pairs} violations")
    print(f"lu_b_uncovered_um2 = {uncovered:.4f}")
    print(f"wide_space_violations = {count}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
