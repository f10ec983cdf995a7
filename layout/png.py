#!/usr/bin/env python3
import os
import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parents[1]
GDS = ROOT / "build" / "layout" / "vco_core.gds"
PNG = ROOT / "doc" / "vco_core_layout.png"
PROPERTIES = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "klayout" / "tech" / "sky130A.lyp"

# Markers and cuts only clutter a picture this small.
HIDDEN = {(235, 4), (66, 44), (67, 44), (68, 44), (69, 44), (70, 44), (93, 44), (94, 20), (95, 20), (66, 13)}


def main():
    if not GDS.exists():
        sys.exit(f"{GDS.relative_to(ROOT)} is missing, run make layout first")
    view = lay.LayoutView()
    view.load_layout(str(GDS), True)
    view.load_layer_props(str(PROPERTIES))
    view.max_hier()
    for layer in view.each_layer():
        if (layer.source_layer, layer.source_datatype) in HIDDEN or layer.source_datatype in (5, 16):
            layer.visible = False
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    box = view.active_cellview().cell.dbbox().enlarged(2.0)
    width = 1400
    height = int(width * box.height() / box.width())
    view.save_image_with_options(str(PNG), width, height, 0, 0, 0, box, False)
    print(f"wrote {PNG.relative_to(ROOT)}, {PNG.stat().st_size // 1024} kB")


if __name__ == "__main__":
    main()
