#!/usr/bin/env python3
"""Draws doc/plots/int1_layout.png from build/layout/int1.gds with KLayout."""
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parents[2]
GDS = ROOT / "build" / "layout" / "int1.gds"
PNG = ROOT / "doc" / "plots" / "int1_layout.png"

# layer, datatype: colour, fill pattern
LAYERS = {
    (31, 0): (0x9a9a9a, 1),    # NWell
    (1, 0): (0x2e9e2e, 1),     # Activ
    (5, 0): (0xd03030, 1),     # GatPoly
    (128, 0): (0xe07020, 1),   # rppd body
    (8, 0): (0x3050e0, 1),     # Metal1
    (10, 0): (0xc040c0, 1),    # Metal2
    (30, 0): (0x20b0b0, 1),    # Metal3
    (50, 0): (0xb0b020, 1),    # Metal4
    (36, 0): (0x8060c0, 1),    # MIM
}

if not GDS.exists():
    sys.exit(f"{GDS} is missing: run make layout first")
view = lay.LayoutView()
view.load_layout(str(GDS), True)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
item = view.begin_layers()
while not item.at_end():
    props = item.current()
    key = (props.source_layer, props.source_datatype)
    props.visible = key in LAYERS
    if key in LAYERS:
        colour, pattern = LAYERS[key]
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = pattern
    view.set_layer_properties(item, props)
    item.next()
view.zoom_fit()
view.save_image(str(PNG), 900, 1100)
print(f"{PNG}: {view.active_cellview().layout().top_cell().dbbox()}")
