"""Tie cells: a constant for an input, never a rail straight onto a gate.

tiehi: a diode-connected nfet holds the gates of the pull-up pfets low.
tielo: a diode-connected pfet holds the gates of the pull-down nfets high.
The output devices are sized to hold the level within 10 % of the rail into
10 kOhm to the other rail at the slow corner (the function check holds them
to it).  The diode sits under the first output finger; its drain column rises
(or drops) straight into the poly contact that closes the diode, and one poly
strap along the gap joins every gate.
"""
from .. import template as T
from ..cell import CellSpec
from ..draw import Canvas, C, G

# family -> (output fingers, output W, diode W)
SIZES = {"tiehi": (8, 0.79, 0.42), "tielo": (4, 0.52, 0.42)}


def draw(spec: CellSpec) -> Canvas:
    hi = spec.family == "tiehi"
    nf, w, wd = spec.params["fingers"], spec.params["w"], spec.params["wd"]
    out = "HI" if hi else "LO"
    gate = "lo" if hi else "hi"
    rail = "VPWR" if hi else "VGND"
    # the output row: alternating rail and output contacts
    orow = [C(rail)]
    for k in range(1, nf + 1):
        orow += [G(gate, w), C(out if k % 2 else rail)]
    # the diode row: under the first finger only
    drow = [C(gate), G(gate, wd), C("VGND" if hi else "VPWR")] + [None] * (len(orow) - 3)
    n, p = (drow, orow) if hi else (orow, drow)
    width = nf * 0.43 + 2 * (T.CT / 2 + T.LICON_DIFF_ENC + T.DIFF_EDGE_X)
    cv = Canvas(spec.name, -(-round(width / T.GRID) // round(T.SITE_W / T.GRID)))
    cv.furniture()
    xs = cv.columns(n, p, 0.26)
    cv.polycontact(gate, xs[0])
    bar = cv.polybar(gate, xs[0], xs[-2] + T.MIN_L / 2)
    # gates with diffusion in one row only reach down (or up) to the strap
    for k in range(3, len(xs), 2):
        g = orow[k]
        if hi:
            cv.poly(gate, g.x - g.l / 2, bar.b, g.x + g.l / 2, T.PDIFF_TOP - g.w - T.POLY_ENDCAP)
        else:
            cv.poly(gate, g.x - g.l / 2, T.NDIFF_BOT + g.w + T.POLY_ENDCAP, g.x + g.l / 2, bar.t)
    diode = drow[0]
    cv.li(gate, xs[0] - T.CT / 2, min(diode.li.b, T.POLYCT_BOT), xs[0] + T.CT / 2,
          max(diode.li.t, T.POLYCT_TOP))
    # output columns reach into the gap, where one li1 strap joins them
    cols = [c for c in orow if isinstance(c, C) and c.net == out]
    for c in cols:
        if hi:
            body = cv.li(out, c.x - T.CT / 2, T.POLYCT_BOT, c.x + T.CT / 2, c.li.t)
        else:
            body = cv.li(out, c.x - T.CT / 2, c.li.b, c.x + T.CT / 2, T.POLYCT_TOP)
        if c is cols[0]:
            cv.pin(out, "OUTPUT", body)
    if len(cols) > 1:
        cv.gapli(out, cols[0].x - T.CT / 2, cols[-1].x + T.CT / 2)
    return cv


def specs():
    for fam, (nf, w, wd) in SIZES.items():
        level = "1" if fam == "tiehi" else "0"
        out = "HI" if fam == "tiehi" else "LO"
        yield CellSpec(fam, 1, draw, function={out: f"1'b{level}"}, outputs=(out,), kind="tie",
                       description=f"Tie-{'high' if level == '1' else 'low'}: a constant {level} for an input pin",
                       params=dict(fingers=nf, w=w, wd=wd))
