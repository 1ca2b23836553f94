"""Wiring a cell's nets on top of its rows and pads: every net joined with
the shapes of geometry.py, the cheapest that keeps spacing first (li1
strips in the pfet bands or the gap row, then met1 hops on the tracks), and
the widening a clash asks for when no wiring fits."""
from __future__ import annotations

from .. import template as T
from ..draw import C
from . import geometry as Gm

STEP = 0.005                 # the grid every widening is rounded to
RAILS = ("VGND", "VPWR")

class Widen(Exception):
    """No room: widen the cell before column `col` by `by` um."""

    def __init__(self, col: int, by: float, why: str, key=None):
        super().__init__(why)
        self.col, self.by = col, max(STEP, round(by / STEP + 0.4999) * STEP)
        self.key = key or why


def terminals(n: list, p: list, net: str) -> tuple[list, list]:
    return ([i for i, it in enumerate(n) if isinstance(it, C) and it.net == net],
            [i for i, it in enumerate(p) if isinstance(it, C) and it.net == net])


def p_contact(net: str, x: float, low: bool, high: bool) -> list:
    """A pfet contact on a signal net: a licon joining the low strip band,
    the high one, or both, and its li1 column."""
    out = []
    if low:
        out.append(("licon", net, Gm.rect(x - Gm.H, Gm.P_LOW_CT[0], x + Gm.H, Gm.P_LOW_CT[1])))
    if high:
        out.append(("licon", net, Gm.rect(x - Gm.H, Gm.P_TOP_CT[0], x + Gm.H, Gm.P_TOP_CT[1])))
    lo = Gm.P_LOW[0] if low else Gm.P_HIGH[0]
    hi = (Gm.P_TOP_CT[1] + T.LI_CT_ENC1) if high else (Gm.P_LOW_CT[1] + T.LI_CT_ENC1)
    out.append(("li", net, Gm.column(x, lo, hi)))
    return out


TRUNK_COST = {"low": 0, "gap": 1, "high": 2, 0.51: 6, 0.85: 7, 1.19: 6, 1.53: 7, 1.87: 6}
DOGLEGS = (0.125, 0.17, 0.215, 0.26, 0.3, 0.345, 0.39, 0.43)


