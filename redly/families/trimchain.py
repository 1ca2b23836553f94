"""What the trim families share: rows of columns built stage by stage, the
switched-capacitor banks, the nodes that hop from one stage to the next
through a pad in the diffusion break, and the trim pins.

Trim element: a bank of pfet capacitor units on a node, gate on the node,
source and drain on a trim pin.  With the pin high the channel forms under
the swinging node and loads it; with the pin low only the overlap remains.
Bit k owns 2^k units per bank.  Two banks on consecutive nodes of an
inverter chain swing in opposite directions, so every edge meets one rising
and one falling loaded node: equal rise and fall steps.

The banks sit in the pfet row; the nfet row under them is free and carries
each bit's li1 strap, which is the trim pin.  The two banks of a bit are
joined by one met1 hop over the inverter between them.
"""
from __future__ import annotations

import copy

from .. import template as T
from ..draw import Canvas, C, G, Rect, landing

BREAK = None
PAD_ROOM = 0.08          # extra break so a narrow pad fits between a node column and a bank
STRAP = (T.PIN_Y0 + T.TRACK - T.CT / 2, T.PIN_Y0 + T.TRACK + T.CT / 2)  # li1 y 0.425..0.595, pin track 0.51


class Rows:
    """The nfet and pfet rows, index-aligned, built stage by stage."""

    def __init__(self):
        self.n: list = []
        self.p: list = []

    def add(self, n, p):
        assert len(n) == len(p)
        self.n += n
        self.p += p

    def gap(self):
        self.add([BREAK], [BREAK])


def inverter(net_in, net_out, wn, wp, l=T.MIN_L, fingers=1, pin_lo=None, start="src"):
    """Contact-gate-contact string of `fingers` inverter fingers, columns
    alternating source and output from `start` ("src" or "out")."""
    outs = [(k % 2 == 1) == (start == "src") for k in range(fingers + 1)]
    n = [C(net_out if outs[0] else "VGND")]
    p = [C(net_out if outs[0] else "VPWR", lo=pin_lo)]
    for o in outs[1:]:
        n += [G(net_in, wn, l), C(net_out if o else "VGND")]
        p += [G(net_in, wp, l), C(net_out if o else "VPWR")]
    return n, p


def bank(bits: int, gate: str, pin, unit_w: float, unit_l: float, units=lambda k: 2 ** k,
         first_pre: float = PAD_ROOM):
    """pfet row of one bank: units(k) capacitor fingers on pin(k), a break between weights."""
    n, p = [], []
    for k in range(bits):
        if k:
            n.append(BREAK)
            p.append(BREAK)
        p.append(C(pin(k), pre=first_pre if k == 0 else 0.0))
        n.append(BREAK)
        for _ in range(units(k)):
            p += [G(gate, unit_w, unit_l), C(pin(k))]
            n += [BREAK, BREAK]
    return n, p


def probe(rows: Rows) -> list:
    """Column positions of the rows, placed on a scratch canvas."""
    return Canvas(f"{T.LIB}__probe", 400).columns(copy.deepcopy(rows.n), copy.deepcopy(rows.p), 0.26)


def align(rows: Rows, column: int, room: int):
    """Widen the break before column `room` so that column `column` (a pin)
    sits on the pin grid."""
    x = probe(rows)[column]
    shift = round((T.PIN_X0 - x) % T.SITE_W, 3)
    for row in (rows.n, rows.p):
        if row[room] is not None:
            row[room].pre += shift


