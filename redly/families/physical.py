"""Physical cells: tap (well and substrate ties), fill, decap, the antenna diode."""
from .. import template as T
from ..cell import CellSpec
from ..draw import Canvas

# The tap cell keeps the row's implant at both rails, 0.38 um (nsd.1/psd.1)
# deep, so that two taps meeting at a corner across a shared rail, or a tap in
# the outermost row, leave no implant neck or gap; its islands sit inside:
#   0 .. 0.38       nsdm  (the row's n+ band at VGND)
#   0.38 .. 0.845   psdm  island round the substrate tie; 0.845 keeps 0.38 of
#                         nsdm below the row's implant edge (1.225) beside it
#   0.845 .. 2.0    nsdm  the row's n+ band, carried up round the well tie
#   2.0 .. 2.38     psdm  (the row's p+ band at VPWR)
# The substrate tie has room for its contact only with the tap's 0.12 um
# contact enclosure taken along x (licon.7): 0.41 um of tap plus psdm on both
# sides is wider than a site, so the tap cell is two sites wide.
EDGE_BAND = 0.38                        # nsd.1 / psd.1
PSDM_BOT = EDGE_BAND                    # 0.38
PSDM_TOP = T.IMPLANT_Y - EDGE_BAND      # 0.845
NSDM_TOP = T.HEIGHT - EDGE_BAND         # 2.0
PTAP_Y = (PSDM_BOT + T.IMPLANT_DIFF_ENC, PSDM_TOP - T.IMPLANT_DIFF_ENC)              # 0.505 .. 0.72
NTAP_Y = (T.NWELL_Y + T.NWELL_NTAP_ENC, NSDM_TOP - T.IMPLANT_DIFF_ENC)                # 1.31 .. 1.875
TAP_SITES = 2


def draw_tap(spec: CellSpec) -> Canvas:
    cv = Canvas(spec.name, TAP_SITES)
    cv.furniture(logic=False, implants=False, lvtn=True, well_pins=False)
    W, H = cv.width, T.HEIGHT
    xc = W / 2
    cv.rect("nsdm", 0, 0, W, PSDM_BOT)
    cv.rect("psdm", 0, PSDM_BOT, W, PSDM_TOP)
    cv.rect("nsdm", 0, PSDM_TOP, W, NSDM_TOP)
    cv.rect("psdm", 0, NSDM_TOP, W, H)
    # substrate tie: one contact, enclosed 0.12 or more along x and flush along
    # y; the tie runs the island's width, so that cells up to 14.72 um wide
    # on either side keep their n-diffusion within 15 um of it (LU.2)
    y0, y1 = PTAP_Y
    ym = (y0 + y1) / 2
    cv.kit("tap", T.DIFF_EDGE_X, y0, W - T.DIFF_EDGE_X, y1)   # diff/tap.3 to the neighbours
    cv.rect("licon", xc - T.CT / 2, ym - T.CT / 2, xc + T.CT / 2, ym + T.CT / 2, "VGND")
    cv.li("VGND", xc - T.CT / 2, 0, xc + T.CT / 2, ym + T.CT / 2 + T.LI_CT_ENC1)
    # well tie: a column of contacts, enclosed 0.12 along y, down from VPWR
    y0, y1 = NTAP_Y
    cv.kit("tap", xc - T.CT / 2, y0, xc + T.CT / 2, y1)
    lo, hi = y0 + T.LICON_TAP_ENC1, y1 - T.LICON_TAP_ENC1
    n = int((hi - lo + T.LICON_S + 1e-9) // (T.CT + T.LICON_S))
    span = n * T.CT + (n - 1) * T.LICON_S
    start = hi - span
    for k in range(n):
        yb = start + k * (T.CT + T.LICON_S)
        cv.rect("licon", xc - T.CT / 2, yb, xc + T.CT / 2, yb + T.CT, "VPWR")
    cv.li("VPWR", xc - T.CT / 2, start - T.LI_CT_ENC1, xc + T.CT / 2, H)
    return cv


def draw_fill(spec: CellSpec) -> Canvas:
    cv = Canvas(spec.name, spec.drive)
    cv.furniture(logic=False, implants=True, lvtn=True)
    return cv


def specs():
    yield CellSpec("tap", TAP_SITES, draw_tap, kind="tap",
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


# --- antenna diode -------------------------------------------------------------
# An n+ diffusion in the p-well under areaid.diode, as wide as two sites
# allow, under the template's lvtn band like every other cell (a cell without
# it leaves lvtn corner to corner with a neighbour's across the shared rail of
# the next row, lvtn.1a/lvtn.2), so Magic extracts it as
# sky130_fd_pr__diode_pw2nd_05v5_lvt; contacted
# down the middle; its li1 climbs to a pad on the input track.  The router
# ties a long gate net to it, which then discharges through the junction.
DIODE_SITES = 2


def draw_diode(spec: CellSpec) -> Canvas:
    from ..draw import C
    cv = Canvas(spec.name, DIODE_SITES)
    cv.furniture(logic=False, implants=True, lvtn=True)
    W = cv.width
    x0, x1 = T.DIFF_EDGE_X, W - T.DIFF_EDGE_X
    y0, y1 = T.NDIFF_BOT, T.NDIFF_TOP
    cv.rect("difftap", x0, y0, x1, y1, "DIODE")
    cv.kit("diode", x0, y0, x1, y1)
    col = C("DIODE")
    col.x = T.snap(W / 2)
    cv._contact_column(col, "n", y0, y1)
    # the pad: from the contacts up to the input track, across to the grid
    px = T.pin_x(1)
    pad = cv.li("DIODE", col.x - T.CT / 2, col.li.b, px + T.CT / 2, T.INPUT_TRACK_Y + T.CT / 2 + T.LI_CT_ENC1)
    cv.pin("DIODE", "INPUT", pad)
    cv.diff_area["DIODE"] = round((x1 - x0) * (y1 - y0), 4)
    cv.diode = (round((x1 - x0) * (y1 - y0), 4), round(2 * ((x1 - x0) + (y1 - y0)), 4))
    return cv


def diode_specs():
    yield CellSpec("diode", DIODE_SITES, draw_diode, inputs=("DIODE",), kind="diode",
                   description="Antenna diode: an n+ to p-well junction on DIODE, for the router to "
                               "tie to a long gate net",
                   notes="The junction is the whole n+ diffusion two sites allow; it is reverse biased "
                         "between 0 and VDD and conducts only when its net is charged below VGND "
                         "(or, in processing, when the net collects antenna charge).")