class Router:
    """Wires nets one at a time on top of `shapes` (the rows and pads)."""

    def __init__(self, shapes: list, xs: list, n: list, p: list, pads: list):
        self.shapes = list(shapes)
        self.xs, self.n, self.p, self.pads = xs, n, p, pads
        self.clashes: list = []

    def fits(self, new: list) -> bool:
        """Spacing to other nets; a net's own notches are filled at the end (filled)."""
        c = Gm.clash(self.shapes, new, notches=False)
        if c:
            self.clashes.append(c)
        return c is None

    def filled(self, new: list) -> list | None:
        """The plan with its notches (one net's shapes closer than spacing,
        not touching, among themselves or against the net's drawn shapes)
        bridged, where the bridge keeps spacing to the other nets."""
        new = list(new)
        for _ in range(12):
            c = None
            for k, s in enumerate(new):
                c = Gm.clash(new[:k] + self.shapes, [s])
                if c:
                    break
            if c is None:
                return new
            (la, na, ra), (lb, nb, rb) = c
            if na != nb or la not in ("li", "m1"):
                self.clashes.append(c)
                return None
            fill = [(la, na, Gm.bridge(ra, rb, {"li": T.LI_W, "m1": T.M1_W}[la]))]
            if not self.fits(fill):
                return None
            new += fill
        return None

    def route(self, net: str) -> list:
        ncols, pcols = terminals(self.n, self.p, net)
        pads = [pd for pd in self.pads if pd.net == net]
        if len(ncols) + len(pcols) + len(pads) < 2:
            if pcols:          # a lone pfet contact still needs its licon
                s = p_contact(net, self.xs[pcols[0]], low=True, high=True)
                if self.fits(s):
                    self.shapes += s
                    return s
                return None
            return []
        first = len(self.clashes)
        # a net of pfet contacts alone takes the high band first, leaving the
        # low one to nets that must come down to the gap or the nfets
        cost = dict(TRUNK_COST, high=-1) if not ncols and not pads else TRUNK_COST
        # and a net of nfet contacts alone a met1 hop on their own track, or
        # the gap row, before the pfet bands that others must cross to
        if not pcols and not pads:
            cost = {**TRUNK_COST, T.pin_y(1): -2, "gap": -1}
        for trunk in sorted(cost, key=lambda k: cost[k]):
            plan = self.plan(net, trunk, ncols, pcols, pads)
            if plan is not None:
                del self.clashes[first:]
                self.shapes += plan
                return plan
        # the contacts with the pads near them in li1, the far pads by a met1 hop
        if pads and len(pads) > 1 and (ncols or pcols):
            xs = [self.xs[i] for i in ncols + pcols]
            lo, hi = min(xs) - 0.5, max(xs) + 0.5
            near = [pd for pd in pads if lo <= pd.x <= hi] or \
                [min(pads, key=lambda pd: min(abs(pd.x - x) for x in xs))]
            if len(near) < len(pads):
                for trunk in ("low", "gap", "high"):
                    local = self.plan(net, trunk, ncols, pcols, near)
                    if local is None:
                        continue
                    for track in (T.pin_y(3), T.pin_y(2)):
                        self.shapes += local
                        hop = self.plan_m1(net, track, [], [], pads)
                        self.shapes = self.shapes[:-len(local)]
                        if hop is not None:
                            del self.clashes[first:]
                            self.shapes += local + hop
                            return local + hop
        # widening can only part shapes that lie side by side, not ones over each other
        side = [c for c in self.clashes[first:] if c[0][2].r <= c[1][2].l or c[1][2].r <= c[0][2].l]
        self.clashes[first:] = side or self.clashes[first:]
        return None

    def plan(self, net, trunk, ncols, pcols, pads) -> list | None:
        xs = self.xs
        if isinstance(trunk, float):
            return self.plan_m1(net, trunk, ncols, pcols, pads)
        y0, y1 = {"low": Gm.P_LOW, "high": Gm.P_HIGH, "gap": Gm.GAP}[trunk]
        shapes: list = []
        at = []
        for i in pcols:
            x = xs[i]
            s = p_contact(net, x, low=trunk != "high", high=trunk == "high")
            if trunk == "gap":
                s.append(("li", net, Gm.column(x, y0, Gm.P_LOW[1])))
            if not self.fits(shapes + s) and not self.fits(s):
                return None
            shapes += s
            at.append(x)
        for pd in pads:
            if trunk != "gap":
                s = [("li", net, Gm.column(pd.x, Gm.PAD_LI[0], y1))]
                if not self.fits(s):
                    return None
                shapes += s
            at.append(pd.x)
        for i in ncols:
            x = xs[i]
            for xc in [x] + [x + s * d for d in DOGLEGS for s in (1, -1)]:
                s = []
                if abs(xc - x) > 1e-9:
                    s.append(("li", net, Gm.rect(min(x, xc) - Gm.H, Gm.N_LI[0], max(x, xc) + Gm.H, Gm.N_LI[1])))
                s.append(("li", net, Gm.column(xc, Gm.N_LI[0], y1)))
                if self.fits(s):
                    shapes += s
                    at.append(xc)
                    break
            else:
                return None
        lo, hi = min(at), max(at)
        # every pfet contact's own column encloses its licon: the strip only joins
        t = [("li", net, Gm.rect(lo - Gm.H, y0, hi + Gm.H, y1))]
        if not self.fits(t):
            return None
        return self.filled(shapes + t)

    def plan_m1(self, net, track, ncols, pcols, pads) -> list | None:
        """A met1 hop on `track`: each terminal's li1 reaches the track at its own x."""
        xs = self.xs
        shapes, at = [], []
        h = Gm.H
        for i in ncols:
            x = xs[i]
            if track > Gm.N_LI[1] - h:
                if track > T.POLYCT_BOT:          # above the gap: not from an nfet contact
                    return None
                shapes.append(("li", net, Gm.column(x, Gm.N_LI[0], track + h)))
            at.append(x)
        for i in pcols:
            x = xs[i]
            if track == T.pin_y(5):
                shapes += p_contact(net, x, low=False, high=True)
            elif track == T.pin_y(4):
                shapes += p_contact(net, x, low=True, high=False)
            else:
                return None
            at.append(x)
        for pd in pads:
            if track == T.pin_y(3):
                pass                             # the pad reaches the pin track
            elif track in (T.pin_y(1), T.pin_y(2)):
                # down past the nfet contacts' band where the pad stands clear of them
                shapes.append(("li", net, Gm.column(pd.x, track - h, Gm.PAD_LI[1])))
            elif track == T.pin_y(4):
                shapes.append(("li", net, Gm.column(pd.x, Gm.PAD_LI[0], track + h)))
            else:
                return None
            at.append(pd.x)
        if len(at) < 2:
            return None
        shapes += Gm.hop(net, track, sorted(set(at)))
        if not self.fits(shapes):
            return None
        return self.filled(shapes)


# --- the attempt and its widening ------------------------------------------------------
def _col_between(xs: list, xa: float, xb: float) -> int:
    """The first column right of the leftmost of two x: widening there moves the right one away."""
    lo = min(xa, xb)
    for i, x in enumerate(xs):
        if x > lo + 1e-9:
            return i
    return len(xs) - 1


def _widen_for(clash, xs: list) -> "Widen":
    (la, na, ra), (lb, nb, rb) = clash
    short = Gm.SPACE[la] - Gm.gap(ra, rb)
    return Widen(_col_between(xs, ra.cx, rb.cx), short + STEP, f"{la} {na} / {nb} at x {ra.cx:.3f}, {rb.cx:.3f}",
                 key=(la, na, nb, round(short, 3)))
