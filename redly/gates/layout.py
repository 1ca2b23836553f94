"""Drawing a static CMOS cell from its stages.

A cell is a list of stages, each an output net with a pull-down network
(and the dual pull-up unless given), a finger count and device widths.
Drawing goes in four steps:

1. rows: each stage's networks as one nfet strip and one pfet strip with a
   common gate order (network.py), folded into fingers, stages side by side,
   sharing a rail column where their ends allow;
2. pads: a poly contact in the gap row for every run of gates of one net;
3. wiring (route.py): every net joined with the shapes of geometry.py, the
   cheapest wiring that keeps spacing first (li1 strips before met1 hops);
4. pins: a via landing on the pin grid on each pin's li1.

Where a step finds no room, the generator widens the cell at the column
that lacked it and starts again: a cell is as wide as its wiring needs.  A
net that finds no way once others are wired may instead be routed before
them (a second trial), and of every trial (stage layouts, orders) the
narrowest cell is kept; the outcome is cached (cache.py).
"""
from __future__ import annotations

import copy
import itertools
from dataclasses import dataclass, field

from .. import template as T
from ..draw import C, G, J, Canvas, DesignError, Rect
from . import cache, geometry as Gm
from .route import RAILS, Router, Widen, STEP, terminals, _col_between, _widen_for  # noqa: F401
from . import network as N

MAX_TRIES = 120


@dataclass
class Stage:
    out: str
    pull_down: str
    pull_up: str | None = None           # default: the dual of the pull-down
    fingers: int = 1
    wn: float = 0.52
    wp: float = 0.79
    l: float = T.MIN_L                   # a delay stage draws long channels


@dataclass
class Cell:
    """What the layout needs of a cell: stages, pins."""
    name: str
    stages: list
    inputs: tuple
    outputs: tuple


# --- 1. rows ----------------------------------------------------------------------------
def stage_rows(st: Stage, k: int) -> list[tuple[list, list]]:
    """Candidate (n items, p items) of one stage, best first."""
    # the wiring's contacts sit on fixed bands (geometry.py): a diffusion
    # narrower than they need would leave a contact off it, unconnected
    if T.NDIFF_BOT + st.wn < Gm.N_CT[1] + T.LICON_DIFF_ENC - 1e-9 or \
            T.PDIFF_TOP - st.wp > Gm.P_LOW_CT[0] - T.LICON_DIFF_ENC + 1e-9:
        raise DesignError(f"stage {st.out}: wn {st.wn} / wp {st.wp} um do not reach the contact bands "
                          f"(nfet to {Gm.N_CT[1] + T.LICON_DIFF_ENC:.3f}, pfet from "
                          f"{Gm.P_LOW_CT[0] - T.LICON_DIFF_ENC:.3f} um)")
    nt = N.sp_tree(st.pull_down)
    pt = N.sp_tree(st.pull_up) if st.pull_up else N.dual(nt)
    ne = N.edges(nt, st.out, "VGND", f"{st.out}_n")
    pe = N.edges(pt, st.out, "VPWR", f"{st.out}_p")
    common = N.junctions(ne) | N.junctions(pe)
    # fingers meet on a rail, the output or a junction, not on a series node
    # (which the two fingers would then share): strips that end so first
    stray = lambda a, b: sum(N.inner(j) and j not in common
                             for j in N.joins(a, st.fingers) + N.joins(b, st.fingers))
    cands = []
    for k, (ns, ps) in enumerate(N.common_orders(ne, pe)):
        if len(ns) != 1 or len(ps) != 1:
            continue
        ns, ps = ns[0], ps[0]
        if stray(ns[::-1], ps[::-1]) < stray(ns, ps):
            ns, ps = ns[::-1], ps[::-1]
        cands.append((stray(ns, ps), k, ns, ps))
    out = []
    for bad, _, ns, ps in sorted(cands, key=lambda c: c[:2])[:8]:
        if bad > sorted(cands)[0][0]:
            break
        n = N.fold(ns, st.fingers, common)
        p = N.fold(ps, st.fingers, common)
        out.append((_items(n, st.wn, st.l), _items(p, st.wp, st.l)))
    if not out:
        raise DesignError(f"stage {st.out} = !({st.pull_down}): no single-strip layout with one gate order")
    return out


