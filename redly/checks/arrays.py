"""Placements that the DRC decks check: each cell between two tap cells, and
the abutment array.  The array holds every distinct abutment: cells whose
shapes near an edge are the same (their edge class, `edge_classes`) meet any
neighbour there alike, so a row that puts a cell of every right-edge class
before a cell of every left-edge class, and every cell beside itself, checks
every pair of cells a placer can make in that orientation (`class_pairs`).
Four rows take every orientation a placer uses (R0, flipped in y, mirrored in
x, both), rows sharing their rails and staggered by a site each so that cells
meet unlike neighbours above and below, taps at the row ends and often enough
for the latch-up rules (LU.2/LU.3: 15 um to a tap), and a row of taps and
fillers below and above, as neighbouring rows are in a block."""
from __future__ import annotations

from pathlib import Path

import klayout.db as kdb

from .. import template as T

TAP = f"{T.LIB}__tap_2"
FILL1 = f"{T.LIB}__fill_1"
MAX_RUN = 14.0          # um of cells between taps (LU.2/LU.3 want a tap within 15 um)
SPACING = 10.0          # um between separate arrangements in the check layout

# How far (um) a rule of the two kit decks (sky130A_mr.drc with feol and beol,
# Magic drc(full)) reaches from a shape across a cell edge, by GDS layer number
# (Magic reads a pin purpose as the layer itself).  nwell.2a (1.27) is the one
# beyond REACH_ANY among rules on layers this library draws: REACH_ANY is
# Magic's lvtn.3b edge rule (0.415), then diff/tap.5 (0.40), nsdm/psdm/lvtn
# width and space (0.38), diff/tap.9 (ndiff to nwell, 0.34), poly.6 (0.30).
# Farther rules need layers no cell draws (hvtp 0.74, MV diffusion 0.76, poly
# resistors 0.48, capm, pads); latch-up (LU.2/3) and nwell.4 (a tap in every
# nwell) are the taps' business, checked by the placements themselves.
REACH = {64: 1.27}
REACH_ANY = 0.415
# met1.3a/b: 0.28 um beside met1 3 um wide both ways, which the decks find by
# shrinking met1 1.5 um, so it reaches 3.28 um; see _met1_may_be_wide.
MET1_WIDE_REACH = 3.28


def class_pairs(names: list[str], left: dict, right: dict) -> list[str]:
    """A sequence in which a cell of every right-edge class stands just before
    a cell of every left-edge class, and every cell stands beside itself (its
    first placement is doubled): |right classes| x |left classes| + about
    len(names) cells, where every pair of cells takes len(names)^2.  Greedy: from the
    last cell's right class, a cell of a left class it has not met yet; one
    never placed first, then one whose right class has the most still to meet."""
    order = {n: i for i, n in enumerate(names)}
    todo = {r: {left[n] for n in names} for r in right.values()}
    seq, placed = [], set()

    def put(c):
        for _ in range(1 if c in placed else 2):
            if seq:
                todo[right[seq[-1]]].discard(left[c])
            seq.append(c)
        placed.add(c)

    put(names[0])
    while any(todo.values()) or len(placed) < len(names):
        r = right[seq[-1]]
        cands = ([n for n in names if left[n] in todo[r]]
                 or [n for n in names if todo[right[n]]]     # all met here: move on, one cell lost
                 or [n for n in names if n not in placed])
        put(max(cands, key=lambda n: (n not in placed, len(todo[right[n]]), -order[n])))
    return seq


def with_taps(seq: list[str], width: dict) -> list[str]:
    """Put taps at the ends and wherever a run grows past MAX_RUN; the cell
    before an inserted tap is repeated after it, so no pair is lost."""
    row, run = [TAP], 0.0
    for i, name in enumerate(seq):
        if run + width[name] > MAX_RUN and i > 0:
            row += [TAP, seq[i - 1]]
            run = width[seq[i - 1]]
        row.append(name)
        run += width[name]
    return row + [TAP]


def _met1_may_be_wide(ly, names) -> bool:
    """Whether met1 3 um wide both ways can form (met1.3a/b).  A row is 2.38 um
    high, so it can only through a rail; it cannot while every met1 shape off
    the rails stays clear of them."""
    H, h = round(T.HEIGHT / ly.dbu), round(T.RAIL_W / 2 / ly.dbu)
    m1 = [li for li in ly.layer_indexes() if ly.get_info(li).layer == 68]
    for n in names:
        c = ly.cell(n)
        x0, x1 = c.bbox().left, c.bbox().right
        rails = kdb.Region(kdb.Box(x0, -h, x1, h)) + kdb.Region(kdb.Box(x0, H - h, x1, H + h))
        metal = kdb.Region()
        for li in m1:
            metal += kdb.Region(c.begin_shapes_rec(li))
        if not metal.merged().interacting(rails).not_inside(rails).is_empty():
            return True
    return False


