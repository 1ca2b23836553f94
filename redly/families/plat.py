"""The pulsed latch: redly_sc7__plat_<D>, after the reference paper's Fig. 10.

A tri-state inverter writes the storage node X: a 1 while P is high (its
nfets in series, gates D and P), a 0 while PN is low (its pfets in series,
gates D and PN).  A clocked keeper holds X between pulses: an inverter
Y -> X whose pfets are gated off by P and whose nfets are gated off by PN,
so whichever half of the writer is on never meets the half of the keeper
that would oppose it.  A write is a plain gate delay at every corner (the
ratioed keeper of the first release could not write a 0 at ss, -40 C below
1.76 V), and the keeper is of minimum size.  Y = !X comes from a forward
inverter of its own: fed from Q, the keeper would take Q's old value back
when a heavily loaded Q had not turned by the end of the pulse.  Q = !X
through the output inverter.

Layout.  Writer and keeper share one diffusion strip per row, their gates
in four full-height poly columns P | D | PN | Y (the n row carries the
writer's P, D and the keeper's PN, Y; the p row the keeper's P, the
writer's D, PN and the keeper's Y):

    n:  VGND [P] b    [D] X [PN] e [Y] VGND   | Y [X] VGND [X] Q ...
    p:  c    [P] VPWR [D] a [PN] X [Y] c      | Y [X] VPWR [X] Q ...

The keeper's pfet middle node c ends up at both ends of the p strip and is
joined by a met1 hop on the 1.87 track; X rises from the n strip through
the gap beside the D pad and crosses over to the p strip above the PN pad
(li1), then reaches the pad of the forward and output inverters on met1
(1.53); Y reaches the keeper's gates on met1 (0.85).  The D and PN pads sit
off their gates (poly straps), so that every pad keeps the poly space to
its neighbours; the p strip's width steps (writer 0.79, keeper 0.42) sit
off their contacts towards the keeper.
"""
import math

from .. import template as T
from ..cell import CellSpec
from ..draw import C, G, J, landing
from . import trimchain as tc

W_WN, W_WP = 0.52, 0.79            # writer: nfet and pfet stacks
W_KN, W_KP = 0.52, 0.42            # clocked keeper: never fights, so the pfets are of minimum
                                   # width; the nfets take the row's (no width step in the n strip)
W_N, W_P = 0.52, 0.79              # output inverter fingers
PAD_PITCH = 0.48                   # two poly pads side by side (0.27 + poly.2)
# the p strip's width steps (writer 0.79, keeper 0.42) sit this far off their contact, towards
# the keeper, where the pads' pitch leaves room: 0.25 of wide diffusion past the writer's gate
STEP = round(T.DIFF_SD_EXT + T.MIN_L / 2 - 0.215, 3)
HOP_C = T.pin_y(5)                 # met1 tracks: the keeper's middle node c (1.87),
HOP_X = T.pin_y(4)                 # X to the output inverter's pad (1.53),
HOP_Y = T.pin_y(2)                 # Y to the keeper's gates (0.85)
LOW_N = T.RAIL_STUB_HALF + T.LI_S + T.LI_CT_ENC1 + T.CT      # 0.505: one contact under the Y hop
ABOVE_HOP_P = HOP_X + T.CT / 2 + T.LI_S + T.LI_CT_ENC1        # 1.865: licon above li1 on the X hop
JOG = (HOP_X - T.CT / 2, HOP_X + T.CT / 2)  # X's li1 crossing over the PN pad, 1.445 .. 1.615


