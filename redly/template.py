"""The redly_sc7 template: every fixed number of the row, in one place.

All lengths are in um on the kit's 5 nm manufacturing grid.  The vertical
numbers are chosen so that any two cells abut in either orientation
(rows flipped in y share their rails, wells and implants) and are derived
below from the kit's periphery rules, so a change to one rule moves the
template, not a cell.
"""


class DesignError(ValueError):
    """A request the generator refuses (bad size, off-grid pin, rule)."""


GRID = 0.005            # manufacturing grid (x.1b)

# --- kit periphery rules used when drawing (sky130 periodic table names) ---
POLY_W = 0.15           # poly.1a
POLY_S = 0.21           # poly.2
POLY_ENDCAP = 0.13      # poly.8: poly past diff
POLY_DIFF_S = 0.075     # poly.4: field poly to diff
DIFF_S = 0.27           # difftap.3
DIFF_SD_EXT = 0.25      # poly.7: diff past a gate at the end of a strip
NWELL_PDIFF_ENC = 0.18  # difftap.8
NWELL_NDIFF_S = 0.34    # difftap.9
NWELL_NTAP_ENC = 0.18   # difftap.10
NWELL_PTAP_S = 0.13     # difftap.11
NWELL_W = 0.84          # nwell.1
IMPLANT_DIFF_ENC = 0.125  # nsd.5a / psd.5a
LVTN_GATE_ENC = 0.18    # lvtn.4b
CT = 0.17               # licon.1 / ct.1: contact and mcon size
LICON_S = 0.17          # licon.2
LICON_DIFF_ENC = 0.04   # licon.5a
LICON_DIFF_ENC1 = 0.06  # licon.5c: on one of two adjacent sides
LICON_TAP_ENC1 = 0.12   # licon.7: tap, on one side
LICON_POLY_ENC = 0.05   # licon.8
LICON_POLY_ENC1 = 0.08  # licon.8a: on one of two adjacent sides
LICON_GATE_S = 0.055    # licon.11
POLYCT_DIFF_S = 0.19    # licon.14: poly contact to diff
POLYCT_PSDM_S = 0.11    # licon.9
NPC_POLYCT_ENC = 0.10   # licon.15
LI_W = 0.17             # li.1
LI_S = 0.17             # li.3
LI_CT_ENC1 = 0.08       # li.5: on two adjacent sides
LI_AREA = 0.0561        # li.6
MCON_S = 0.19           # ct.2
M1_W = 0.14             # m1.1
M1_S = 0.14             # m1.2
POLYRES_W = 0.33        # poly.3: poly resistor width (Magic's mrp1)
POLYRES_S = 0.48        # poly.9: poly resistor to other poly and to diff
MIN_NFET_W_SC = 0.36    # difftap.2 exception inside areaid.standardc (std-Vt only)
MIN_FET_W = 0.42        # smallest model bin of nfet_01v8_lvt and pfet_01v8
MIN_L = 0.15

# --- the row ---
SITE_W = 0.46           # placement site width and li1/met1 pin pitch in x
TRACK = 0.34            # pin pitch in y
N_TRACKS = 7
HEIGHT = round(N_TRACKS * TRACK, 3)   # 2.38
SITE_NAME = "redly_sc7_site"
LIB = "redly_sc7"
RAIL_W = 0.48           # met1 VGND at y=0 and VPWR at y=HEIGHT, centred on the edge

# pin grid: li1 pins must hold a via landing centred on one of these points
PIN_X0 = SITE_W / 2     # 0.23 + 0.46 i
PIN_Y0 = TRACK / 2      # 0.17 + 0.34 j

# Poly endcaps stay half a poly space from the edge, so the gates of a
# flipped neighbour row are a full poly space away.
POLY_EDGE = POLY_S / 2                        # 0.105
NDIFF_BOT = POLY_EDGE + POLY_ENDCAP           # 0.235
PDIFF_TOP = HEIGHT - NDIFF_BOT                # 2.145
DIFF_EDGE_X = DIFF_S / 2                      # 0.135: diff to left/right cell edge

