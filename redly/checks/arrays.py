"""Placements that the DRC decks check: each cell between two tap cells, and
the abutment array.  The array stands for every pair of cells a placer can
put side by side: cells whose shapes in a thin strip along an edge are the
same (an edge class, `edge_classes`) are interchangeable there, so a row in
which every cell has a cell of every left-edge class after it and one of
every right-edge class before it (`edge_pairs`) checks every pair, in
about len(names) x classes cells instead of len(names)^2.  Four rows take
every orientation a placer uses (R0, flipped in y, mirrored in x, both),
rows sharing their rails and staggered by a site each so that cells meet
unlike neighbours above and below, taps at the row ends and often enough for
the latch-up rules (LU.2/LU.3: 15 um to a tap), and a row of taps and
fillers below and above, as neighbouring rows are in a block."""
from __future__ import annotations

from pathlib import Path

import klayout.db as kdb

from .. import template as T

TAP = f"{T.LIB}__tap_2"
FILL1 = f"{T.LIB}__fill_1"
MAX_RUN = 14.0          # um of cells between taps (LU.2/LU.3 want a tap within 15 um)
SPACING = 10.0          # um between separate arrangements in the check layout

# The strip depth h per GDS layer (or layer/datatype; Magic reads a pin as
# its layer): h[X] + h[Y] is at least the distance of every rule of the two
# decks (sky130A_mr.drc with feol and beol, Magic drc(full)) relating X and
# Y, so a shape deeper than h[X] in one cell and one deeper than h[Y] in its
# neighbour are out of each other's reach.  What a pair can show is then a
# shallow shape of one against a shape of the other, which every cell
# meeting every class on either side brings out.
HALF = {
    64: 0.635,          # nwell.2a 1.27
    65: 0.135,          # diff and tap: difftap.3 0.27 (diff/tap.9, ndiff to nwell 0.34, on nwell's h)
    (66, 20): 0.105,    # poly.2 0.21
    (66, 44): 0.10,     # licon.2 0.17; licon.9 (poly contact to pdiff) 0.235 with diff's 0.135
    (66, 13): 0.375,    # poly.9: a poly resistor (polyres) 0.48 from other poly, with poly's 0.105
    67: 0.085,          # li.3 0.17
    (67, 44): 0.095,    # ct.2 0.19
    68: 0.07,           # m1.2 0.14 (met1.3, 0.28 beside met1 3 um wide: _met1_may_be_wide)
    93: 0.19,           # nsdm.1/.2 0.38
    94: 0.19,           # psdm.1/.2 0.38
    95: 0.135,          # npc.2 0.27
    125: 0.19,          # lvtn.1a/.2 0.38
    "fet": 0.28,        # transistors (poly on diff): diff/tap.2 0.42; lvtn.3b 0.415 with diff's 0.135
    "butt": 0.265,      # diff butting tap: diff/tap.5 0.40 with diff's 0.135
}
# Markers (areaid, pin purposes) matter where the transistors and diodes
# they mark do.  Farther rules need layers no cell draws (hvtp, hvi and MV
# diffusion, capm); latch-up and nwell.4 (a tap in every
# nwell) are the taps' business; Magic's reading of a tap without implant
# (the implant within 0.5 um) cannot arise: the template's nsdm and psdm
# bands cover every cell.
HALF_ANY = 0.28
# met1.3a/b keep 0.28 um beside met1 3 um wide both ways (the decks find it
# by shrinking 1.5 um): 3.28 um from a neighbour, should such metal form.
MET1_WIDE_REACH = 3.28
# Layers whose polygons count whole (area: li.6, met1.6, nsd.10b; holes:
# met1.7; a contact in every tap: licon.16), so one that reaches an edge
# may matter to a neighbour however deep it runs.
WHOLE = (65, 67, 68)