def _items(seq: list, w: float, l: float) -> list:
    """Strip tokens [net, gate, net, ...] as column items: a series node met
    once, between two gates, is an uncontacted junction."""
    count = {}
    for net in seq[0::2]:
        count[net] = count.get(net, 0) + 1
    items = []
    for i, tok in enumerate(seq):
        if i % 2:
            items.append(G(tok, w, l))
        elif 0 < i < len(seq) - 1 and count[tok] == 1 and tok not in RAILS and "_" in tok:
            items.append(J(tok))
        else:
            items.append(C(tok))
    return items


def _flip(items):
    return list(reversed(items))


def cell_rows(cell: Cell, choice: tuple) -> tuple[list, list]:
    """The stages side by side: each stage's candidate `choice[k]`, turned so
    that a stage ending on the rails shares that column with the next."""
    n, p = [], []
    for k, st in enumerate(cell.stages):
        cands = stage_rows(st, k)
        sn, sp = copy.deepcopy(cands[choice[k] % len(cands)])
        if n:
            ends = (n[-1], p[-1])
            fits = lambda a, b: (isinstance(ends[0], C) and isinstance(a, C) and ends[0].net == a.net
                                 and isinstance(ends[1], C) and isinstance(b, C) and ends[1].net == b.net)
            if not fits(sn[0], sp[0]) and fits(sn[-1], sp[-1]):
                sn, sp = _flip(sn), _flip(sp)
            if fits(sn[0], sp[0]):
                n += sn[1:]
                p += sp[1:]
                continue
            # a break: the stage turned so that the gates of the nets drawn
            # so far (the previous stages' outputs) stand nearest them
            placed = {it.net for it in n + p if isinstance(it, C)}
            near = lambda row: next((i for i, it in enumerate(row) if isinstance(it, G) and it.net in placed),
                                    len(row))
            if near(_flip(sn)) < near(sn):
                sn, sp = _flip(sn), _flip(sp)
            n.append(None)
            p.append(None)
        elif k + 1 < len(cell.stages):
            # the first stage: turned so its rails face the next stage
            if isinstance(sn[-1], C) and sn[-1].net != "VGND" and sn[0].net == "VGND":
                sn, sp = _flip(sn), _flip(sp)
        n += sn
        p += sp
    return n, p


# --- geometry of the rows -----------------------------------------------------------------
def _columns(cv: Canvas, n: list, p: list, pre: list) -> list:
    """Draw the rows on `cv` with `pre` extra room before each column:
    diffusion, gates, and the contacts whose wiring never changes (nfet
    contacts kept clear of the gap, rail contacts); the x of each column."""
    n, p = copy.deepcopy(n), copy.deepcopy(p)
    for row in (n, p):
        for it, extra in zip(row, pre):
            if it is not None:
                it.pre = extra
    for it in n:
        if isinstance(it, C):
            it.hi = Gm.N_CT[1]
    for it in p:
        if isinstance(it, C):
            # rail contacts: the top licon only, clear of any strip; the others
            # get their contacts from the wiring (a stub licon here, replaced)
            it.lo = Gm.P_TOP_CT[0]
    before = len(cv.shapes)
    xs = cv.columns(n, p, 0.26 + pre[0])
    # the pfet contacts of signal nets: diffusion only, the wiring adds licon and li1
    cv.shapes = cv.shapes[:before] + [s for s in cv.shapes[before:] if not (
        s[0] in ("licon", "li") and s[1] not in ("VGND", "VPWR", None) and s[2].b > T.POLYCT_TOP)]
    return xs


def place(n: list, p: list, pre: list) -> tuple[Canvas, list]:
    """The rows drawn on a scratch canvas (_columns)."""
    cv = Canvas(f"{T.LIB}__scratch", 400)
    return cv, _columns(cv, n, p, pre)


# --- 2. pads --------------------------------------------------------------------------------
@dataclass
class Group:
    net: str
    cols: list                      # gate column indices, both rows or one
    rows: str                       # "np", "n" or "p"


