"""Pulse generator with a 2-bit width trim: redly_sc7__pulsegen_<D>.

After the reference paper's Fig. 8: CLK is ANDed with its own delayed,
inverted copy.  The delay is three inverters, the first two long-channel
(the paper's slow inverter) and each followed by a trim bank (trimchain.py,
units W 0.79 L 0.30 um: weight 0 one unit, weight 1 two per bank), so the
width rises by one unit pair per code step.  NAND(CLK, CKBd) -> nx; P = !nx
and PN = !P, both m-finger inverters, so P and PN each drive ten latches.

Layout: inv1 | bank | inv2 | bank | inv3 | NAND | P inverter | PN inverter.
CLK reaches the NAND on met1 (track 0.85) and nx the P inverter on met1
(track 1.53); the trim hops take 1.53 and 1.87 over inv2.
"""
from .. import template as T
from ..cell import CellSpec
from ..draw import C, G, J
from . import trimchain as tc

UNIT_W = 0.79
W_N1, W_P1 = 0.42, 0.63
W_N, W_P = 0.52, 0.79
HOP_T = {0: T.pin_y(4), 1: T.pin_y(5)}
HOP_CLK = T.pin_y(2)
HOP_NX = T.pin_y(4)
# drive -> (chain channel length, P inverter fingers, PN inverter fingers, the stated wire on
# each of P and PN, capacitor unit length).  PN carries the latches' pfet gates (two 0.79 um per latch), P their
# nfet gates and the PN inverter.  Both drives stay under 14.7 um so that two of them side
# by side keep every diffusion within 15 um of a tap (LU.2/LU.3).
SIZES = {2: (0.35, 3, 3, 10e-15, 0.30), 4: (0.50, 3, 4, 25e-15, 0.20)}
UNDER_HOP_N_CT = T.RAIL_STUB_HALF + T.LI_S + T.LI_CT_ENC1 + T.CT + 0.01     # one low contact
ABOVE_HOP_P_CT = HOP_NX + T.CT / 2 + T.LI_S + T.LI_CT_ENC1   # 1.865: licon above a li1 pad over an mcon at 1.53


