"""Pictures of the drawn cells from their built GDS, for the README and the datasheet.

Run with KLayout's Python after make layout:
    $PYTHON_EXE doc/layout_plots.py
"""

import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parents[1]
LAYERS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
CELLS = {"ota": 1200, "quad": 600}


def draw(cell, width):
    gds = ROOT / "build" / "gds" / f"{cell}.gds"
    if not gds.is_file():
        raise SystemExit(f"error: {gds} is missing; run make layout first")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(str(gds), True)
    if LAYERS.is_file():
        view.load_layer_props(str(LAYERS))
    view.max_hier()
    box = view.active_cellview().cell.dbbox()
    height = max(200, round(width * box.height() / box.width()))
    view.resize(width, height)
    view.zoom_box(box.enlarged(box.width() * 0.02, box.height() * 0.02))
    target = ROOT / "doc" / f"layout_{cell}.png"
    view.save_image(str(target), width, height)
    print(f"wrote {target} ({width} x {height})")


def main():
    for cell, width in CELLS.items():
        print(f"drawing {cell}")
        draw(cell, width)
    return 0


if __name__ == "__main__":
    sys.exit(main())
