"""GDS: PDKMaster's export of the drawn layout, plus the kit layers its
technology does not carry (npc, taps, pin and label purposes)."""
from __future__ import annotations

from pathlib import Path

import klayout.db as kdb
from pdkmaster.io.klayout import export2db

from ..pdk import gds_layers

# kit layer/purpose numbers (sky130A layer map) for what PDKMaster lacks
KIT = {
    "npc": (95, 20),
    "tap": (65, 44),
    "diode": (81, 23),      # areaid.diode: the diffusion under it is a diode
    "boundary": (235, 4),   # prBoundary: the cell outline placers and checks use
}
PIN = {   # layer -> (pin shape, label text)
    "li": ((67, 16), (67, 5)),
    "m1": ((68, 16), (68, 5)),
    "nwell": ((64, 16), (64, 5)),
    "pwell": ((122, 16), (64, 59)),
}


def to_db(cv, ly: kdb.Layout | None = None) -> kdb.Layout:
    ly = export2db(cv.pdkcell, pya_layout=ly, gds_layers=gds_layers)
    cell = ly.cell(cv.name)
    dbu = ly.dbu

    def box(r):
        return kdb.Box(round(r.l / dbu), round(r.b / dbu), round(r.r / dbu), round(r.t / dbu))

    for layer, r in cv.extra:
        cell.shapes(ly.layer(*KIT[layer])).insert(box(r))
    cell.shapes(ly.layer(*KIT["boundary"])).insert(
        kdb.Box(0, 0, round(cv.width / dbu), round(cv.height / dbu)))
    for p in cv.pins.values():
        labelled = set()
        for layer, r in p.rects:
            shp, txt = PIN[layer]
            cell.shapes(ly.layer(*shp)).insert(box(r))
            # a label on each layer the pin is drawn on (li1, and met1 where it hops)
            if layer not in labelled:
                labelled.add(layer)
                t = kdb.Text(p.name, kdb.Trans(box(r).center()))
                cell.shapes(ly.layer(*txt)).insert(t)
    return ly


def write(cvs, path: Path, top: str | None = None):
    """Write one or more cells to a GDS file, byte-stable (no timestamps)."""
    ly = kdb.Layout()
    ly.dbu = 0.001
    for cv in cvs:
        to_db(cv, ly)
    opt = kdb.SaveLayoutOptions()
    opt.format = "GDS2"
    opt.gds2_write_timestamps = False
    opt.gds2_libname = "redly_sc7"
    path = Path(path)
    tmp = path.with_suffix(path.suffix + ".tmp")
    ly.write(str(tmp), opt)
    tmp.replace(path)