def draw(spec: CellSpec):
    lc, m, mn, ul = (spec.params[k] for k in ("lc", "fingers", "fingers_pn", "unit_l"))
    wiring = spec.params.get("wiring", {})
    pin = lambda k: f"T{wiring.get(k, k)}"
    rows = tc.Rows()
    n1, p1 = tc.inverter("CLK", "n1", W_N1, W_P1, l=lc, pin_lo=T.UNDER_PIN_P_CT_BOT)
    n1[0].hi = UNDER_HOP_N_CT            # room under the CLK pad for its met1 drop
    rows.add(n1, p1)
    rows.gap()
    units = lambda k: 2 ** k
    rows.add(*tc.bank(2, "n1", pin, UNIT_W, ul, units))
    rows.gap()
    rows.add(*tc.inverter("n1", "n2", W_N1, W_P1, l=lc))
    rows.gap()
    rows.add(*tc.bank(2, "n2", pin, UNIT_W, ul, units))
    rows.gap()
    rows.add(*tc.inverter("n2", "ckbd", W_N1, W_P1))
    rows.gap()
    k0 = len(rows.n)
    # NAND(CLK, CKBd): nfets in series, pfets in parallel
    rows.add([C("nx", pre=tc.PAD_ROOM), G("ckbd", W_N), J("nm"), G("CLK", W_N), C("VGND", hi=UNDER_HOP_N_CT)],
             [C("VPWR", pre=tc.PAD_ROOM), G("ckbd", W_P), C("nx"), G("CLK", W_P), C("VPWR")])
    rows.gap()
    i0 = len(rows.n)
    ni, pi = tc.inverter("nx", "P", W_N, W_P, fingers=m)
    pi[0].lo = ABOVE_HOP_P_CT            # the nx pad reaches up to its met1 drop
    rows.add(ni, pi)
    rows.gap()
    j0 = len(rows.n)
    rows.add(*tc.inverter("P", "PN", W_N, W_P, fingers=mn))
    tc.align(rows, i0 + 2, i0)           # first P column on the pin grid
    tc.align(rows, j0 + 2, j0)           # first PN column on the pin grid
    cv, xs = tc.canvas(spec, rows)

    # CLK: pin pad on inv1's source column, down to its met1 drop; the met1
    # run to the NAND's CLK pad on its last column
    pad = cv.polycontact("CLK", xs[0], pin_high=True)
    cv.polybar("CLK", xs[0], xs[1] + lc / 2)
    cv.li("CLK", pad.l, HOP_CLK - T.CT / 2, pad.r, pad.b)
    cv.pin("CLK", "INPUT", pad)
    kpad = cv.polycontact("CLK", xs[k0 + 4])
    cv.li("CLK", kpad.l, HOP_CLK - T.CT / 2, kpad.r, kpad.b)
    g = rows.n[k0 + 3]
    cv.polybar("CLK", g.x - g.l / 2, xs[k0 + 4])
    tc.hop(cv, "CLK", xs[0], xs[k0 + 4], HOP_CLK)

    tc.node(cv, rows, "n1", wide=False)
    tc.node(cv, rows, "n2", wide=False)
    tc.node(cv, rows, "ckbd", wide=False)
    # nx: the nfet column rises into the gap, runs along it to the pfet column
    a, b = rows.n[k0], rows.p[k0 + 2]
    cv.li("nx", a.x - T.CT / 2, a.li.b, a.x + T.CT / 2, T.POLYCT_TOP)
    cv.li("nx", b.x - T.CT / 2, T.POLYCT_BOT, b.x + T.CT / 2, b.li.t)
    cv.gapli("nx", a.x - T.CT / 2, b.x + T.CT / 2)
    # ... and on met1 to the P inverter's pad
    npad = cv.polycontact("nx", xs[i0])
    cv.li("nx", npad.l, npad.b, npad.r, HOP_NX + T.CT / 2)
    gi = [it for it in rows.n[i0:j0] if isinstance(it, G)]
    cv.polybar("nx", xs[i0], gi[-1].x + gi[-1].l / 2)
    tc.hop(cv, "nx", b.x, xs[i0], HOP_NX)
    # P drives the PN inverter; both are outputs
    _, crossings = tc.node(cv, rows, "P", wide=True)
    cv.pin("P", "OUTPUT", crossings[0])
    pn = tc.outputs(cv, rows, "PN")
    cv.pin("PN", "OUTPUT", pn[0])
    tc.trim_pins(cv, rows, 2, pin, HOP_T)
    return cv


NOTES = (
    "Pulse P = CLK AND NOT(CLK delayed): high for the width after each rising CLK edge; PN its "
    "complement.  The delay is two long-channel inverters (the paper's slow inverter) and a third, "
    "with two switched pfet-capacitor banks (W 0.79 um units, L 0.30 um in drive 2 and 0.20 um in "
    "drive 4; T0 one unit per bank, T1 two) "
    "on the nodes between them: each code step adds one unit pair, so the width rises strictly "
    "with the code and each step is the same pair of devices.  P and PN come from m-finger "
    "inverters sized, with the chain, for a full-swing pulse into ten pulsed latches plus the "
    "stated wire.")


def specs():
    for d, (lc, m, mn, wire, ul) in SIZES.items():
        yield CellSpec("pulsegen", d, draw, function={"P": "CLK", "PN": "~CLK"},
                       inputs=("CLK", "T0", "T1"), outputs=("P", "PN"), kind="pulse", clocks=("CLK",),
                       description=f"Pulse generator, 2-bit width trim T1..T0, drive {d}: sized for ten "
                                   f"pulsed latches plus {wire * 1e15:.0f} fF of wire on each of P and PN",
                       params=dict(lc=lc, fingers=m, fingers_pn=mn, wire=wire, unit_l=ul), notes=NOTES,
                       behaviour="after each rising CLK edge, one pulse: P high and PN low for the width the "
                                 "code T1..T0 sets (widths rise with the code); nothing on the falling edge.  "
                                 "CLK must stay high and low at least its minimum pulse widths, or the pulse "
                                 "is cut short or missed.")
