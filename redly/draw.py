"""Drawing on the template with PDKMaster.

A `Canvas` is one cell: a PDKMaster circuit (the transistors and nets) and
a PDKMaster layout (shapes on c4m-pdk-sky130's primitives), plus the few
kit layers PDKMaster's technology lacks (npc, taps on 65/44, well pins and
text labels), which the GDS writer adds.

Cells are drawn as columns: `columns()` places diffusion contacts (C),
uncontacted junctions (J) and gates (G) for the nfet row and the pfet row
at shared x positions, so gates of both rows line up and can share poly.
The family modules then add the gap routing (poly contacts, poly bars,
li1) with the small helpers below.
"""
from __future__ import annotations

import math
from dataclasses import dataclass, field
from typing import Optional

from . import template as T
from .template import DesignError  # noqa: F401  (defined with the template numbers, which raise it too)
from .pdk import tech, prims, new_pdk_cell, geo

# device kinds: PDKMaster primitive, kit model (what Magic extracts)
DEVICES = {
    "n": ("nfet_01v8_lvt", "sky130_fd_pr__nfet_01v8_lvt"),
    "p": ("pfet_01v8", "sky130_fd_pr__pfet_01v8"),
    "nsc": ("nfet_01v8_sc", "sky130_fd_pr__special_nfet_01v8"),
}
# model bins that exist in the kit (W, L limits in um) -- see README "Device rule"
DEVICE_LIMITS = {
    "n": dict(wmin=T.MIN_FET_W, lmin=T.MIN_L, lmax=20.0),
    "p": dict(wmin=T.MIN_FET_W, lmin=T.MIN_L, lmax=20.0),
    "nsc": dict(wmin=T.MIN_NFET_W_SC, wmax=0.42, lmin=0.15, lmax=0.18),
}


def s(v: float) -> float:
    return T.snap(v)


@dataclass(frozen=True)
class Rect:
    l: float
    b: float
    r: float
    t: float

    def __post_init__(self):
        for v in (self.l, self.b, self.r, self.t):
            if abs(v / T.GRID - round(v / T.GRID)) > 1e-6:
                raise DesignError(f"off-grid coordinate {v} in {self}")
        if self.r <= self.l or self.t <= self.b:
            raise DesignError(f"empty rectangle {self}")

    @staticmethod
    def make(l, b, r, t) -> "Rect":
        return Rect(s(min(l, r)), s(min(b, t)), s(max(l, r)), s(max(b, t)))

    def contains(self, o: "Rect") -> bool:
        e = 1e-9
        return (self.l <= o.l + e and self.b <= o.b + e
                and self.r >= o.r - e and self.t >= o.t - e)

    @property
    def cx(self):
        return (self.l + self.r) / 2

    @property
    def cy(self):
        return (self.b + self.t) / 2


# --- column items -----------------------------------------------------------
@dataclass
class C:
    """Diffusion contact column on `net`; `lo`/`hi` limit its licons in y."""
    net: str
    lo: Optional[float] = None
    hi: Optional[float] = None
    pre: float = 0.0                 # extra room before this column
    step: float = 0.0                # where the diffusion width changes, from the centre
    x: float = 0.0
    li: Optional[Rect] = None


@dataclass
class J:
    """Shared, uncontacted diffusion between two series gates."""
    net: str
    pre: float = 0.0
    x: float = 0.0


@dataclass
class G:
    """A gate of width w, length l on `net`."""
    net: str
    w: float
    l: float = T.MIN_L
    kind: Optional[str] = None      # 'n', 'p' or 'nsc'; default from the row
    pre: float = 0.0                 # extra room before this gate
    x: float = 0.0


Item = Optional[object]


@dataclass
class Pin:
    name: str
    direction: str            # INPUT OUTPUT INOUT
    use: str = "SIGNAL"       # SIGNAL POWER GROUND
    rects: list = field(default_factory=list)   # (layer, Rect)


