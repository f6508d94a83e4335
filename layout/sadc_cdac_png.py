#!/usr/bin/env python3
# ==== sadc_cdac_png.py ============================================================================
# generates the datasheet picture of the drawn array
# ==================================================================================================
# Run with the Python that carries the klayout module ($PYTHON_EXE), after make layout.
import os
import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).parent.parent
GDS  = ROOT / "build" / "gds" / "sadc_cdac.gds"
PNG  = ROOT / "doc" / "img" / "sadc_cdac.png"
KIT  = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "klayout"
LYP  = KIT / "tech" / "sky130A.lyp"

# ---- layers shown --------------------------------------------------------------------------------
# met5 is drawn as an outline only, or the shield would hide the array.
SHOWN = {
    (70, 20): "met3",
    (69, 20): "met2",
    (68, 20): "met1",
    (89, 44): "capm",
    (71, 20): "met4",
    (72, 20): "met5",
}

if not GDS.exists():
    sys.exit(f"sadc_cdac_png.py: {GDS} is missing; run make layout first")

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(str(GDS), True)
view.load_layer_props(str(LYP))
entry = view.begin_layers()
while not entry.at_end():
    props = entry.current().dup()
    key = (props.source_layer, props.source_datatype)
    props.visible = key in SHOWN
    if key == (72, 20):
        props.dither_pattern = 1
        props.transparent = True
    view.set_layer_properties(entry, props)
    entry.next()
view.max_hier()
view.zoom_fit()
PNG.parent.mkdir(parents=True, exist_ok=True)
view.save_image(str(PNG), 1100, 920)
