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

W_TS_N, W_TS_P = 0.52, 0.79        # tri-state stacks
W_N, W_P = 0.52, 0.79              # forward and output inverters
W_FB, L_FB = 0.42, 0.5             # the weak feedback inverter (long channel)
HOP_X = T.pin_y(4)                 # met1 track of the X hop (1.53; none on the 1.19 input track)
ROOM = tc.PAD_ROOM


def draw(spec: CellSpec):
    drive = spec.drive
    rows = tc.Rows()
    # feedback inverter: Y -> X, long channel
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
    # tri-state: X | D | (a / b) | PN (pfet only) | (VPWR / b) | P (nfet only) | VGND
    near = T.NEAR_PAD_N_CT_TOP
    rows.add([C("X", pre=ROOM), G("D", W_TS_N), C("b", hi=near), None, C("b", hi=near), G("P", W_TS_N, pre=0.05), C("VGND", hi=near)],
             [C("X", pre=ROOM, lo=T.NEAR_PAD_P_CT_BOT), G("D", W_TS_P), J("a"), G("PN", W_TS_P, pre=0.30),
              C("VPWR", lo=T.NEAR_PAD_P_CT_BOT), None, None])
    # pins on the grid: Q column, then the D, PN and P pads
    q_col = g0 + 4
    tc.align(rows, q_col, g0)
    tc.align(rows, t0 + 2, t0)         # D pad sits over the column after D's gate
    for idx, row in ((t0 + 3, rows.p), (t0 + 5, rows.n)):
        x = tc.probe(rows)[idx]
        row[idx].pre += round((T.PIN_X0 - x) % T.SITE_W, 3)
    cv, xs = tc.canvas(spec, rows)

    # storage node X: tri-state column crosses the gap; a pad to its left
    # carries X onto a poly strap over the forward and output gates
    xc, xcp = rows.n[t0], rows.p[t0]
    cv.li("X", xc.x - T.CT / 2, xc.li.b, xc.x + T.CT / 2, xcp.li.t)
    xpad = round(xc.x - 0.26, 3)
    pad = cv.polycontact("X", xpad, narrow=True)
    cv.li("X", pad.l, pad.b, xc.x + T.CT / 2, pad.t)
    xg = [it for it in rows.n[g0:t0] if isinstance(it, G)]
    cv.polybar("X", xg[0].x - xg[0].l / 2, xpad)
    # the feedback drain joins X over the group on met1
    fx, fxp = rows.n[2], rows.p[2]
    cv.li("X", fx.x - T.CT / 2, fx.li.b, fx.x + T.CT / 2, fxp.li.t)
    tc.hop(cv, "X", fx.x, xc.x, HOP_X)

    # Y: forward output crosses the gap; its pad to the left drives the feedback gate
    yc, ycp = rows.n[g0], rows.p[g0]
    cv.li("Y", yc.x - T.CT / 2, yc.li.b, yc.x + T.CT / 2, ycp.li.t)
    ypad = cv.polycontact("Y", round(yc.x - 0.26, 3), narrow=True)
    cv.li("Y", ypad.l, ypad.b, yc.x + T.CT / 2, ypad.t)
    fbg = rows.n[1]
    cv.polybar("Y", fbg.x - fbg.l / 2, round(yc.x - 0.26, 3))

    # Q: output columns through the gap, joined along it
    outs = tc.outputs(cv, rows, "Q")
    cv.pin("Q", "OUTPUT", outs[0])

    # tri-state inputs
    dg, png, pg = rows.n[t0 + 1], rows.p[t0 + 3], rows.n[t0 + 5]
    dpad = cv.polycontact("D", xs[t0 + 2], pin_high=True)
    cv.polybar("D", dg.x - dg.l / 2, xs[t0 + 2])
    cv.pin("D", "INPUT", dpad)
    pnpad = cv.polycontact("PN", png.x, narrow=True, pin_high=True)
    cv.poly("PN", png.x - png.l / 2, pnpad.b, png.x + png.l / 2, T.PDIFF_TOP - png.w - T.POLY_ENDCAP)
    cv.pin("PN", "INPUT", pnpad)
    ppad = cv.polycontact("P", pg.x, narrow=True, pin_high=True)
    cv.poly("P", pg.x - pg.l / 2, T.NDIFF_BOT + pg.w + T.POLY_ENDCAP, pg.x + pg.l / 2, ppad.t)
    cv.pin("P", "INPUT", ppad)
    # the two nfet pieces of node b
    b1, b2 = rows.n[t0 + 2], rows.n[t0 + 4]
    cv.li("b", b1.x - T.CT / 2, b1.li.b, b2.x + T.CT / 2, min(b1.li.t, b2.li.t))
    return cv


def specs():
    for d in (1, 2):
        yield CellSpec("plat", d, draw, function={"Q": "D"}, inputs=("D", "P", "PN"), outputs=("Q",),
                       kind="latch",
                       description=f"Pulsed latch (tri-state inverter with static keeper), drive {d}: "
                                   "transparent while P is high (PN its complement)",
                       params=dict())
