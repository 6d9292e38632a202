# ==============================================================================
# plot.py    Picture of the drawn resonator section
# ==============================================================================
# Writes doc/resonator_layout.png from build/gds/resonator.gds (make layout).

import sys

import klayout.db as db
import klayout.lay as lay

SOURCE = "build/gds/resonator.gds"
TARGET = "doc/resonator_layout.png"
WIDTH_PX = 900

# GDS layer, fill colour, frame colour, stipple index
LAYERS = [
    ((31, 0), 0xc0c0ff, 0x8080ff, 1),   # NWell
    ((1, 0), 0x40c040, 0x208020, 0),    # Activ
    ((14, 0), 0xffc080, 0xff8000, 1),   # pSD
    ((5, 0), 0xff4040, 0xc00000, 0),    # GatPoly
    ((8, 0), 0x4080ff, 0x2040c0, 2),    # Metal1
    ((10, 0), 0xc040c0, 0x802080, 2),   # Metal2
    ((30, 0), 0x40c0c0, 0x208080, 3),   # Metal3
    ((50, 0), 0xc0c040, 0x808020, 3),   # Metal4
    ((67, 0), 0x808080, 0x404040, 4),   # Metal5
    ((36, 0), 0xff80c0, 0xc04080, 5),   # MIM
    ((126, 0), 0xffa0a0, 0xc06060, 4),  # TopMetal1
]


def render(source, target, width=WIDTH_PX):
    layout = db.Layout()
    layout.read(source)
    top = layout.top_cell()
    box = top.dbbox()
    height = max(1, round(width * box.height() / box.width()))

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.show_layout(layout, False)
    view.active_cellview_index = index
    view.clear_layers()
    for (layer, datatype), fill, frame, stipple in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@1"
        props.fill_color = fill
        props.frame_color = frame
        props.dither_pattern = stipple
        props.transparent = True
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.zoom_box(box.enlarged(2.0, 2.0))
    view.save_image(target, width, height)
    return width, height


if __name__ == "__main__":
    source = sys.argv[1] if len(sys.argv) > 1 else SOURCE
    target = sys.argv[2] if len(sys.argv) > 2 else TARGET
    width, height = render(source, target)
    print(f"plot: wrote {target}, {width} x {height} px")
