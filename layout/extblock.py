# ==============================================================================
# extblock.py    EXTBlock and nSD over the poly resistors of a GDS
# ==============================================================================
# Magic writes rppd and rhigh without the kit's EXTBlock layer (111/0), and
# rhigh without its nSD (7/0), so neither the rule deck nor the extraction
# sees a resistor there. Both are drawn over each resistor's pSD, as the
# kit's own resistor cells place them.

import sys

import klayout.db as db

PSD = (14, 0)
NSD = (7, 0)
EXTBLOCK = (111, 0)

# cell name prefix and the layers that Magic leaves out of it
ADDED = {"rppd": (EXTBLOCK,), "rhigh": (EXTBLOCK, NSD)}


def add_extblock(source, target):
    layout = db.Layout()
    layout.read(source)
    psd = layout.layer(*PSD)
    count = 0
    for cell in layout.each_cell():
        prefix = next((name for name in ADDED if cell.name.startswith(name)), None)
        if prefix is None:
            continue
        region = db.Region(cell.begin_shapes_rec(psd)).merged()
        if region.is_empty():
            raise RuntimeError(f"resistor cell {cell.name} has no pSD")
        for layer in ADDED[prefix]:
            cell.shapes(layout.layer(*layer)).insert(region)
        count += 1
    layout.write(target)
    return count


if __name__ == "__main__":
    if len(sys.argv) != 3:
        print("usage: extblock.py MAGIC.gds OUT.gds", file=sys.stderr)
        sys.exit(2)
    print(f"extblock: {add_extblock(sys.argv[1], sys.argv[2])} resistor cells")
