# ==============================================================================
# render.py  PNG view of the top cell of a GDS
# ==============================================================================
import os
import sys

import klayout.db as db
import klayout.lay as lay

# ------------------------------------------------------------------------------
# Palette
# ------------------------------------------------------------------------------
# Layers are drawn in this order, lowest first. Most are hatched or sparse,
# so that what lies under a wide plate or strap stays visible.
LAYERS = [
    # name     layer dtype  colour     pattern
    ("nwell",    64, 20,  0xb0d8b0,  "sparse"),
    ("diff",     65, 20,  0x40b040,  "solid"),
    ("tap",      65, 44,  0x80d080,  "solid"),
    ("poly",     66, 20,  0xe03030,  "hatched"),
    ("hrpoly",   66, 13,  0xff9000,  "solid"),
    ("li1",      67, 20,  0xa070e0,  "sparse"),
    ("met1",     68, 20,  0x3070ff,  "hatched"),
    ("met2",     69, 20,  0xe050d0,  "hatched"),
    ("met3",     70, 20,  0x10b8b8,  "hatched"),
    ("capm",     89, 44,  0xd8b000,  "sparse"),
    ("met4",     71, 20,  0x905020,  "hatched"),
]

PATTERNS = {"solid": 0, "hatched": 5, "sparse": 2}
WIDTH = 800


# ------------------------------------------------------------------------------
# Render
# ------------------------------------------------------------------------------
def render(gds, png):
    layout = db.Layout()
    try:
        layout.read(gds)
    except RuntimeError as error:
        sys.exit(f"render.py: cannot read {gds}: {error}")
    tops = layout.top_cells()
    if len(tops) != 1:
        sys.exit(f"render.py: {gds} has {len(tops)} top cells, expected one")
    top = tops[0]
    box = top.dbbox()
    if box.empty():
        sys.exit(f"render.py: top cell {top.name} of {gds} is empty")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(gds, True)
    view.select_cell(top.cell_index(), 0)
    view.clear_layers()
    for name, layer, dtype, colour, pattern in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{dtype}@{index + 1}"
        props.name = name
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = PATTERNS[pattern]
        props.transparent = True
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.zoom_fit()

    height = max(1, round(WIDTH * box.height() / box.width()))
    view.save_image(png, WIDTH, height)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: render.py CELL.gds CELL.png")
    if not os.path.isfile(sys.argv[1]):
        sys.exit(f"render.py: no file {sys.argv[1]}")
    render(sys.argv[1], sys.argv[2])
