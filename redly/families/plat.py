"""The pulsed latch: redly_sc7__plat_<D>, after the reference paper's Fig. 10.

A tri-state inverter writes the storage node X while the pulse is high: its
pfets in series (gate PN at VPWR, gate D at X) and nfets in series (gate D
at X, gate P at VGND).  A static keeper holds X between pulses: a forward
inverter X -> Y and a weak long-channel feedback inverter Y -> X, which the
tri-state overpowers.  Q = !X through an inverter of its own, so the load
never touches the storage loop.  Q equals D while P is high.

Layout, left to right: feedback inverter | Y pad | forward and output
inverters sharing a source | X pad | tri-state.  The tri-state's pfet stack
and nfet stack are staggered so that no column carries two gate nets (the
gap holds one row of poly contacts): they share the X contact column and
the D pad, the PN and P gates each get a column of their own.  The feedback
inverter's drain joins X by one met1 hop.
"""
from .. import template as T
from ..cell import CellSpec
from ..draw import C, G, J
from . import trimchain as tc

W_TS_N, W_TS_P = 0.52, 0.79        # tri-state stacks (the pfet stack is two fingers: at ss a
                                   # single one loses too long to the keeper when writing a 0)
W_N, W_P = 0.52, 0.79              # forward and output inverters
W_FB, L_FB = 0.42, 2.0             # the weak feedback inverter (long channels: at -40 C and ss
                                   # the pfet stack writes a 0 over it; at L 1.0 it did not below 1.76 V)
HOP_X = T.pin_y(4)                 # met1 track of X (1.53; none on the 1.19 input track)
HOP_PN = T.pin_y(2)                # met1 track joining the two PN gates (0.85)
ROOM = tc.PAD_ROOM
# the X pad sits in the break before the tri-state, a poly space (pads 0.27)
# off the PN pad under its first column and a li1 space off the last Q column
X_PAD_AT = T.POLY_S + 2 * (T.CT / 2 + T.LICON_POLY_ENC)              # 0.48 left of it
X_PAD_ROOM = round(X_PAD_AT + T.CT + T.LI_S - (2 * (T.CT / 2 + T.LICON_DIFF_ENC) + T.DIFF_S), 3)