def canvas(spec, rows: Rows) -> tuple[Canvas, list]:
    xs = probe(rows)
    right = xs[-1] + T.CT / 2 + T.LICON_DIFF_ENC + T.DIFF_EDGE_X
    sites = -(-round(right / T.GRID) // round(T.SITE_W / T.GRID))
    cv = Canvas(spec.name, sites)
    cv.furniture()
    return cv, cv.columns(rows.n, rows.p, 0.26)


def cols(row, net):
    return [it for it in row if isinstance(it, C) and it.net == net]


def node(cv: Canvas, rows: Rows, net: str, wide: bool):
    """Join a node: every column of `net` crosses the gap; a poly contact in
    the break after the last one; one poly strap along the gap over every
    gate of the node (single-row gates reach it).  A narrow pad leaves room
    for a bank's first column, a wide one for a source column."""
    n, p = rows.n, rows.p
    pairs = list(zip(cols(n, net), cols(p, net)))
    crossings = [cv.li(net, cn.x - T.CT / 2, cn.li.b, cn.x + T.CT / 2, cp.li.t) for cn, cp in pairs]
    for row, other in ((n, p), (p, n)):
        # a node column in one row only reaches into the gap
        for i, c in enumerate(row):
            if isinstance(c, C) and c.net == net and not isinstance(other[i], C):
                lo, hi = (c.li.b, T.POLYCT_TOP) if row is n else (T.POLYCT_BOT, c.li.t)
                cv.li(net, c.x - T.CT / 2, lo, c.x + T.CT / 2, hi)
    last = max(c.x for c in cols(n, net) + cols(p, net))
    first = min(c.x for c in cols(n, net) + cols(p, net))
    xpad = round(last + 0.26, 3)
    pad = cv.polycontact(net, xpad, narrow=not wide)
    # the strip to the pad takes the pad's height: no li1 notch beside it
    cv.li(net, first - T.CT / 2, pad.b, pad.r, pad.t)
    gates = [(i, g) for row in (n, p) for i, g in enumerate(row) if isinstance(g, G) and g.net == net]
    bar = cv.polybar(net, xpad, max(g.x + g.l / 2 for _, g in gates))
    for i, g in gates:
        if n[i] is None:         # a pfet-only gate reaches down to the strap
            cv.poly(net, g.x - g.l / 2, bar.b, g.x + g.l / 2, T.PDIFF_TOP - g.w - T.POLY_ENDCAP)
        elif p[i] is None:       # an nfet-only gate reaches up to it
            cv.poly(net, g.x - g.l / 2, T.NDIFF_BOT + g.w + T.POLY_ENDCAP, g.x + g.l / 2, bar.t)
    return pad, crossings


def outputs(cv: Canvas, rows: Rows, net: str) -> list:
    """An output: every column through the gap, joined along the gap."""
    outs = [cv.li(net, a.x - T.CT / 2, a.li.b, a.x + T.CT / 2, b.li.t)
            for a, b in zip(cols(rows.n, net), cols(rows.p, net))]
    if len(outs) > 1:
        cv.gapli(net, outs[0].l, outs[-1].r)
    return outs


def trim_pins(cv: Canvas, rows: Rows, bits: int, pin, hop_y: dict):
    """Each bank's columns of pin(k) drop through the gap onto a strap in the
    empty nfet row; the first bank's strap is pin Tk; a met1 hop on track
    hop_y[k] joins the second bank."""
    for k in range(bits):
        net = pin(k)
        tcols = cols(rows.p, net)
        half = len(tcols) // 2
        banks = (tcols[:half], tcols[half:])
        straps = []
        for b in banks:
            for c in b:
                cv.li(net, c.x - T.CT / 2, STRAP[0], c.x + T.CT / 2, c.li.t)
            straps.append(cv.li(net, b[0].x - T.CT / 2, STRAP[0], b[-1].x + T.CT / 2, STRAP[1]))
        cv.pin(net, "INPUT", pin_strap(cv, net, straps[0]))
        y = hop_y[k]
        a, b = banks[0][-1], banks[1][0]
        hop(cv, net, a.x, b.x, y)


def hop(cv: Canvas, net: str, xa: float, xb: float, y: float):
    """A met1 jumper on track y between li1 at xa and at xb: mcons with their
    landings (m1.4 0.03 round, m1.5 0.06 at the ends), and the run between at
    minimum width so a neighbouring track keeps m1.2."""
    for x in (xa, xb):
        m = cv.rect("mcon", x - T.CT / 2, y - T.CT / 2, x + T.CT / 2, y + T.CT / 2, net)
        # li1 under the mcon (ct.4) where the column it lands on stops short of it
        if not any(ly == "li" and n == net and r.contains(m) for ly, n, r in cv.shapes):
            cv.li(net, m.l, m.b, m.r, m.t)
        cv.rect("m1", x - T.CT / 2 - 0.06, y - T.CT / 2 - 0.03, x + T.CT / 2 + 0.06, y + T.CT / 2 + 0.03, net)
    if xa != xb:
        cv.rect("m1", min(xa, xb), y - T.M1_W / 2, max(xa, xb), y + T.M1_W / 2, net)


def pin_strap(cv: Canvas, net: str, strap: Rect) -> Rect:
    """The strap holds the pin's via landing on its track; widen it towards
    the nearest grid point where the bit's columns span too little."""
    if landing(strap):
        return strap
    h = T.CT / 2
    best = min((max(strap.l - (T.pin_x(i) - h), (T.pin_x(i) + h) - strap.r, 0.0), T.pin_x(i))
               for i in range(400))
    gx = best[1]
    r = Rect.make(min(strap.l, gx - h), strap.b, max(strap.r, gx + h), strap.t)
    cv.li(net, r.l, r.b, r.r, r.t)
    return r
