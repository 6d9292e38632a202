# ==============================================================================
# extblock.py    EXTBlock over the rppd resistors of a GDS
# ==============================================================================
# Magic writes rppd without the kit's EXTBlock layer (111/0), so neither the
# rule deck nor the extraction sees a resistor there. The block is drawn over
# each rppd's pSD, as the kit's own resistor cell places it.

import sys

import klayout.db as db

PSD = (14, 0)
EXTBLOCK = (111, 0)
RESISTOR_PREFIXES = ("rppd",)


def add_extblock(source, target):
    layout = db.Layout()
    layout.read(source)
    psd = layout.layer(*PSD)
    block = layout.layer(*EXTBLOCK)
    count = 0
    for cell in layout.each_cell():
        if cell.name.startswith(RESISTOR_PREFIXES):
            region = db.Region(cell.begin_shapes_rec(psd)).merged()
            if region.is_empty():
                raise RuntimeError(f"resistor cell {cell.name} has no pSD")
            cell.shapes(block).insert(region)
            count += 1
    layout.write(target)
    return count


if __name__ == "__main__":
    if len(sys.argv) != 3:
        print("usage: extblock.py MAGIC.gds OUT.gds", file=sys.stderr)
        sys.exit(2)
    print(f"extblock: {add_extblock(sys.argv[1], sys.argv[2])} resistor cells")