class Canvas:
    """One cell being drawn: circuit, layout shapes, pins."""

    @classmethod
    def of_width(cls, name: str, width: float) -> "Canvas":
        return cls(name, T.sites(width))

    def __init__(self, name: str, sites: int):
        if sites < 1:
            raise DesignError(f"{name}: a cell is at least one site wide")
        self.name = name
        self.sites = sites
        self.width = s(sites * T.SITE_W)
        self.height = T.HEIGHT
        self.pdkcell = new_pdk_cell(name)
        self.ckt = self.pdkcell.new_circuit()
        self.layout = self.pdkcell.new_layout(
            boundary=geo.Rect(left=0.0, bottom=0.0, right=self.width, top=T.HEIGHT))
        self.nets: dict = {}
        self.shapes: list = []          # (layer name, net or None, Rect)
        self.extra: list = []           # kit layers PDKMaster lacks: (layer, Rect)
        self.pins: dict = {}
        self.devices: list = []         # (name, kind, d, g, s, b, w, l)
        self.resistors: list = []       # (name, a, b, w, l): poly resistors
        self.no_lvtn: list = []
        self.lvtn_band = False
        self.diff_area: dict = {}       # net -> source/drain diffusion area (um^2), for antenna data
        self.gate_area: dict = {}       # net -> gate area (um^2)
        self._ndev = 0

    # --- nets and devices ---------------------------------------------------
    def net(self, name: str, external: bool = False):
        n = self.nets.get(name)
        if n is None:
            n = self.ckt.new_net(name=name, external=external)
            self.nets[name] = n
        return n

    def device(self, kind: str, d: str, g: str, src: str, w: float, l: float):
        lim = DEVICE_LIMITS[kind]
        model = DEVICES[kind][1]
        if w < lim["wmin"] - 1e-9 or w > lim.get("wmax", 1e9) + 1e-9:
            raise DesignError(
                f"{self.name}: {model} W={w:.3f} um has no model bin "
                f"(allowed {lim['wmin']}..{lim.get('wmax', 'any')})")
        if l < lim["lmin"] - 1e-9 or l > lim["lmax"] + 1e-9:
            raise DesignError(f"{self.name}: {model} L={l:.3f} um has no model bin")
        self._ndev += 1
        name = f"M{self._ndev}"
        inst = self.ckt.instantiate(prims[DEVICES[kind][0]], name=name, w=w, l=l)
        bulk = "VPB" if kind == "p" else "VNB"
        for port, net in (("sourcedrain1", src), ("gate", g), ("sourcedrain2", d), ("bulk", bulk)):
            self.net(net).childports += inst.ports[port]
        self.devices.append((name, kind, d, g, src, bulk, w, l))

    def resistor(self, a: str, b: str, body: "Rect"):
        """A poly resistor (sky130_fd_pr__res_generic_po) between nets a and b:
        `body` is its poly, current along x; the caller draws the poly and the
        contacted heads.  The polyres marker spans the body in x and stands
        out past its edges in y (c4m-pdk-sky130's poly_res: by 0.005 or not at
        all), so that Magic reads l along the current and w across it."""
        w, l = s(body.t - body.b), s(body.r - body.l)
        if w < T.POLYRES_W - 1e-9:
            raise DesignError(f"{self.name}: poly resistor W={w:.3f} um below poly.3 ({T.POLYRES_W})")
        name = f"R{len(self.resistors) + 1}"
        inst = self.ckt.instantiate(prims["poly_res"], name=name, width=w, length=l)
        self.net(a).childports += inst.ports["port1"]
        self.net(b).childports += inst.ports["port2"]
        self.rect("polyres", body.l, body.b - 0.005, body.r, body.t + 0.005)
        self.resistors.append((name, a, b, w, l))

    # --- shapes ---------------------------------------------------------------
    def add(self, layer: str, r: Rect, net: Optional[str] = None):
        self.shapes.append((layer, net, r))
        return r

    def rect(self, layer: str, l, b, rr, t, net: Optional[str] = None) -> Rect:
        return self.add(layer, Rect.make(l, b, rr, t), net)

    def li(self, net, l, b, r, t):
        return self.rect("li", l, b, r, t, net)

    def poly(self, net, l, b, r, t):
        return self.rect("poly", l, b, r, t, net)

    def kit(self, layer: str, l, b, r, t):
        """A kit layer outside PDKMaster's technology (npc, tap, ...)."""
        r_ = Rect.make(l, b, r, t)
        self.extra.append((layer, r_))
        return r_

    # --- pins -----------------------------------------------------------------
    def pin(self, name: str, direction: str, r: Rect, layer: str = "li", use: str = "SIGNAL",
            grid: bool = True):
        if grid and not landing(r):
            raise DesignError(
                f"{self.name}: pin {name} {r} holds no via landing on the "
                f"{T.SITE_W} x {T.TRACK} um pin grid")
        p = self.pins.setdefault(name, Pin(name, direction, use))
        p.rects.append((layer, r))
        self.net(name, external=True)

    # --- template furniture -----------------------------------------------------
    def furniture(self, *, logic: bool = True, implants: bool = True, lvtn: bool = True,
                  well_pins: bool = True):
        """Rails, well, implants and markers every cell draws the same way."""
        W, H = self.width, T.HEIGHT
        for net, y in (("VGND", 0.0), ("VPWR", H)):
            r = self.rect("m1", 0, y - T.RAIL_W / 2, W, y + T.RAIL_W / 2, net)
            self.li(net, 0, y - T.RAIL_STUB_HALF, W, y + T.RAIL_STUB_HALF)
            for i in range(self.sites):
                x = T.pin_x(i)
                self.rect("mcon", x - T.CT / 2, y - T.CT / 2, x + T.CT / 2, y + T.CT / 2, net)
            use = "GROUND" if net == "VGND" else "POWER"
            self.pin(net, "INOUT", r, layer="m1", use=use, grid=False)
        nw = self.rect("nwm", -T.NWELL_EXT, T.NWELL_Y, W + T.NWELL_EXT, H, "VPB" if well_pins else "VPWR")
        if well_pins:
            # wells are pins of their own; only the tap cell ties them to the rails
            self.pin("VPB", "INOUT", nw, layer="nwell", use="POWER", grid=False)
            pw = Rect.make(0, 0, W, T.NWELL_Y)
            self.pin("VNB", "INOUT", pw, layer="pwell", use="GROUND", grid=False)
        if implants:
            self.rect("nsdm", 0, 0, W, T.IMPLANT_Y)
            self.rect("psdm", 0, T.IMPLANT_Y, W, H)
        self.lvtn_band = lvtn     # drawn by finish(), round any std-Vt nfet
        if logic:
            self.kit("npc", 0, T.NPC_BOT, W, T.NPC_TOP)
        self.rect("areaid_sc", 0, 0, W, H)

    # --- columns ----------------------------------------------------------------
    def columns(self, n: list, p: list, x0: float) -> list:
        """Place index-aligned items of the n and p rows; draw diff, gates,
        contacts; return the x of each index.

        Pitches come from the rules: contact to gate licon.11, gate to gate
        over a junction poly.2, contacts across a diffusion break difftap.3.
        """
        if n is None:
            n = [None] * len(p)
        if p is None:
            p = [None] * len(n)
        if len(n) != len(p):
            raise DesignError(f"{self.name}: n and p rows differ in length")
        xs = []
        last = {"n": None, "p": None}        # index of each row's previous item
        for i in range(len(n)):
            x = s(x0) if i == 0 else xs[-1]
            for row, rn in ((n, "n"), (p, "p")):
                it, j = row[i], last[rn]
                if it is None:
                    continue
                if j is not None:
                    prev = row[j]
                    if j < i - 1:       # a diffusion break between them
                        need = _end_ext(prev) + T.DIFF_S + _end_ext(it)
                    else:
                        need = _half(prev, it) + _half(it, prev)
                    x = max(x, xs[j] + need + getattr(it, "pre", 0.0))
                last[rn] = i
            xs.append(s(x))
        for row, rowname in ((n, "n"), (p, "p")):
            for it, x in zip(row, xs):
                if it is not None:
                    it.x = x
            self._draw_row(row, rowname)
        # poly for gates: shared when both rows carry the same gate net
        for i, x in enumerate(xs):
            gn, gp = n[i], p[i]
            if isinstance(gn, G) and isinstance(gp, G) and gn.net == gp.net:
                if abs(gn.l - gp.l) > 1e-9:
                    raise DesignError(f"{self.name}: shared gate with two lengths")
                self.poly(gn.net, x - gn.l / 2, T.POLY_EDGE, x + gn.l / 2, T.HEIGHT - T.POLY_EDGE)
            else:
                if isinstance(gn, G):
                    self.poly(gn.net, x - gn.l / 2, T.POLY_EDGE, x + gn.l / 2, T.NDIFF_BOT + gn.w + T.POLY_ENDCAP)
                if isinstance(gp, G):
                    self.poly(gp.net, x - gp.l / 2, T.PDIFF_TOP - gp.w - T.POLY_ENDCAP, x + gp.l / 2, T.HEIGHT - T.POLY_EDGE)
        right = max(x + _end_ext(it) for row in (n, p) for it, x in zip(row, xs) if it is not None)
        left = min(x - _end_ext(it) for row in (n, p) for it, x in zip(row, xs) if it is not None)
        if left < T.DIFF_EDGE_X - 1e-9 or right > self.width - T.DIFF_EDGE_X + 1e-9:
            raise DesignError(
                f"{self.name}: diffusion {left:.3f}..{right:.3f} does not fit "
                f"{self.sites} sites with {T.DIFF_EDGE_X} um to the edges")
        return xs

    def _draw_row(self, row: list, rowname: str):
        # split into strips of consecutive items
        strips, cur = [], []
        for it in row:
            if it is None:
                if cur:
                    strips.append(cur)
                cur = []
            else:
                cur.append(it)
        if cur:
            strips.append(cur)
        for st in strips:
            if not (isinstance(st[0], C) and isinstance(st[-1], C)):
                raise DesignError(f"{self.name}: a diffusion strip must start and end with a contact")
            for a, b in zip(st, st[1:]):
                if isinstance(a, G) == isinstance(b, G):
                    raise DesignError(f"{self.name}: gates and contacts must alternate in a strip")
            for k, it in enumerate(st):
                if isinstance(it, G):
                    kind = it.kind or rowname
                    if (kind == "p") != (rowname == "p"):
                        raise DesignError(f"{self.name}: {kind} device in the {rowname} row")
                    left, right = st[k - 1], st[k + 1]
                    self.device(kind, right.net, it.net, left.net, it.w, it.l)
                    self.gate_area[it.net] = self.gate_area.get(it.net, 0.0) + it.w * it.l
                    for nb, side in ((left, -1), (right, 1)):
                        # diffusion between the neighbour's contact half and the gate edge
                        run = abs(it.x - nb.x) - it.l / 2 - _end_ext(nb)
                        if isinstance(nb, J):
                            run = abs(it.x - nb.x) - it.l / 2
                        if run > 0:
                            self.diff_area[nb.net] = self.diff_area.get(nb.net, 0.0) + run * it.w
                    y0, y1 = _diff_y(rowname, it.w)
                    self.rect("difftap", left.x, y0, right.x, y1)
                    if kind == "nsc":
                        self._sc_window(it)
            for k, it in enumerate(st):
                if isinstance(it, C):
                    # each half of the contact's diffusion takes its own gate's
                    # width, so a width step sits mid-contact, off both gates
                    wl = st[k - 1].w if k > 0 else st[k + 1].w
                    wr = st[k + 1].w if k + 1 < len(st) else wl
                    ext = _end_ext(it)
                    self.diff_area[it.net] = self.diff_area.get(it.net, 0.0) + ext * (wl + wr)
                    # a width step sits mid-contact unless moved off it (poly.7: the
                    # wider gate's diffusion reaches 0.25 past it)
                    xs_ = it.x + it.step
                    for x0, x1, w in ((it.x - ext, xs_, wl), (xs_, it.x + ext, wr)):
                        self.rect("difftap", x0, *_diff_y(rowname, w)[:1], x1, _diff_y(rowname, w)[1])
                    y0, y1 = _diff_y(rowname, min(wl, wr))
                    self._contact_column(it, rowname, y0, y1)

    def _sc_window(self, g: G):
        # a std-Vt nfet: the lvtn band opens around it (lvtn.4b/lvtn.3a 0.18 to the gate)
        self.no_lvtn.append(g)

    def _contact_column(self, c: C, rowname: str, y0: float, y1: float):
        lo = y0 + T.LICON_DIFF_ENC1
        hi = y1 - T.LICON_DIFF_ENC1
        rail = "VGND" if rowname == "n" else "VPWR"
        to_rail = c.net == rail
        if not to_rail:
            # keep the li1 of other nets a li1 space off the li1 rail strip
            if rowname == "n":
                lo = max(lo, T.RAIL_STUB_HALF + T.LI_S + T.LI_CT_ENC1)
            else:
                hi = min(hi, T.HEIGHT - T.RAIL_STUB_HALF - T.LI_S - T.LI_CT_ENC1)
        if c.lo is not None:
            lo = max(lo, c.lo)
        if c.hi is not None:
            hi = min(hi, c.hi)
        n = int(math.floor((hi - lo + T.LICON_S + 1e-9) / (T.CT + T.LICON_S)))
        if n < 1:
            raise DesignError(f"{self.name}: no room for a contact on {c.net} at x={c.x}")
        span = n * T.CT + (n - 1) * T.LICON_S
        # rail contacts sit near the rail, others near the gap
        if (rowname == "n") == to_rail:
            start = lo
        else:
            start = hi - span
        start = s(start)
        for k in range(n):
            yb = start + k * (T.CT + T.LICON_S)
            self.rect("licon", c.x - T.CT / 2, yb, c.x + T.CT / 2, yb + T.CT, c.net)
        lib = start - T.LI_CT_ENC1
        lit = start + span + T.LI_CT_ENC1
        if to_rail:
            if rowname == "n":
                lib = 0.0
            else:
                lit = T.HEIGHT
        c.li = self.li(c.net, c.x - T.CT / 2, lib, c.x + T.CT / 2, lit)

    # --- gap row helpers -----------------------------------------------------------
    def polycontact(self, net: str, x: float, pin_high: bool = False, narrow: bool = False) -> Rect:
        """Poly contact in the gap row; returns its li1 pad.  With pin_high the
        pad reaches up to hold a via landing on the 1.19 um input track.  A
        narrow pad takes li.5's 0.08 um above and below instead of beside, for
        a pad squeezed between two li1 columns."""
        y0, y1 = T.POLYCT_BOT, T.POLYCT_TOP
        self.rect("licon", x - T.CT / 2, y0, x + T.CT / 2, y1, net)
        self.poly(net, x - T.CT / 2 - T.LICON_POLY_ENC, y0 - T.LICON_POLY_ENC1,
                  x + T.CT / 2 + T.LICON_POLY_ENC, y1 + T.LICON_POLY_ENC1)
        if narrow:
            top = T.INPUT_TRACK_Y + T.CT / 2 if pin_high else y1 + T.LI_CT_ENC1
            return self.li(net, x - T.CT / 2, y0 - T.LI_CT_ENC1, x + T.CT / 2, top)
        top = T.INPUT_TRACK_Y + T.CT / 2 if pin_high else y1
        return self.li(net, x - T.CT / 2 - T.LI_CT_ENC1, y0, x + T.CT / 2 + T.LI_CT_ENC1, top)

    def polybar(self, net: str, x0: float, x1: float) -> Rect:
        """Poly strap along the gap row joining gates of one net."""
        return self.poly(net, x0, T.POLYCT_BOT - T.LICON_POLY_ENC1, x1, T.POLYCT_TOP + T.LICON_POLY_ENC1)

    def gapli(self, net: str, x0: float, x1: float) -> Rect:
        """li1 along the gap row (same height as a poly contact)."""
        return self.li(net, x0, T.POLYCT_BOT, x1, T.POLYCT_TOP)