def edge_classes(ly, names: list[str], width: dict):
    """({cell: left-edge class}, {cell: right-edge class}, halo by layer).  Two
    cells share a class when every layer holds the same shapes within that
    layer's halo of the edge, on both sides of it: its reach plus the farthest
    any cell's shapes stand out past its edges (nwell, 0.19 um), since a shape
    of one cell and one of its neighbour within reach of each other both lie
    within that of the edge.  Text is left out: neither deck reads it."""
    reach = dict(REACH)
    if _met1_may_be_wide(ly, names):
        reach[68] = MET1_WIDE_REACH
    over = max(max(c.bbox().right - round(width[n] / ly.dbu), -c.bbox().left)
               for n in names for c in [ly.cell(n)]) * ly.dbu
    layers = sorted(ly.layer_indexes(), key=lambda li: (ly.get_info(li).layer, ly.get_info(li).datatype))
    halo = {ly.get_info(li).layer: reach.get(ly.get_info(li).layer, REACH_ANY) + over for li in layers}
    classes = ({}, {})
    for n in names:
        c = ly.cell(n)
        y0, y1 = c.bbox().bottom, c.bbox().top
        for side, x in enumerate((0, round(width[n] / ly.dbu))):
            sig = []
            for li in layers:
                d = round(halo[ly.get_info(li).layer] / ly.dbu)
                near = kdb.Region(c.begin_shapes_rec(li)) & kdb.Region(kdb.Box(x - d, y0, x + d, y1))
                sig.append((str(ly.get_info(li)), tuple(sorted(str(p) for p in near.moved(-x, 0).merged().each()))))
            classes[side].setdefault(tuple(sig), []).append(n)
    left, right = ({n: k for k, members in enumerate(cl.values()) for n in members} for cl in classes)
    return left, right, halo


def build(lib_gds: Path, names: list[str], out: Path, array: bool = True):
    """Write the check layout; returns (gds, {arrangement: bbox in um}, the
    array's {cells, left, right} (its length and edge classes) or None)."""
    ly = kdb.Layout()
    ly.read(str(lib_gds))
    dbu = ly.dbu
    width = {n: ly.cell(n).bbox_per_layer(ly.layer(235, 4)).width() * dbu for n in set(names) | {TAP, FILL1}}
    top = ly.create_cell("drc_all")
    boxes, y = {}, 0.0
    H = T.HEIGHT

    def place(parent, name, x, yy, trans):
        c = ly.cell(name)
        w = round(width[name] / dbu)
        if trans == "R0":
            t = kdb.Trans(kdb.Trans.R0, round(x / dbu), round(yy / dbu))
        elif trans == "MX":      # flipped in y: VPWR at the bottom
            t = kdb.Trans(kdb.Trans.M0, round(x / dbu), round((yy + H) / dbu))
        elif trans == "MY":      # mirrored in x
            t = kdb.Trans(kdb.Trans.M90, round(x / dbu) + w, round(yy / dbu))
        else:                    # R180
            t = kdb.Trans(kdb.Trans.R180, round(x / dbu) + w, round((yy + H) / dbu))
        parent.insert(kdb.CellInstArray(c.cell_index(), t))

    for name in names:
        sub = ly.create_cell(f"drc_{name.split('__', 1)[1]}")
        x = 0.0
        for n in (TAP, name, TAP):
            place(sub, n, x, 0.0, "R0")
            x += width[n]
        top.insert(kdb.CellInstArray(sub.cell_index(), kdb.Trans(0, round(y / dbu))))
        boxes[name] = (0.0, y, x, y + H)
        y += H + SPACING
    if not array:
        return _write(ly, out), boxes, None
    left, right, halo = edge_classes(ly, names, width)
    row = with_taps(class_pairs(names, left, right), width)
    arr = ly.create_cell("drc_array")
    for r, trans in enumerate(("R0", "MX", "MY", "R180")):
        # each row starts r sites later (fill_1), so cell edges do not line up
        # with the rows above and below: cells meet unlike vertical and
        # diagonal neighbours across the shared rails, as in a placed block
        x = 0.0
        # a mirrored cell turns its left edge to the right: the mirrored rows
        # run backwards, so that they too hold every right class before
        # every left class
        for n in [FILL1] * r + (row if trans in ("R0", "MX") else row[::-1]):
            place(arr, n, x, r * H, trans)
            x += width[n]
    # A tie row below and above, sharing VGND with the outer rows: inside a
    # block every row has neighbours whose taps help tie its substrate, and
    # a pair of the widest cells (2 x 14.72 um between two taps) relies on
    # them, as it does under the flow's checkerboard of taps (LU.2/LU.3).
    F4 = f"{T.LIB}__fill_4"
    width.setdefault(F4, ly.cell(F4).bbox_per_layer(ly.layer(235, 4)).width() * dbu)
    for yy, trans in ((-H, "MX"), (4 * H, "R0")):
        xx = 0.0
        while xx < x:
            for n in (TAP, F4, F4, F4):
                place(arr, n, xx, yy, trans)
                xx += width[n]
    top.insert(kdb.CellInstArray(arr.cell_index(), kdb.Trans(0, round((y + H) / dbu))))
    boxes["array"] = (0.0, y, x + 10, y + 6 * H)   # x: the last (longest) row
    return _write(ly, out), boxes, {"cells": len(row), "left": left, "right": right, "halo": halo}


def _write(ly, out: Path) -> Path:
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    opt = kdb.SaveLayoutOptions()
    opt.gds2_write_timestamps = False
    ly.write(str(out), opt)
    return out
