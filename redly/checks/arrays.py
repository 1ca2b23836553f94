"""Placements that the DRC decks check: each cell between two tap cells, and
the abutment array -- every ordered pair of cells side by side in a row, in
four rows that together take every orientation a placer uses (R0, flipped in
y, mirrored in x, both), rows sharing their rails and staggered by a site each
so that cells meet unlike neighbours above and below, taps at the row ends and
often enough for the latch-up rules (LU.2/LU.3: 15 um to a tap), and a row of
taps and fillers below and above, as neighbouring rows are in a block."""
from __future__ import annotations

from pathlib import Path

import klayout.db as kdb

from .. import template as T

TAP = f"{T.LIB}__tap_2"
FILL1 = f"{T.LIB}__fill_1"
MAX_RUN = 14.0          # um of cells between taps (LU.2/LU.3 want a tap within 15 um)
SPACING = 10.0          # um between separate arrangements in the check layout


def euler_pairs(names: list[str]) -> list[str]:
    """A sequence holding every ordered pair (a, b), a == b included, as
    neighbours: an Euler circuit of the complete directed graph with loops."""
    out_edges = {a: list(reversed(names)) for a in names}
    stack, circuit = [names[0]], []
    while stack:
        v = stack[-1]
        if out_edges[v]:
            stack.append(out_edges[v].pop())
        else:
            circuit.append(stack.pop())
    return circuit[::-1]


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


def build(lib_gds: Path, names: list[str], out: Path, array: bool = True):
    """Write the check layout; returns (gds, {arrangement: bbox in um})."""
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
        return _write(ly, out), boxes, 0
    row = with_taps(euler_pairs(names), width)
    arr = ly.create_cell("drc_array")
    for r, trans in enumerate(("R0", "MX", "MY", "R180")):
        # each row starts r sites later (fill_1), so cell edges do not line up
        # with the rows above and below: cells meet unlike vertical and
        # diagonal neighbours across the shared rails, as in a placed block
        x = 0.0
        for n in [FILL1] * r + row:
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
    return _write(ly, out), boxes, len(row)


def _write(ly, out: Path) -> Path:
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    opt = kdb.SaveLayoutOptions()
    opt.gds2_write_timestamps = False
    ly.write(str(out), opt)
    return out