def groups(n: list, p: list) -> list[Group]:
    """Runs of gate columns of one net that one poly bar in the gap row can
    join: no other net's gate between them."""
    gates = []
    for i, (a, b) in enumerate(zip(n, p)):
        nets = {it.net for it in (a, b) if isinstance(it, G)}
        if len(nets) > 1:
            raise DesignError("a column with two gate nets (a split gate) is not drawn by the stage generator")
        if nets:
            rows = ("n" if isinstance(a, G) else "") + ("p" if isinstance(b, G) else "")
            gates.append((i, nets.pop(), rows))
    out = []
    for i, net, rows in gates:
        if out and out[-1].net == net:
            out[-1].cols.append(i)
        else:
            out.append(Group(net, [i], rows))
    return out


@dataclass
class Pad:
    net: str
    x: float
    group: Group
    shapes: list = field(default_factory=list)


def pad_shapes(net: str, x: float, xs: list, grp: Group, up: bool) -> list:
    """Poly contact at x, its poly joined to the group's gates, its li1 (up:
    reaching the 1.19 track)."""
    lic = Gm.rect(x - Gm.H, T.POLYCT_BOT, x + Gm.H, T.POLYCT_TOP)
    poly = Gm.rect(x - Gm.H - T.LICON_POLY_ENC, T.POLYCT_BOT - T.LICON_POLY_ENC1,
                   x + Gm.H + T.LICON_POLY_ENC, T.POLYCT_TOP + T.LICON_POLY_ENC1)
    gx = [xs[i] for i in grp.cols]
    lo, hi = min(gx + [x]), max(gx + [x])
    out = [("licon", net, lic), ("poly", net, poly),
           ("li", net, Gm.rect(x - Gm.H, Gm.PAD_LI[0], x + Gm.H, Gm.PAD_PIN_TOP if up else Gm.PAD_LI[1]))]
    if hi - lo > 1e-9:
        out.append(("poly", net, Gm.rect(lo - T.MIN_L / 2, poly.b, hi + T.MIN_L / 2, poly.t)))
    # a gate in one row only reaches the bar
    for i in grp.cols:
        if grp.rows == "n":
            out.append(("poly", net, Gm.rect(xs[i] - T.MIN_L / 2, T.NDIFF_TOP, xs[i] + T.MIN_L / 2, poly.t)))
        elif grp.rows == "p":
            out.append(("poly", net, Gm.rect(xs[i] - T.MIN_L / 2, poly.b, xs[i] + T.MIN_L / 2, T.PDIFF_BOT)))
    return out


def place_pads(groups_: list, xs: list, base: list, n: list, p: list) -> list[Pad]:
    """A pad for every run of gates: between two gates of the run, on a gate,
    or beside the run; the first that keeps spacing."""
    pads: list[Pad] = []
    # a contact column of one net in both rows crosses the gap straight up:
    # pads keep clear of it as of drawn li1
    keep_out = [("li", n[i].net, Gm.column(xs[i], Gm.N_LI[1], Gm.P_LOW[0]))
                for i in range(len(xs)) if isinstance(n[i], C) and isinstance(p[i], C)
                and n[i].net == p[i].net and n[i].net not in RAILS]
    shapes = list(base) + keep_out
    for g in groups_:
        first, last = g.cols[0], g.cols[-1]
        inner = [i for i in range(first, last + 1) if i not in g.cols]
        cands = inner + list(g.cols) + [first - 1, last + 1]
        clash = None
        for i in cands:
            if not 0 <= i < len(xs):
                continue
            s = pad_shapes(g.net, xs[i], xs, g, up=True)
            c = Gm.clash(shapes, s)
            if c is None:
                pads.append(Pad(g.net, xs[i], g, s))
                shapes += s
                break
            clash = clash or c
        else:
            raise _widen_for(clash, xs)
    return pads