# --- geometry helpers ---------------------------------------------------------------
def _diff_y(rowname: str, w: float):
    if rowname == "p":
        if w > T.PMAX_W + 1e-9:
            raise DesignError(f"pfet W={w} exceeds the row ({T.PMAX_W:.3f} um)")
        return s(T.PDIFF_TOP - w), T.PDIFF_TOP
    if w > T.NMAX_W + 1e-9:
        raise DesignError(f"nfet W={w} exceeds the row ({T.NMAX_W:.3f} um)")
    return T.NDIFF_BOT, s(T.NDIFF_BOT + w)


def _end_ext(it) -> float:
    if isinstance(it, C):
        return T.CT / 2 + T.LICON_DIFF_ENC
    return 0.0


def _half(it, other) -> float:
    """Half of the centre-to-centre distance `it` needs towards `other`."""
    if it is None:
        return 0.0
    if isinstance(it, C):
        if other is None:
            return T.CT / 2 + T.LICON_DIFF_ENC + T.DIFF_S / 2
        return T.CT / 2 + T.LICON_GATE_S if isinstance(other, G) else T.CT / 2
    if isinstance(it, J):
        return 0.0
    if isinstance(it, G):
        if isinstance(other, J):
            return it.l / 2 + T.POLY_S / 2
        if other is None:
            return it.l / 2 + T.POLY_S / 2
        return it.l / 2
    raise TypeError(it)


