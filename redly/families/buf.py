"""Buffers: a two-finger input inverter and an N-finger output inverter in
one diffusion string, sharing the source between the stages.

The inner node Ab crosses the gap in the middle of the input stage and
lands on a poly contact sitting on the first output gate, a poly space off
the input gates.  The first output column then cannot cross the gap in
place: its li1 doglegs one contact pitch to the right over the diffusion.
"""
from .. import template as T
from ..cell import CellSpec
from ..draw import Canvas, C, G

# drive -> (input nfet W, input pfet W, output fingers, output nfet W, output pfet W)
# The stages share a source column at contact pitch, which leaves no room for
# a width step (poly.7 wants 0.25 um of diffusion past the wider gate, poly.4
# 0.075 um from the narrower gate): both stages take the row's width.
SIZES = {2: (0.52, 0.79, 2, 0.52, 0.79), 4: (0.52, 0.79, 4, 0.52, 0.79)}
DOGLEG = 0.125      # first output crossing sits this far right of its column
DOGLEG_ROOM = 0.035  # extra room after it so the next source column keeps li1 space


def draw(spec: CellSpec) -> Canvas:
    wn1, wp1, nf, wn, wp = (spec.params[k] for k in ("wn1", "wp1", "fingers", "wn", "wp"))
    x0 = 0.26
    n = [C("VGND"), G("A", wn1), C("Ab"), G("A", wn1),
         C("VGND", hi=T.NEAR_PAD_N_CT_TOP)]
    p = [C("VPWR", lo=T.UNDER_PIN_P_CT_BOT), G("A", wp1), C("Ab"), G("A", wp1),
         C("VPWR", lo=T.NEAR_PAD_P_CT_BOT)]
    for k in range(1, nf + 1):
        out = k % 2 == 1
        first = k == 1
        pre = DOGLEG_ROOM if k == 2 else 0.0
        n += [G("Ab", wn), C("X" if out else "VGND", hi=T.NEAR_PAD_N_CT_TOP if first else None, pre=pre)]
        p += [G("Ab", wp), C("X" if out else "VPWR", lo=T.NEAR_PAD_P_CT_BOT if first else None, pre=pre)]
    width = (len(n) - 1) / 2 * 0.43 + DOGLEG_ROOM + 2 * (T.CT / 2 + T.LICON_DIFF_ENC + T.DIFF_EDGE_X)
    cv = Canvas(spec.name, -(-round(width / T.GRID) // round(T.SITE_W / T.GRID)))
    cv.furniture()
    xs = cv.columns(n, p, x0)
    # input: pad on the first source column, poly strap over both input gates
    pad = cv.polycontact("A", xs[0], pin_high=True)
    cv.polybar("A", xs[0], xs[3] + T.MIN_L / 2)
    cv.pin("A", "INPUT", pad)
    # inner node: straight through the gap, then along it to a pad on the first output gate
    ab = xs[2]
    cv.li("Ab", ab - T.CT / 2, n[2].li.b, ab + T.CT / 2, p[2].li.t)
    g1 = xs[5]
    abpad = cv.polycontact("Ab", g1, narrow=True)
    cv.gapli("Ab", ab - T.CT / 2, abpad.r)
    cv.polybar("Ab", g1, xs[-2] + T.MIN_L / 2)
    # output columns
    crossings = []
    for k in range(6, len(n), 4):
        cn, cp = n[k], p[k]
        if k == 6:
            xc = cn.x + DOGLEG
            body = cv.li("X", cn.x - T.CT / 2, cn.li.b, xc + T.CT / 2, cn.li.t)
            cv.li("X", cp.x - T.CT / 2, cp.li.b, xc + T.CT / 2, cp.li.t)
            crossings.append(cv.li("X", xc - T.CT / 2, cn.li.b, xc + T.CT / 2, cp.li.t))
            cv.pin("X", "OUTPUT", body)
        else:
            crossings.append(cv.li("X", cn.x - T.CT / 2, cn.li.b, cn.x + T.CT / 2, cp.li.t))
    if len(crossings) > 1:
        cv.gapli("X", crossings[0].l, crossings[-1].r)
    return cv


def specs():
    for d, (wn1, wp1, nf, wn, wp) in SIZES.items():
        yield CellSpec("buf", d, draw, function={"X": "A"}, inputs=("A",), outputs=("X",),
                       description=f"Buffer, drive {d}",
                       params=dict(wn1=wn1, wp1=wp1, fingers=nf, wn=wn, wp=wp))