def landings(shapes: list, net: str, width: float) -> list[tuple[float, float]]:
    """Pin-grid points where `net`'s li1 holds a via landing, clear of other nets' met1."""
    out = []
    for i in range(int(width / T.SITE_W) + 1):
        x = T.pin_x(i)
        for j in range(1, T.N_TRACKS - 1):
            y = T.pin_y(j)
            sq = Gm.rect(x - Gm.H, y - Gm.H, x + Gm.H, y + Gm.H)
            if not Gm.covers(shapes, net, "li", sq):
                continue
            m1 = Gm.rect(x - Gm.M1_PAD[0], y - Gm.M1_PAD[1], x + Gm.M1_PAD[0], y + Gm.M1_PAD[1])
            if any(l == "m1" and n != net and Gm.gap(r, m1) < T.M1_S for l, n, r in shapes):
                continue
            out.append((x, y))
    return out


def pin_tab(shapes: list, net: str, xs: list) -> list | None:
    """A short li1 tab from one of `net`'s shapes to the nearest free pin-grid point."""
    best = None
    for l, n, r in shapes:
        if l != "li" or n != net:
            continue
        for j in range(1, T.N_TRACKS - 1):
            y = T.pin_y(j)
            if not (r.b <= y - Gm.H + 1e-9 and r.t >= y + Gm.H - 1e-9):
                continue
            k = round((r.cx - T.PIN_X0) / T.SITE_W)
            for i in (k - 1, k, k + 1):
                gx = T.pin_x(i)
                if gx < Gm.H + T.LI_S / 2:
                    continue
                tab = [("li", net, Gm.rect(min(gx - Gm.H, r.l), y - Gm.H, max(gx + Gm.H, r.r), y + Gm.H))]
                if Gm.clash(shapes, tab) is None:
                    d = abs(gx - r.cx)
                    if best is None or d < best[0]:
                        best = (d, tab, (gx, y))
    return best


class Unrouted(Exception):
    """A net found no wiring after others had theirs: route it earlier."""

    def __init__(self, net: str, widen: Widen):
        super().__init__(net)
        self.net, self.widen = net, widen


def attempt(cell: Cell, n: list, p: list, pre: list, first: tuple = ()):
    cv, xs = place(n, p, pre)
    base = cv.shapes
    pins = set(cell.inputs) | set(cell.outputs)
    pads = place_pads(groups(n, p), xs, base, n, p)
    r = Router(base + [s for pd in pads for s in pd.shapes], xs, n, p, pads)
    def span(net):
        a, b = terminals(n, p, net)
        x = [xs[i] for i in a + b] + [pd.x for pd in pads if pd.net == net]
        return max(x) - min(x)
    # nets with diffusion contacts first (they need the strip bands; a net of
    # pads alone can take the gap row or a met1 hop), the shortest first: a
    # long one has more ways round
    nets = sorted({it.net for row in (n, p) for it in row if isinstance(it, C) and it.net not in RAILS}
                  | {pd.net for pd in pads},
                  key=lambda net: (net not in first, first.index(net) if net in first else 0,
                                   not any(terminals(n, p, net)), span(net), net))
    for k, net in enumerate(nets):
        if r.route(net) is None:
            w = _widen_for(r.clashes[-1], xs)
            raise Unrouted(net, w) if k else w
    pin_at = {}
    for net in list(cell.inputs) + list(cell.outputs):
        spots = landings(r.shapes, net, xs[-1] + 2.0)
        if spots:
            pin_at[net] = spots[0]
            continue
        tab = pin_tab(r.shapes, net, xs)
        if tab is None:
            # shift the net's first shape right onto the next grid point
            x0 = min(rr.cx for l, nn, rr in r.shapes if l == "li" and nn == net)
            shift = (T.PIN_X0 - x0) % T.SITE_W or T.SITE_W
            raise Widen(_col_between(xs, x0 - 0.3, x0), shift, f"pin {net} off the grid")
        r.shapes += tab[1]
        pin_at[net] = tab[2]
    return cv, xs, r.shapes, pin_at


