"""Physical cells: tap (well and substrate ties), fill."""
from .. import template as T
from ..cell import CellSpec
from ..draw import Canvas

# The tap cell keeps the row's implant bands and swaps them only round its
# ties, far enough from the bands' edge that neither implant is left with a
# neck or a gap under nsd.1/nsd.2 (0.38 um) where the tap meets a logic cell.
PSDM_TOP = T.IMPLANT_Y - 0.38          # 0.845: p+ island round the substrate tie
NSDM_BOT = T.IMPLANT_Y + 0.38          # 1.605: n+ island round the well tie
PTAP_Y = (T.DIFF_EDGE_X, PSDM_TOP - T.IMPLANT_DIFF_ENC)              # 0.135 .. 0.72
NTAP_Y = (NSDM_BOT + T.IMPLANT_DIFF_ENC, T.HEIGHT - T.NWELL_NTAP_ENC)  # 1.73 .. 2.2


def draw_tap(spec: CellSpec) -> Canvas:
    cv = Canvas(spec.name, 1)
    cv.furniture(logic=False, implants=False, lvtn=False, well_pins=False)
    W, H = cv.width, T.HEIGHT
    x = T.pin_x(0)
    cv.rect("psdm", 0, 0, W, PSDM_TOP)
    cv.rect("nsdm", 0, PSDM_TOP, W, T.IMPLANT_Y)
    cv.rect("psdm", 0, T.IMPLANT_Y, W, NSDM_BOT)
    cv.rect("nsdm", 0, NSDM_BOT, W, H)
    for net, (y0, y1), from_top in (("VGND", PTAP_Y, False), ("VPWR", NTAP_Y, True)):
        cv.kit("tap", x - T.CT / 2, y0, x + T.CT / 2, y1)
        lo, hi = y0 + T.LICON_TAP_ENC1, y1 - T.LICON_TAP_ENC1
        n = int((hi - lo + T.LICON_S + 1e-9) // (T.CT + T.LICON_S))
        span = n * T.CT + (n - 1) * T.LICON_S
        start = hi - span if from_top else lo
        for k in range(n):
            yb = start + k * (T.CT + T.LICON_S)
            cv.rect("licon", x - T.CT / 2, yb, x + T.CT / 2, yb + T.CT, net)
        if net == "VGND":
            cv.li(net, x - T.CT / 2, 0, x + T.CT / 2, start + span + T.LI_CT_ENC1)
        else:
            cv.li(net, x - T.CT / 2, start - T.LI_CT_ENC1, x + T.CT / 2, H)
    return cv


def draw_fill(spec: CellSpec) -> Canvas:
    cv = Canvas(spec.name, spec.drive)
    cv.furniture(logic=False, implants=True, lvtn=False)
    return cv


def specs():
    yield CellSpec("tap", 1, draw_tap, kind="tap",
                   description="Well and substrate tie: VPWR to the nwell, VGND to the substrate")
    for d in (1, 2, 4):
        yield CellSpec("fill", d, draw_fill, kind="fill", description=f"Filler, {d} site(s)")


# --- decap --------------------------------------------------------------------
# One long-channel nfet (gate to VPWR) and one pfet (gate to VGND).  The two
# gate nets reach their poly contacts through tabs at opposite ends of the
# gap; the rows are offset by (DECAP_SHIFT) so each tab sits a poly space
# beside the other row's gate.
DECAP_SHIFT = 0.21
DECAP_WN, DECAP_WP = T.NMAX_W, 0.79


def draw_decap(spec: CellSpec) -> Canvas:
    from ..draw import C, G
    cv = Canvas(spec.name, spec.drive)
    cv.furniture()
    W = cv.width
    x0 = 0.26
    l = round(W - 2 * x0 - DECAP_SHIFT - 2 * (T.CT / 2 + T.LICON_GATE_S), 3)
    n = [C("VGND"), G("VPWR", DECAP_WN, l), C("VGND", hi=T.NEAR_PAD_N_CT_TOP)]
    p = [C("VPWR", lo=T.NEAR_PAD_P_CT_BOT), G("VGND", DECAP_WP, l), C("VPWR")]
    xn = cv.columns(n, None, x0 + DECAP_SHIFT)
    xp = cv.columns(None, p, x0)
    # pfet gate tab (VGND) at the left, nfet gate tab (VPWR) at the right
    for net, x, body_x, y0, y1 in (
            ("VGND", x0, xp[1] - l / 2, T.POLYCT_BOT - T.LICON_POLY_ENC1, T.PDIFF_BOT - T.POLY_DIFF_S - 0.005),
            ("VPWR", W - x0, xn[1] + l / 2, T.NDIFF_TOP + T.POLY_DIFF_S + 0.005, T.POLYCT_TOP + T.LICON_POLY_ENC1)):
        pad = cv.polycontact(net, x, narrow=True)
        cv.poly(net, min(x - 0.135, body_x), y0, max(x + 0.135, body_x), y1)
        # widen the joint to the gate body past poly.1a, a poly space off the other row's gate
        if net == "VGND":
            cv.poly(net, x - 0.135, T.NDIFF_TOP + T.POLY_ENDCAP + T.POLY_S, body_x + T.POLY_W, y1)
        else:
            cv.poly(net, body_x - T.POLY_W, y0, x + 0.135, T.PDIFF_TOP - DECAP_WP - T.POLY_ENDCAP - T.POLY_S)
        if net == "VGND":
            col = n[0]
            cv.li(net, x - T.CT / 2, 0, x + T.CT / 2, pad.t)
            cv.li(net, x - T.CT / 2, 0, col.x + T.CT / 2, col.li.t)
        else:
            col = p[2]
            cv.li(net, x - T.CT / 2, pad.b, x + T.CT / 2, T.HEIGHT)
            cv.li(net, col.x - T.CT / 2, col.li.b, x + T.CT / 2, T.HEIGHT)
    cv.decap_area = (DECAP_WN + DECAP_WP) * l
    return cv


# stated figures the function check holds each decap to, at every corner:
# capacitance at 1 MHz between VPWR and VGND, and leakage at the corner's VDD
DECAP_STATED = {4: dict(c_min=9.5e-15, leak_max=1e-9), 8: dict(c_min=28e-15, leak_max=1e-9)}


def decap_specs():
    for d in (4, 8):
        yield CellSpec("decap", d, draw_decap, kind="decap",
                       description=f"Decoupling capacitor, {d} sites",
                       params=DECAP_STATED[d])