# The gap between the rows holds one row of poly contacts.  From the bottom:
# ndiff, licon.14 space, the poly contact, licon.9 space to psdm, psdm's
# enclosure of pdiff.  That makes the gap 0.595 and fixes where n ends.
GAP = POLYCT_DIFF_S + CT + POLYCT_PSDM_S + IMPLANT_DIFF_ENC   # 0.595
NDIFF_TOP = 0.755                              # tallest nfet: W 0.52
PDIFF_BOT = NDIFF_TOP + GAP                    # 1.35; tallest pfet: W 0.795
POLYCT_BOT = NDIFF_TOP + POLYCT_DIFF_S         # 0.945
POLYCT_TOP = POLYCT_BOT + CT                   # 1.115
POLYCT_Y = (POLYCT_BOT + POLYCT_TOP) / 2       # 1.03
NMAX_W = NDIFF_TOP - NDIFF_BOT
PMAX_W = PDIFF_TOP - PDIFF_BOT

# Fixed layer edges, identical in every cell.
IMPLANT_Y = PDIFF_BOT - IMPLANT_DIFF_ENC       # 1.225: nsdm below, psdm above
NWELL_Y = 1.13                                 # within [NDIFF_TOP+0.34, PDIFF_BOT-0.18]
NWELL_EXT = 0.19        # nwell runs past the left/right edges, so an n-tie at a row end is enclosed
LVTN_Y = 0.94                                  # lvtn from 0 up to here (>= NDIFF_TOP + 0.18)
NPC_BOT = POLYCT_BOT - NPC_POLYCT_ENC          # 0.845
NPC_TOP = POLYCT_TOP + NPC_POLYCT_ENC          # 1.215

# Rail taps: li1/mcon stubs centred on the cell edge at site centres only,
# so the stubs of any neighbour (beside or flipped above) coincide or are
# a site apart.  Straps joining a source contact to its stub stay half a
# li1 space inside the cell.
RAIL_STUB_HALF = CT / 2                        # 0.085
STRAP_BOT = RAIL_STUB_HALF                     # VGND strap y 0.085 .. 0.255
STRAP_TOP = RAIL_STUB_HALF + LI_W

# Input pins land on this track (y = 1.19): just above the poly-contact row.
INPUT_TRACK_Y = PIN_Y0 + 3 * TRACK

# Contact limits for a column whose li1 passes a poly-contact pad in the gap:
# beside a narrow pad (li1 0.08 above and below the licon) ...
NEAR_PAD_N_CT_TOP = POLYCT_BOT - LI_CT_ENC1 - LI_S - LI_CT_ENC1      # 0.615
NEAR_PAD_P_CT_BOT = POLYCT_TOP + LI_CT_ENC1 + LI_S + LI_CT_ENC1      # 1.445
# ... and under an input pad that reaches up to the 1.19 track
UNDER_PIN_P_CT_BOT = INPUT_TRACK_Y + CT / 2 + LI_S + LI_CT_ENC1      # 1.525


def snap(v: float) -> float:
    """Round to the manufacturing grid (5 nm)."""
    return round(round(v / GRID) * GRID, 3)


def sites(width: float) -> int:
    n = width / SITE_W
    if abs(n - round(n)) > 1e-6:
        raise DesignError(f"width {width:.3f} um is not a whole number of {SITE_W} um sites")
    return int(round(n))


def pin_x(i: int) -> float:
    return snap(PIN_X0 + i * SITE_W)


def pin_y(j: int) -> float:
    return snap(PIN_Y0 + j * TRACK)


def _check():
    assert abs(HEIGHT - 2.38) < 1e-9
    assert NDIFF_TOP - NDIFF_BOT >= MIN_FET_W
    assert NWELL_Y >= NDIFF_TOP + NWELL_NDIFF_S - 1e-9
    assert NWELL_Y <= PDIFF_BOT - NWELL_PDIFF_ENC + 1e-9
    assert LVTN_Y >= NDIFF_TOP + LVTN_GATE_ENC - 1e-9
    assert IMPLANT_Y - POLYCT_TOP >= POLYCT_PSDM_S - 1e-9


_check()