def fit(cell: Cell, n: list, p: list, trace=None, ripup: bool = False):
    """Widen the rows until the wiring fits: (pre, attempt) or None.  A net
    that finds no way once others are wired is routed before them (rip-up)
    before the cell is widened for it."""
    pre = [0.0] * len(n)
    last, stuck = None, 0
    first: list = []
    for _ in range(MAX_TRIES):
        try:
            return pre, tuple(first), attempt(cell, n, p, pre, tuple(first))
        except Unrouted as u:
            if ripup and u.net not in first:
                first = [u.net] + first
                continue
            w = u.widen
        except Widen as e:
            w = e
        # a shape can sit off its column (a dogleg, a pad beside its gates):
        # when widening at the column between the two x left the same clash,
        # the boundary lies a column further on
        stuck = stuck + 1 if (w.key, w.col) == last else 0
        last = (w.key, w.col)
        col = min(len(n) - 1, max(0, w.col + (0, 1, -1, 2, -2)[stuck % 5]))
        if trace:
            trace(col, w)
        pre[col] = round(pre[col] + w.by, 3)
    return None


def draw(cell: Cell):
    """The cell's Canvas: every choice of stage layouts tried, the narrowest
    kept.  The search takes seconds a cell, so its outcome (which choice,
    the widening) is kept in build/.cache, keyed by the generator's source:
    the same source draws the same cell from it in one attempt."""
    hit = cache.get(cell)
    if hit is not None:
        choice, first, pre = hit
        n, p = cell_rows(cell, tuple(choice))
        got = attempt(cell, n, p, pre, tuple(first))
        return finish(cell, extent(got[2]), n, p, pre, got)
    best = None
    cands = [stage_rows(st, k) for k, st in enumerate(cell.stages)]
    choices = list(itertools.product(*[range(min(3, len(c))) for c in cands]))[:12]
    for choice in choices:
        n, p = cell_rows(cell, choice)
        for ripup in (False, True):
            got = fit(cell, n, p, ripup=ripup)
            if got is None:
                continue
            pre, first, got = got
            width = extent(got[2])
            if best is None or width < best[0] - 1e-9:
                best = (width, n, p, pre, got, (choice, first))
    if best is None:
        raise DesignError(f"{cell.name}: no wiring found in {MAX_TRIES} widenings")
    width, n, p, pre, got, (choice, first) = best
    cache.put(cell, (list(choice), list(first), pre))
    return finish(cell, width, n, p, pre, got)


def extent(shapes: list) -> float:
    """The right edge a cell needs: every shape half its spacing inside."""
    keep = {"li": T.LI_S / 2, "poly": T.POLY_S / 2, "m1": T.M1_S / 2, "difftap": T.DIFF_S / 2,
            "licon": 0.0, "mcon": 0.0}
    return max(r.r + keep[l] for l, _, r in shapes if l in keep)


def finish(cell: Cell, width: float, n: list, p: list, pre: list, got) -> Canvas:
    _, xs, shapes, pin_at = got
    sites = max(1, -(-round(width / T.GRID) // round(T.SITE_W / T.GRID)))
    cv = Canvas(cell.name, sites)
    cv.furniture()
    _columns(cv, n, p, pre)
    # the wiring: what the search added to the rows it placed
    scratch, _ = place(n, p, pre)
    placed = {(l, net, r.l, r.b, r.r, r.t) for l, net, r in scratch.shapes}
    for layer, net, r in shapes:
        if (layer, net, r.l, r.b, r.r, r.t) not in placed:
            cv.add(layer, r, net)
    for net in list(cell.inputs) + list(cell.outputs):
        x, y = pin_at[net]
        sq = Gm.rect(x - Gm.H, y - Gm.H, x + Gm.H, y + Gm.H)
        mine = [r for l, nn, r in cv.shapes if l == "li" and nn == net]
        home = next(r for r in mine if r.contains(sq))
        direction = "INPUT" if net in cell.inputs else "OUTPUT"
        cv.pin(net, direction, home)
        # the pin is the li1 joined to the landing in li1; an island of the
        # net reached through poly or a met1 hop is the cell's own wiring (in
        # the LEF's OBS), not a place the router may land
        joined, todo = [home], [home]
        while todo:
            a = todo.pop()
            for r in mine:
                if not any(r is j for j in joined) and Gm.gap(a, r) < 1e-9:
                    joined.append(r)
                    todo.append(r)
        for r in joined[1:]:
            cv.pin(net, direction, r, grid=False)
    return cv
