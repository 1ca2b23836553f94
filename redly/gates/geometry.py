"""The few li1 and met1 shapes a static CMOS cell is wired with, and the
spacing check that decides whether a wiring fits.

The template leaves a cell little to wire with: one row of poly contacts in
the gap between the diffusion rows, li1 over everything, and the met1
tracks between the rails (which the router wants too).  Every shape the
generator may add is one of these, on fixed y bands:

    p-high strip   li1 1.785 .. 1.955   joins pfet contacts (one licon each, flush)
    p-low strip    li1 1.445 .. 1.615   joins pfet contacts (licon 0.08 above its bottom)
    pad            poly contact, li1 0.865 .. 1.195 (or up to 1.275 for a pin on 1.19)
    gap strip      li1 0.945 .. 1.115   along the poly-contact row
    n column       li1 0.365 .. 0.695   an nfet contact kept clear of the gap
    crossing       li1 column through the gap, joining the bands above
    met1 hop       on a track (0.51, 0.85, 1.19, 1.53, 1.87), an mcon at each end

A wiring is accepted when no two shapes of one layer come closer than the
layer's spacing (li.3, poly.2, m1.2, licon.2, ct.2) unless they touch and
carry the same net.  The kit decks have the last word (make drc).
"""
from __future__ import annotations

import math

from .. import template as T
from ..draw import Rect

SPACE = {"li": T.LI_S, "poly": T.POLY_S, "m1": T.M1_S, "licon": T.LICON_S, "mcon": T.MCON_S}
H = T.CT / 2                        # half a contact (0.085)

P_LOW = (T.UNDER_PIN_P_CT_BOT - T.LI_CT_ENC1, T.UNDER_PIN_P_CT_BOT - T.LI_CT_ENC1 + T.CT)   # 1.445 .. 1.615
P_HIGH = (P_LOW[1] + T.LI_S, P_LOW[1] + T.LI_S + T.CT)                                     # 1.785 .. 1.955
P_LOW_CT = (T.UNDER_PIN_P_CT_BOT, T.UNDER_PIN_P_CT_BOT + T.CT)                              # 1.525 .. 1.695
P_TOP_CT = (P_HIGH[0] + T.LI_CT_ENC1, P_HIGH[0] + T.LI_CT_ENC1 + T.CT)                      # 1.865 .. 2.035
N_CT = (T.NEAR_PAD_N_CT_TOP - T.CT, T.NEAR_PAD_N_CT_TOP)                                   # 0.445 .. 0.615
N_LI = (N_CT[0] - T.LI_CT_ENC1, N_CT[1] + T.LI_CT_ENC1)                                    # 0.365 .. 0.695
GAP = (T.POLYCT_BOT, T.POLYCT_TOP)                                                         # 0.945 .. 1.115
PAD_LI = (T.POLYCT_BOT - T.LI_CT_ENC1, T.POLYCT_TOP + T.LI_CT_ENC1)                        # 0.865 .. 1.195
PAD_PIN_TOP = T.INPUT_TRACK_Y + H                                                          # 1.275
TRACKS = tuple(T.pin_y(j) for j in range(1, T.N_TRACKS - 1))                               # 0.51 .. 1.87
M1_PAD = (H + 0.06, H + 0.03)       # met1 over an mcon: m1.5 0.06 at its ends, m1.4 0.03 at its sides


def rect(l, b, r, t) -> Rect:
    return Rect.make(l, b, r, t)


def column(x: float, y0: float, y1: float) -> Rect:
    return rect(x - H, y0, x + H, y1)


def gap(a: Rect, b: Rect) -> float:
    """Euclidean distance between two rectangles (0 if they touch or overlap)."""
    dx = max(0.0, b.l - a.r, a.l - b.r)
    dy = max(0.0, b.b - a.t, a.b - b.t)
    return math.hypot(dx, dy)


def clash(shapes: list, new: list, notches: bool = True) -> tuple | None:
    """The first pair (old, new) that breaks spacing: shapes of one layer
    closer than its spacing, unless they touch and carry one net (or carry
    one net at all, with notches False: those the wiring fills)."""
    for layer, net, r in new:
        sp = SPACE.get(layer)
        if sp is None:
            continue
        for old in shapes:
            if old[0] != layer:
                continue
            d = gap(old[2], r)
            if d >= sp - 1e-9:
                continue
            if old[1] == net and (d < 1e-9 or not notches):
                continue
            return old, (layer, net, r)
    return None


def bridge(a: Rect, b: Rect, width: float) -> Rect:
    """A rectangle at least `width` each way that joins a and b across the
    gap between them (a notch of one net filled as a layout engineer would)."""
    def span(a0, a1, b0, b1):
        if a1 < b0:                      # a before b: the gap, into each
            lo, hi = a1, b0
        elif b1 < a0:
            lo, hi = b1, a0
        else:                            # overlapping: the overlap
            lo, hi = max(a0, b0), min(a1, b1)
        grow = max(0.0, (width - (hi - lo)) / 2)
        grow = math.ceil(grow / T.GRID - 1e-6) * T.GRID
        return lo - grow, hi + grow
    l, r = span(a.l, a.r, b.l, b.r)
    b_, t = span(a.b, a.t, b.b, b.t)
    return rect(l, b_, r, t)


def hop(net: str, track: float, xs: list[float]) -> list:
    """met1 on `track` through mcons at xs: a landing round each mcon, minimum
    width between them."""
    out = []
    for x in xs:
        out.append(("mcon", net, rect(x - H, track - H, x + H, track + H)))
        out.append(("m1", net, rect(x - M1_PAD[0], track - M1_PAD[1], x + M1_PAD[0], track + M1_PAD[1])))
    lo, hi = min(xs), max(xs)
    if hi - lo > 1e-9:
        out.append(("m1", net, rect(lo, track - T.M1_W / 2, hi, track + T.M1_W / 2)))
    return out


def covers(shapes: list, net: str, layer: str, r: Rect) -> bool:
    """Is `r` inside one shape of `net` on `layer`?"""
    return any(l == layer and n == net and s.contains(r) for l, n, s in shapes)