def landing(r: Rect) -> bool:
    """Does `r` hold a 0.17 um via landing centred on a pin-grid point?"""
    h = T.CT / 2
    i0 = math.ceil((r.l + h - T.PIN_X0) / T.SITE_W - 1e-9)
    i1 = math.floor((r.r - h - T.PIN_X0) / T.SITE_W + 1e-9)
    j0 = math.ceil((r.b + h - T.PIN_Y0) / T.TRACK - 1e-9)
    j1 = math.floor((r.t - h - T.PIN_Y0) / T.TRACK + 1e-9)
    return i0 <= i1 and j0 <= j1 and j1 >= 1 and j0 <= T.N_TRACKS - 2


def finish(cv: Canvas):
    """Draw the lvtn band (opened round std-Vt nfets) and hand every shape to
    the PDKMaster layout."""
    W = cv.width
    cuts = []
    for g in cv.no_lvtn:
        cuts.append((s(g.x - g.l / 2 - T.LVTN_GATE_ENC), s(g.x + g.l / 2 + T.LVTN_GATE_ENC)))
    if cv.lvtn_band:
        x = 0.0
        for a, b in sorted(cuts) + [(W, W)]:
            a, b = max(a, 0.0), min(b, W)
            if a - x > 1e-9:
                cv.rect("lvtn", x, 0, a, T.LVTN_Y)
            x = max(x, b)
    # met1 that carries a signal pin's net inside the cell (the hops over a
    # column) is part of that pin: the router may land on it, and it must not
    # be an obstruction that hides the pin's li1 below it
    for layer, net, r in cv.shapes:
        if layer == "m1" and net in cv.pins and cv.pins[net].use == "SIGNAL" \
                and ("m1", r) not in cv.pins[net].rects:
            cv.pins[net].rects.append(("m1", r))
    for layer, net, r in cv.shapes:
        cv.layout.add_shape(
            layer=prims[layer], net=cv.nets[net] if net else None,
            shape=geo.Rect(left=r.l, bottom=r.b, right=r.r, top=r.t))
    return cv
