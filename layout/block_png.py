#!/usr/bin/env python3
# ==== block_png.py ================================================================================
# generates the datasheet picture of a drawn block: block_png.py sadc_cdac | sadc_sample
# ==================================================================================================
# Run with the Python that carries the klayout module ($PYTHON_EXE), after make layout.
import os
import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).parent.parent
KIT  = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "klayout"
LYP  = KIT / "tech" / "sky130A.lyp"

# ---- what each picture shows ---------------------------------------------------------------------
# layers shown, layers drawn as an outline only, and the picture's size in pixels
BLOCKS = {
    # the array's capacitors and straps; met5 as an outline only, or the shield would hide the array
    "sadc_cdac": {
        "shown": [(70, 20), (69, 20), (68, 20), (89, 44), (71, 20), (72, 20)],
        "outline": [(72, 20)],
        "size": (1100, 920),
    },
    # the sampler's devices (n-well, diffusion, poly), their local metal, the met3 channel and the
    # MIMs; its row is about ten times as wide as it is high
    "sadc_sample": {
        "shown": [(64, 20), (65, 20), (65, 44), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20),
                  (89, 44), (71, 20)],
        "outline": [],
        "size": (1800, 220),
    },
}

if len(sys.argv) != 2 or sys.argv[1] not in BLOCKS:
    sys.exit(f"usage: block_png.py {' | '.join(BLOCKS)}")
name = sys.argv[1]
block = BLOCKS[name]
gds = ROOT / "build" / "gds" / f"{name}.gds"
png = ROOT / "doc" / "img" / f"{name}.png"
if not gds.exists():
    sys.exit(f"block_png.py: {gds} is missing; run make layout first")

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(str(gds), True)
view.load_layer_props(str(LYP))
entry = view.begin_layers()
while not entry.at_end():
    props = entry.current().dup()
    key = (props.source_layer, props.source_datatype)
    props.visible = key in block["shown"]
    if key in block["outline"]:
        props.dither_pattern = 1
        props.transparent = True
    view.set_layer_properties(entry, props)
    entry.next()
view.max_hier()
view.zoom_fit()
png.parent.mkdir(parents=True, exist_ok=True)
view.save_image(str(png), *block["size"])
