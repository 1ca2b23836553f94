"""Inverters: one finger string, gates joined by a poly strap in the gap."""
from .. import template as T
from ..cell import CellSpec
from ..draw import Canvas, C, G

# drive -> (fingers, nfet W, pfet W) per finger, sized after extraction
SIZES = {1: (1, 0.52, 0.79), 2: (2, 0.52, 0.79), 4: (4, 0.52, 0.79), 8: (8, 0.52, 0.79)}


def inverter_string(cv: Canvas, x0: float, nf: int, wn: float, wp: float,
                    a: str, y: str, pin: bool = True):
    """Draw `nf` inverter fingers from x0 (first contact, a source): input
    poly contact on the first source column, output li1 through the gap."""
    n, p = [], []
    for k in range(nf + 1):
        if k:
            n.append(G(a, wn))
            p.append(G(a, wp))
        net = y if k % 2 else None
        n.append(C(net or "VGND"))
        # the source column above the input pad keeps its contacts clear of it
        p.append(C(net or "VPWR", lo=T.UNDER_PIN_P_CT_BOT if k == 0 else None))
    xs = cv.columns(n, p, x0)
    pad = cv.polycontact(a, xs[0], pin_high=pin)
    cv.polybar(a, xs[0], xs[-2] + T.MIN_L / 2)
    outs = []
    for k in range(1, nf + 1, 2):
        cn, cp = n[2 * k], p[2 * k]
        outs.append(cv.li(y, cn.x - T.CT / 2, cn.li.b, cn.x + T.CT / 2, cp.li.t))
    if len(outs) > 1:
        cv.gapli(y, outs[0].l, outs[-1].r)
    return pad, outs, xs


def draw(spec: CellSpec) -> Canvas:
    nf, wn, wp = spec.params["fingers"], spec.params["wn"], spec.params["wp"]
    width = nf * 0.43 + 2 * (T.CT / 2 + T.LICON_DIFF_ENC + T.DIFF_EDGE_X)
    sites = max(2, -(-round(width / T.GRID) // round(T.SITE_W / T.GRID)))
    cv = Canvas(spec.name, sites)
    cv.furniture()
    pad, outs, _ = inverter_string(cv, 0.26, nf, wn, wp, "A", "Y")
    cv.pin("A", "INPUT", pad)
    for o in outs:
        cv.pin("Y", "OUTPUT", o, grid=(o is outs[0]))
    return cv


def specs():
    for d, (nf, wn, wp) in SIZES.items():
        yield CellSpec("inv", d, draw, function={"Y": "~A"}, inputs=("A",), outputs=("Y",),
                       description=f"Inverter, drive {d}",
                       params=dict(fingers=nf, wn=wn, wp=wp))
