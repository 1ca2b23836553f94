"""LEF: the library's abstract, written from the drawn geometry.

Signal pins are the li1 pin shapes; rails are met1 POWER/GROUND pins with
SHAPE ABUTMENT; VPB and VNB are the nwell and pwell pins as in the kit's
libraries.  Every other li1 shape is an obstruction.
"""
from __future__ import annotations

from .. import template as T

LAYER = {"li": "li1", "m1": "met1", "nwell": "nwell", "pwell": "pwell"}
CLASS = {"logic": "CORE", "latch": "CORE", "pulse": "CORE", "tie": "CORE TIEHIGH", "tap": "CORE WELLTAP",
         "fill": "CORE SPACER", "decap": "CORE SPACER", "diode": "CORE ANTENNACELL"}


def _r(r) -> str:
    return f"RECT {r.l:.3f} {r.b:.3f} {r.r:.3f} {r.t:.3f} ;"


def site() -> str:
    return (f"SITE {T.SITE_NAME}\n  CLASS CORE ;\n  SYMMETRY Y ;\n"
            f"  SIZE {T.SITE_W:.3f} BY {T.HEIGHT:.3f} ;\nEND {T.SITE_NAME}\n")


def macro(cv) -> str:
    spec = cv.spec
    cls = CLASS[spec.kind]
    if spec.kind == "tie":
        # LEF has a class for each constant and none for a cell giving both (the kit's conb_1 is CORE)
        cls = {"tiehi": "CORE TIEHIGH", "tielo": "CORE TIELOW"}.get(spec.family, "CORE")
    out = [f"MACRO {cv.name}", f"  CLASS {cls} ;", f"  FOREIGN {cv.name} ;",
           "  ORIGIN 0.000 0.000 ;", f"  SIZE {cv.width:.3f} BY {T.HEIGHT:.3f} ;",
           "  SYMMETRY X Y ;", f"  SITE {T.SITE_NAME} ;"]
    pinrects = set()
    for name in sorted(cv.pins, key=_pin_order):
        p = cv.pins[name]
        out.append(f"  PIN {name}")
        if p.use == "SIGNAL":
            # a trim pin carries the source and drain of its capacitor units, an
            # output may drive gates of its own cell: each pin states what it has
            if name in cv.gate_area:
                out.append(f"    ANTENNAGATEAREA {cv.gate_area[name]:.4f} ;")
            if name in cv.diff_area:
                out.append(f"    ANTENNADIFFAREA {cv.diff_area[name]:.4f} ;")
        out.append(f"    DIRECTION {p.direction} ;")
        # clock inputs of sequential cells as the kit marks them (dlxtp GATE, dfxtp CLK)
        out.append(f"    USE {'CLOCK' if name in spec.clocks else p.use} ;")
        if name in ("VPWR", "VGND"):
            out.append("    SHAPE ABUTMENT ;")
        out.append("    PORT")
        for layer in sorted({l for l, _ in p.rects}):
            out.append(f"      LAYER {LAYER[layer]} ;")
            for l, r in sorted(p.rects, key=lambda lr: (lr[1].l, lr[1].b)):
                if l == layer:
                    out.append(f"        {_r(r)}")
                    pinrects.add((layer, r))
        out.append("    END")
        out.append(f"  END {name}")
    # the router must see every li1 and met1 shape that is not a pin: met1
    # carries the trim cells' and latches' internal hops
    obs = []
    for layer, lef_layer in (("li", "li1"), ("m1", "met1")):
        rs = sorted({r for ly, _, r in cv.shapes if ly == layer and (layer, r) not in pinrects},
                    key=lambda r: (r.l, r.b, r.r, r.t))
        if rs:
            obs += [f"    LAYER {lef_layer} ;"] + [f"      {_r(r)}" for r in rs]
    if obs:
        out += ["  OBS"] + obs + ["  END"]
    out.append(f"END {cv.name}")
    return "\n".join(out) + "\n"


def _pin_order(name: str):
    return ({"VGND": 2, "VNB": 3, "VPB": 4, "VPWR": 5}.get(name, 0), name)


def library(cvs) -> str:
    head = ("VERSION 5.7 ;\nBUSBITCHARS \"[]\" ;\nDIVIDERCHAR \"/\" ;\n"
            "UNITS\n  DATABASE MICRONS 1000 ;\nEND UNITS\n\n")
    return head + site() + "\n" + "\n".join(macro(cv) for cv in cvs) + "\nEND LIBRARY\n"


def single(cv) -> str:
    return library([cv])
