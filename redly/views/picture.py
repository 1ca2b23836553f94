"""A picture of a cell's layout, rendered by KLayout with the kit's layer colours."""
from __future__ import annotations

from pathlib import Path

import klayout.lay as lay

from .. import kit

# drawn layers worth seeing; the rest (markers, implants) would hide the devices
SHOW = {(64, 20), (65, 20), (65, 44), (66, 20), (66, 44), (67, 20), (67, 44), (68, 20), (67, 5), (68, 5)}


def render(gds: Path, cell: str, png: Path, width_px: int = 900):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-font", "3")
    view.set_config("default-text-size", "0.12")
    view.load_layout(str(gds), True)
    view.load_layer_props(str(kit.TECH / "klayout" / "tech" / "sky130A.lyp"))
    it = view.begin_layers()
    while not it.at_end():
        lp = it.current()
        lp.visible = (lp.source_layer, lp.source_datatype) in SHOW
        view.set_layer_properties(it, lp)
        it.next()
    ly = view.cellview(0).layout()
    view.select_cell(ly.cell(cell).cell_index(), 0)
    view.max_hier()
    view.zoom_fit()
    bbox = ly.cell(cell).dbbox()
    h = max(200, int(width_px * bbox.height() / max(bbox.width(), 1e-3)))
    png = Path(png)
    tmp = png.with_suffix(".tmp.png")
    view.save_image(str(tmp), width_px, h)
    tmp.replace(png)