def draw(spec: CellSpec):
    drive = spec.drive
    near_n = T.NEAR_PAD_N_CT_TOP
    rows = tc.Rows()
    # writer and keeper.  Columns: 0 c/VGND, 1 P, 2 VPWR/b, 3 D, 4 a/X, 5 PN, 6 X/e, 7 Q, 8 c/VGND
    rows.add(
        [C("VGND", hi=near_n), G("P", W_WN), J("b", pre=PAD_PITCH - 0.215), G("D", W_WN),
         C("X", hi=near_n), G("PN", W_KN), J("e"), G("Y", W_KN, pre=PAD_PITCH - 0.215),
         C("VGND", hi=LOW_N)],
        [C("c"), G("P", W_KP), C("VPWR", lo=T.UNDER_PIN_P_CT_BOT, pre=PAD_PITCH - 0.215, step=-STEP), G("D", W_WP),
         J("a"), G("PN", W_WP), C("X", lo=T.UNDER_PIN_P_CT_BOT, step=STEP), G("Y", W_KP, pre=PAD_PITCH - 0.215),
         C("c")])
    rows.gap()
    o0 = len(rows.n)
    # forward inverter X -> Y (the keeper's input) and `drive` output fingers X -> Q,
    # sharing the rail column that carries X's pad
    n = [C("Y"), G("X", W_N), C("VGND", hi=near_n)]
    p = [C("Y"), G("X", W_P), C("VPWR", lo=ABOVE_HOP_P)]
    for k in range(drive):
        out = k % 2 == 0
        n += [G("X", W_N), C("Q" if out else "VGND")]
        p += [G("X", W_P), C("Q" if out else "VPWR")]
    rows.add(n, p)
    # pins on the grid: D's narrow pad (column 2); Q's column (o0 + 4) where a finger
    # follows it, else Q's li1 reaches along the gap to the next grid point (a site less)
    tc.align(rows, 2, 1)
    q_last = len(rows.n) - 1 == o0 + 4
    if not q_last:
        tc.align(rows, o0 + 4, o0)
    cv, xs = tc.canvas(spec, rows)

    # P: a wide pin pad on its gate column
    ppad = cv.polycontact("P", xs[1], pin_high=True)
    cv.pin("P", "INPUT", ppad)
    # D: a narrow pin pad left of its gate, strapped to it
    dpad = cv.polycontact("D", xs[2], narrow=True, pin_high=True)
    cv.polybar("D", xs[2], xs[3] + T.MIN_L / 2)
    cv.pin("D", "INPUT", dpad)
    # PN: a wide pin pad right of its gate, strapped to it
    pnpad = cv.polycontact("PN", xs[6], pin_high=True)
    cv.polybar("PN", xs[5] - T.MIN_L / 2, xs[6])
    cv.pin("PN", "INPUT", pnpad)
    # Y onto the keeper's gates: a narrow pad down to the met1 hop
    ypad = cv.polycontact("Y", xs[7], narrow=True)
    cv.li("Y", ypad.l, HOP_Y - T.CT / 2, ypad.r, ypad.b)

    # X: the n column rises through the gap and crosses to the p column above the PN pad
    xn, xp = rows.n[4], rows.p[6]
    cv.li("X", xn.x - T.CT / 2, xn.li.b, xn.x + T.CT / 2, JOG[1])
    cv.li("X", xn.x - T.CT / 2, JOG[0], xp.x + T.CT / 2, JOG[1])
    cv.li("X", xp.x - T.CT / 2, JOG[0], xp.x + T.CT / 2, xp.li.t)
    # ... and on met1 to the pad on the rail column between the forward and output inverters
    xpad = cv.polycontact("X", xs[o0 + 2], narrow=True)
    cv.li("X", xpad.l, xpad.b, xpad.r, HOP_X + T.CT / 2)
    gx = [it for it in rows.n[o0:] if isinstance(it, G)]
    cv.polybar("X", gx[0].x - gx[0].l / 2, gx[-1].x + gx[-1].l / 2)
    tc.hop(cv, "X", xp.x, xs[o0 + 2], HOP_X)
    # Y: the forward inverter's column through the gap, met1 back to the keeper's gates
    yn, yp = rows.n[o0], rows.p[o0]
    cv.li("Y", yn.x - T.CT / 2, yn.li.b, yn.x + T.CT / 2, yp.li.t)
    tc.hop(cv, "Y", xs[7], yn.x, HOP_Y)

    # c: the keeper pfets' middle node, both ends of the p strip
    c0, c1 = rows.p[0], rows.p[8]
    tc.hop(cv, "c", c0.x, c1.x, HOP_C)

    # Q: output columns through the gap, joined along it
    outs = tc.outputs(cv, rows, "Q")
    q = outs[0]
    if q_last and not landing(q):
        gx = T.pin_x(math.ceil((q.cx - T.PIN_X0) / T.SITE_W - 1e-9))
        y = T.INPUT_TRACK_Y
        cv.pin("Q", "OUTPUT", cv.li("Q", q.l, y - T.CT / 2, gx + T.CT / 2, y + T.CT / 2))
        cv.pin("Q", "OUTPUT", q, grid=False)
    else:
        cv.pin("Q", "OUTPUT", q)
    return cv


def specs():
    for d in (1, 2):
        yield CellSpec("plat", d, draw, function={"Q": "D"}, inputs=("D", "P", "PN"), outputs=("Q",), clocks=("P", "PN"),
                       kind="latch",
                       description=f"Pulsed latch (tri-state inverter with clocked keeper), drive {d}",
                       behaviour="a pulsed latch: while P is high D = 1 is written (Q rises), while PN is low "
                                 "D = 0 is written (Q falls); P and PN come from a pulse generator, so Q takes D "
                                 "at each pulse and holds it between pulses.  D rising must settle before P "
                                 "closes (falls), D falling before PN closes (rises): setup and hold are to "
                                 "those edges.",
                       params=dict())
