"""Tie cells: a constant for an input, never a rail straight onto a gate.

tiehi: a diode-connected nfet holds the gates of the pull-up pfets low.
tielo: a diode-connected pfet holds the gates of the pull-down nfets high.
The output devices are sized to hold the level within 10 % of the rail into
10 kOhm to the other rail at the slow corner (the function check holds them
to it).  The diode sits under the first output finger; its drain column rises
(or drops) straight into the poly contact that closes the diode, and one poly
strap along the gap joins every gate.

conb: both constants in three sites, through a poly resistor each (VPWR to
HI, VGND to LO), as the kit's conb_1 gives them.  No transistor form fits:
in three sites one row holds two fingers, and even with its gate at the far
rail a 1.58 um pfet holds HI at 1.16 V (73 %) into 10 kOhm at
ss_100C_1v60, a 1.04 um nfet LO at 0.19 V (12 %); tiehi needs 6.32 um.
(A cross-coupled pair, the one form without diodes, would also keep a
second stable state.)
"""
from .. import template as T
from ..cell import CellSpec
from ..draw import Canvas, C, G, Rect
from .physical import EDGE_BAND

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


# conb_1: two horizontal poly strips, LO's at the bottom, HI's at the top,
# each a resistor body between two heads.  A resistor keeps poly.9's 0.48 um
# from any other poly and diff: a neighbour's poly may come POLY_EDGE to the
# shared edge, so the bodies stay REACH inside every edge, which fixes their
# length (W - 2 REACH) and the bottom body's place; the top one sits as high
# as licon.9 lets its contacts (0.11 under psdm).  Each head holds two
# contacts (a single licon on poly is ~200 Ohm in Magic's extraction, twice
# the body), a licon.8 enclosure from the body so that it is a plain
# rectangle, and reaches from its body towards the cell's middle.  The
# cell's implant is nsdm (n+ poly, the resistor the model describes) up to
# the row's psdm band at VPWR, EDGE_BAND deep as in the tap cell, so that
# nothing at its edges differs in kind from a neighbour's.
CONB_SITES = 3
REACH = T.POLYRES_S - T.POLY_EDGE


def _strip(cv: Canvas, a: str, b: str, y0: float, up: bool) -> tuple[Rect, Rect]:
    """A resistor from net a (left head) to b (right head), its body from y0
    up, its heads growing up (or down) from the body; returns the span of
    each head's contacts."""
    W = cv.width
    body = Rect.make(REACH, y0, W - REACH, y0 + T.POLYRES_W)
    pitch = T.CT + T.LICON_S
    y1 = body.b + T.LICON_POLY_ENC1 if up else body.t - T.LICON_POLY_ENC1 - T.CT - pitch
    spans = []
    for net, x in ((a, body.l - T.LICON_POLY_ENC - T.CT), (b, body.r + T.LICON_POLY_ENC)):
        cts = [cv.rect("licon", x, y, x + T.CT, y + T.CT, net) for y in (y1, y1 + pitch)]
        head = cv.poly(net, x - T.LICON_POLY_ENC, min(body.b, y1 - T.LICON_POLY_ENC1),
                       x + T.CT + T.LICON_POLY_ENC, max(body.t, y1 + pitch + T.CT + T.LICON_POLY_ENC1))
        if head.l < T.POLY_EDGE - 1e-9 or head.r > W - T.POLY_EDGE + 1e-9:
            raise T.DesignError(f"{cv.name}: a poly resistor head nearer an edge than {T.POLY_EDGE} um")
        spans.append(Rect.make(cts[0].l, cts[0].b, cts[1].r, cts[1].t))
    cv.poly(None, body.l, body.b, body.r, body.t)
    cv.resistor(a, b, body)
    return spans[0], spans[1]


def draw_conb(spec: CellSpec) -> Canvas:
    cv = Canvas(spec.name, spec.params["sites"])
    cv.furniture(logic=False, implants=False)
    W, H = cv.width, T.HEIGHT
    cv.rect("nsdm", 0, 0, W, H - EDGE_BAND)
    cv.rect("psdm", 0, H - EDGE_BAND, W, H)
    vgnd, lo = _strip(cv, "VGND", "LO", REACH, up=True)
    top = H - EDGE_BAND - T.POLYCT_PSDM_S + T.LICON_POLY_ENC1 - T.POLYRES_W
    hi, vpwr = _strip(cv, "HI", "VPWR", top, up=False)
    e = T.LI_CT_ENC1
    cv.li("VGND", vgnd.l, 0, vgnd.r, vgnd.t + e)
    cv.li("VPWR", vpwr.l, vpwr.b - e, vpwr.r, H)
    # each output's li1 widens to its side's pin column, over two tracks
    cv.pin("LO", "OUTPUT", cv.li("LO", lo.l, lo.b - e, T.pin_x(2) + T.CT / 2, lo.t + e))
    cv.pin("HI", "OUTPUT", cv.li("HI", T.pin_x(0) - T.CT / 2, hi.b - e, hi.r, hi.t + e))
    # the outputs reach poly alone, no gate and no diffusion: their LEF
    # antenna data says so (ANTENNADIFFAREA 0), as every signal pin states its own
    for o in ("HI", "LO"):
        cv.diff_area[o] = 0.0
    # one npc over every poly contact: it takes in the row's npc band
    # (NPC_BOT..NPC_TOP) that a neighbour draws, so the two merge (npc.2)
    cv.kit("npc", 0, lo.b - T.NPC_POLYCT_ENC, W, hi.t + T.NPC_POLYCT_ENC)
    return cv


def specs():
    for fam, (nf, w, wd) in SIZES.items():
        level = "1" if fam == "tiehi" else "0"
        out = "HI" if fam == "tiehi" else "LO"
        yield CellSpec(fam, 1, draw, function={out: f"1'b{level}"}, outputs=(out,), kind="tie",
                       description=f"Tie-{'high' if level == '1' else 'low'}: a constant {level} for an input pin",
                       params=dict(fingers=nf, w=w, wd=wd))
    yield CellSpec("conb", 1, draw_conb, function={"HI": "1'b1", "LO": "1'b0"}, outputs=("HI", "LO"),
                   kind="tie", description="Tie-high and tie-low: HI a constant 1, LO a constant 0",
                   params=dict(sites=CONB_SITES),
                   notes="Each output reaches its rail through an n+ poly resistor "
                         "(sky130_fd_pr__res_generic_po, W 0.33 um, L 0.63 um), so no gate it drives "
                         "sits on a rail: about 350 Ohm from rail to pin after extraction (the body some "
                         "110 Ohm in the kit's model, the rest the heads' contacts, two a head).  Three "
                         "sites hold no transistor that keeps a level within 10 % into 10 kOhm at ss.")