def draw(spec: CellSpec):
    drive = spec.drive
    rows = tc.Rows()
    near_n, near_p = T.NEAR_PAD_N_CT_TOP, T.NEAR_PAD_P_CT_BOT
    low_n = T.RAIL_STUB_HALF + T.LI_S + T.LI_CT_ENC1 + T.CT   # 0.505: one contact at the bottom, under the PN hop
    # feedback inverter: Y -> X, long channels
    rows.add([C("VGND"), G("Y", W_FB, L_FB), C("X")], [C("VPWR"), G("Y", W_FB, L_FB), C("X")])
    rows.gap()
    g0 = len(rows.n)
    # forward finger (X -> Y), then `drive` output fingers (X -> Q), sharing sources
    n, p = [C("Y", pre=ROOM)], [C("Y", pre=ROOM)]
    for net in ["S"] + ["Q", "S"][: drive]:
        n += [G("X", W_N), C("VGND" if net == "S" else net)]
        p += [G("X", W_P), C("VPWR" if net == "S" else net)]
    rows.add(n, p)
    rows.gap()
    t0 = len(rows.n)
    # tri-state.  pfet stack, two fingers mirrored about X:
    #   VPWR PN a D X D a' PN VPWR
    # nfet stack, one finger, staggered right so no column holds two gate nets:
    #   X D b | b P VGND
    P_, N_ = rows.p, rows.n
    rows.add(
        [None, None, None, None, C("X"), G("D", W_TS_N), C("b", hi=low_n), None, C("b", hi=low_n),
         G("P", W_TS_N, pre=0.05), C("VGND", hi=near_n)],
        [C("VPWR", lo=near_p, pre=X_PAD_ROOM), G("PN", W_TS_P), J("a", pre=0.24), G("D", W_TS_P), C("X", lo=near_p),
         G("D", W_TS_P), J("a2"), G("PN", W_TS_P, pre=0.12), C("VPWR", lo=near_p), None, None])
    # pins on the grid
    tc.align(rows, g0 + 4, g0)                     # Q
    for idx, row in ((t0 + 2, rows.p), (t0 + 7, rows.p), (t0 + 9, rows.n)):
        x = tc.probe(rows)[idx]
        row[idx].pre += round((T.PIN_X0 - x) % T.SITE_W, 3)
    cv, xs = tc.canvas(spec, rows)

    # Y: forward output crosses the gap; its pad to the left drives the feedback gate
    yc, ycp = rows.n[g0], rows.p[g0]
    cv.li("Y", yc.x - T.CT / 2, yc.li.b, yc.x + T.CT / 2, ycp.li.t)
    ypad = cv.polycontact("Y", round(yc.x - 0.26, 3), narrow=True)
    cv.li("Y", ypad.l, ypad.b, yc.x + T.CT / 2, ypad.t)
    fbg = rows.n[1]
    cv.polybar("Y", fbg.x - fbg.l / 2, round(yc.x - 0.26, 3))

    # X: the feedback drain, a pad on the forward and output gates' strap, and
    # the tri-state's X column, joined on met1
    fx, fxp = rows.n[2], rows.p[2]
    cv.li("X", fx.x - T.CT / 2, fx.li.b, fx.x + T.CT / 2, fxp.li.t)
    xpad_x = round(xs[t0] - X_PAD_AT, 3)
    xpad = cv.polycontact("X", xpad_x, narrow=True)
    cv.li("X", xpad.l, xpad.b, xpad.r, HOP_X + T.CT / 2)
    xg = [it for it in rows.n[g0:t0] if isinstance(it, G)]
    cv.polybar("X", xg[0].x - xg[0].l / 2, xpad_x)
    xc, xcp = rows.n[t0 + 4], rows.p[t0 + 4]
    cv.li("X", xc.x - T.CT / 2, xc.li.b, xc.x + T.CT / 2, xcp.li.t)
    tc.hop(cv, "X", fx.x, xc.x, HOP_X)
    tc.hop(cv, "X", xpad_x, xpad_x, HOP_X)         # a third mcon, on the pad

    # Q: output columns through the gap, joined along it
    outs = tc.outputs(cv, rows, "Q")
    cv.pin("Q", "OUTPUT", outs[0])

    # D: the pfet-only gate, the shared gate, one strap with the pin pad left of X
    d1, d2 = rows.p[t0 + 3], rows.p[t0 + 5]
    dpad = cv.polycontact("D", xs[t0 + 2], narrow=True, pin_high=True)
    cv.polybar("D", xs[t0 + 2], d2.x + d2.l / 2)
    cv.poly("D", d1.x - d1.l / 2, T.POLYCT_BOT - T.LICON_POLY_ENC1, d1.x + d1.l / 2, T.PDIFF_TOP - d1.w - T.POLY_ENDCAP)
    cv.pin("D", "INPUT", dpad)
    # PN: two pfet-only gates, a pad under each, joined by a met1 hop; the right one is the pin
    pn_pads = []
    for idx, at in ((t0 + 1, xs[t0]), (t0 + 7, xs[t0 + 7])):
        g = rows.p[idx]
        pad = cv.polycontact("PN", at, narrow=True, pin_high=(idx == t0 + 7))
        cv.poly("PN", min(g.x - g.l / 2, at - 0.135), T.POLYCT_BOT - T.LICON_POLY_ENC1,
                max(g.x + g.l / 2, at + 0.135), T.PDIFF_TOP - g.w - T.POLY_ENDCAP)
        cv.li("PN", pad.l, HOP_PN - T.CT / 2, pad.r, pad.b)
        pn_pads.append(pad)
    tc.hop(cv, "PN", xs[t0], xs[t0 + 7], HOP_PN)
    cv.pin("PN", "INPUT", pn_pads[1])
    # P: the nfet-only gate with its pad beneath
    pg = rows.n[t0 + 9]
    ppad = cv.polycontact("P", pg.x, narrow=True, pin_high=True)
    cv.poly("P", pg.x - pg.l / 2, T.NDIFF_BOT + pg.w + T.POLY_ENDCAP, pg.x + pg.l / 2, ppad.t)
    cv.pin("P", "INPUT", ppad)
    # the two nfet pieces of node b
    b1, b2 = rows.n[t0 + 6], rows.n[t0 + 8]
    cv.li("b", b1.x - T.CT / 2, b1.li.b, b2.x + T.CT / 2, min(b1.li.t, b2.li.t))
    return cv


def specs():
    for d in (1, 2):
        yield CellSpec("plat", d, draw, function={"Q": "D"}, inputs=("D", "P", "PN"), outputs=("Q",), clocks=("P", "PN"),
                       kind="latch",
                       description=f"Pulsed latch (tri-state inverter with static keeper), drive {d}",
                       behaviour="a pulsed latch: while P is high D = 1 is written (Q rises), while PN is low "
                                 "D = 0 is written (Q falls); P and PN come from a pulse generator, so Q takes D "
                                 "at each pulse and holds it between pulses.  D rising must settle before P "
                                 "closes (falls), D falling before PN closes (rises): setup and hold are to "
                                 "those edges.",
                       params=dict())
