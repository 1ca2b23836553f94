"""Tie cells: a constant for an input, never a rail straight onto a gate.

tiehi: a diode-connected nfet holds the gate of the pull-up pfet low.
tielo: a diode-connected pfet holds the gate of the pull-down nfet high.
The diode's drain column rises (or drops) straight into the poly contact
that closes the diode, so the whole cell is one contact-gate-contact string.
"""
from .. import template as T
from ..cell import CellSpec
from ..draw import Canvas, C, G

W_N, W_P = 0.42, 0.42


def draw(spec: CellSpec) -> Canvas:
    hi = spec.family == "tiehi"
    cv = Canvas(spec.name, 3)
    cv.furniture()
    if hi:
        n = [C("lo"), G("lo", W_N), C("VGND")]
        p = [C("VPWR", lo=T.NEAR_PAD_P_CT_BOT), G("lo", W_P), C("HI")]
        gate = "lo"
    else:
        n = [C("VGND", hi=T.NEAR_PAD_N_CT_TOP), G("hi", W_N), C("LO")]
        p = [C("hi"), G("hi", W_P), C("VPWR")]
        gate = "hi"
    xs = cv.columns(n, p, 0.26)
    cv.polycontact(gate, xs[0])
    cv.polybar(gate, xs[0], xs[1] + T.MIN_L / 2)
    diode = n[0] if hi else p[0]
    cv.li(gate, xs[0] - T.CT / 2, min(diode.li.b, T.POLYCT_BOT), xs[0] + T.CT / 2,
          max(diode.li.t, T.POLYCT_TOP))
    out = p[2] if hi else n[2]
    # the output column reaches the nearest track below or above its contacts
    y = T.pin_y(4) if hi else T.pin_y(1)
    body = cv.li(out.net, xs[2] - T.CT / 2, min(out.li.b, y - T.CT / 2),
                 xs[2] + T.CT / 2, max(out.li.t, y + T.CT / 2))
    cv.pin(out.net, "OUTPUT", body)
    return cv


def specs():
    yield CellSpec("tiehi", 1, draw, function={"HI": "1'b1"}, outputs=("HI",), kind="tie",
                   description="Tie-high: a constant 1 for an input pin")
    yield CellSpec("tielo", 1, draw, function={"LO": "1'b0"}, outputs=("LO",), kind="tie",
                   description="Tie-low: a constant 0 for an input pin")
