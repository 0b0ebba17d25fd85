"""Draw a cell's GDS into a PNG with the kit's layer colours, for the documents.

Run by `make pictures`: python3 doc/pictures/draw.py KIT CELL, which reads build/KIT/gds/CELL.gds
and writes doc/pictures/CELL_KIT.png.
"""
import os
import sys
from pathlib import Path

import klayout.lay as lay

LAYER_PROPERTIES = {"sky130": "sky130A/libs.tech/klayout/tech/sky130A.lyp",
                    "sg13g2": "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"}
LONGEST = 1000


def main(kit, cell):
    gds = Path("build") / kit / "gds" / f"{cell}.gds"
    if not gds.is_file():
        print(f"draw: {gds}: no such layout", file=sys.stderr)
        return 1
    properties = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / LAYER_PROPERTIES[kit]
    if not properties.is_file():
        print(f"draw: {properties}: no such layer properties file", file=sys.stderr)
        return 1

    view = lay.LayoutView()
    view.load_layout(str(gds), str(properties), True)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.max_hier()

    # the picture follows the cell's aspect, so a long cell is not drawn as a thin line
    box = view.cellview(0).layout().top_cell().dbbox()
    scale = LONGEST / max(box.width(), box.height())
    width, height = (max(200, round(side * scale)) for side in (box.width(), box.height()))
    out = Path("doc") / "pictures" / f"{cell}_{kit}.png"
    view.resize(width, height)
    view.zoom_fit()
    view.save_image(str(out), width, height)
    print(f"wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main(*sys.argv[1:3]) if len(sys.argv) == 3 else 2)
