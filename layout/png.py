"""Renders build/layout/CELL.gds into doc/layout_CELL.png with KLayout's layer colours of the PDK."""

import os
import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
PROPERTIES = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
HIDDEN = {(95, 20), (93, 44), (94, 20)}   # npc and implants hide the devices


def render(cell, width=900):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(str(ROOT / "build" / "layout" / f"{cell}.gds"), str(PROPERTIES), True)
    view.max_hier()
    for layer in view.each_layer():
        if (layer.source_layer, layer.source_datatype) in HIDDEN:
            layer.visible = False
    box = view.cellview(0).layout().top_cell().dbbox().enlarged(1.0, 1.0)
    height = round(width * box.height() / box.width())
    view.save_image_with_options(str(ROOT / "doc" / f"layout_{cell}.png"), width, height, 0, 0, 0, box, False)


if __name__ == "__main__":
    for name in sys.argv[1:] or ["disc", "trim_dac"]:
        render(name)