def edge_pairs(names: list[str], left: dict, right: dict) -> list[str]:
    """A sequence in which every cell stands just before a cell of every
    left-edge class, just after one of every right-edge class, and beside
    itself (its first placement is doubled).  Greedy: the next cell is the
    one that meets most still unmet; failing any, one that opens most."""
    order = {n: i for i, n in enumerate(names)}
    before = {a: set(left.values()) for a in names}     # left classes still to follow a
    after = {b: set(right.values()) for b in names}     # right classes still to precede b
    seq, placed = [], set()

    def put(b):
        for _ in range(1 if b in placed else 2):
            if seq:
                before[seq[-1]].discard(left[b])
                after[b].discard(right[seq[-1]])
            seq.append(b)
        placed.add(b)

    put(names[0])
    while any(before.values()) or any(after.values()):
        a = seq[-1]
        wanted = {r: sum(r in after[x] for x in names) for r in set(right.values())}
        put(max(names, key=lambda b: ((left[b] in before[a]) + (right[a] in after[b]), b not in placed,
                                      len(before[b]) + wanted[right[b]], -order[b])))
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
    high (2.86 with its rails), so only through a rail; and not while every
    met1 shape off the rails stays clear of them."""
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
    """({cell: left-edge class}, {cell: right-edge class}, {layer: h}).  Two
    cells share a class when every layer holds the same shapes in the strip
    h deep along that edge, widened outwards by the farthest any cell's
    shapes stand out past its edges (nwell, 0.19 um), and the same polygons
    of WHOLE layers reach the edge (except those running the cell's whole
    width: the rails, merged with every neighbour's).  Text is left out:
    neither deck reads it.  `width` names every cell the array places."""
    dbu = ly.dbu
    half = dict(HALF)
    if _met1_may_be_wide(ly, width):
        half[68] = MET1_WIDE_REACH
    out = max(max(c.bbox().right - round(width[n] / dbu), -c.bbox().left)
              for n in width for c in [ly.cell(n)])
    infos = {li: ly.get_info(li) for li in ly.layer_indexes()}
    classes = ({}, {})
    for n in names:
        c, w = ly.cell(n), round(width[n] / dbu)
        y0, y1 = c.bbox().bottom, c.bbox().top
        shapes = {li: kdb.Region(c.begin_shapes_rec(li)).merged() for li in infos}
        drawn = {(i.layer, i.datatype): shapes[li] for li, i in infos.items()}
        diff, tap, poly = (drawn.get(lp, kdb.Region()) for lp in ((65, 20), (65, 44), (66, 20)))
        strips = [(str(i), half.get((i.layer, i.datatype), half.get(i.layer, HALF_ANY)), shapes[li],
                   i.layer in WHOLE) for li, i in sorted(infos.items(), key=lambda t: (t[1].layer, t[1].datatype))]
        strips += [("fet", half["fet"], poly & diff, False), ("butt", half["butt"], diff.sized(1) & tap, False)]
        for side, x in enumerate((0, w)):
            sig = []
            for key, h, region, whole in strips:
                d = round(h / dbu)
                near = region & kdb.Region(kdb.Box(-out - d, y0, d, y1) if side == 0 else
                                           kdb.Box(w - d, y0, w + d + out, y1))
                if whole:
                    edge = kdb.Region(kdb.Box(x - 1, y0, x + 1, y1))
                    near += kdb.Region([p for p in region.interacting(edge).each()
                                        if p.bbox().left > 0 or p.bbox().right < w])
                sig.append((key, tuple(sorted(str(p) for p in near.moved(-x, 0).merged().each()))))
            classes[side].setdefault(tuple(sig), []).append(n)
    left, right = ({n: k for k, members in enumerate(cl.values()) for n in members} for cl in classes)
    return left, right, half


def build(lib_gds: Path, names: list[str], out: Path, array: bool = True):
    """Write the check layout; returns (gds, {arrangement: bbox in um}, and
    the array's {cells, left, right, strip} (its length, each cell's edge
    classes, the strip depth by layer) or None)."""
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
    left, right, strip = edge_classes(ly, names, width)
    row = with_taps(edge_pairs(names, left, right), width)
    arr = ly.create_cell("drc_array")
    for r, trans in enumerate(("R0", "MX", "MY", "R180")):
        # each row starts r sites later (fill_1), so cell edges do not line up
        # with the rows above and below: cells meet unlike vertical and
        # diagonal neighbours across the shared rails, as in a placed block
        x = 0.0
        # a mirrored cell turns its left edge to the right: the mirrored rows
        # run backwards, so that they too hold every cell before every left
        # class and after every right class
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
    return _write(ly, out), boxes, {"cells": len(row), "left": left, "right": right, "strip": strip}


def _write(ly, out: Path) -> Path:
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    opt = kdb.SaveLayoutOptions()
    opt.gds2_write_timestamps = False
    ly.write(str(out), opt)
    return out
