"""The abutment array: cells whose edges hold the same shapes stand for one
another there, a cell whose edge differs is a class of its own, and a fault
that only a neighbour shows is caught by the array, not by tap | cell | tap."""
import random

import klayout.db as kdb

from redly import library as L
from redly.checks import arrays, drc, faults
from redly.draw import Rect, finish


def stretched_output(name: str = "inv_1", gap: float = 0.05):
    """The output's li1 stretched on the input track to `gap` of the right
    edge.  Inside the cell nothing is near, and a tap's li1 keeps 0.375 um
    from its edges, so tap | cell | tap is clean; but the input pad of an
    inverter on the right lies 0.095 um inside its left edge, 0.095 + `gap`
    (0.145) from the stretched li1: li.3 wants 0.17."""
    cv = faults.copy(name, "edge_li")
    pad = next(r for layer, net, r in cv.shapes if layer == "li" and net == "A")
    col = max((r for layer, net, r in cv.shapes if layer == "li" and net == "Y"), key=lambda r: r.r)
    cv.shapes.append(("li", "Y", Rect.make(col.l, pad.b, cv.width - gap, pad.t)))
    return finish(cv)


def _classes(gds, names):
    ly = kdb.Layout()
    ly.read(str(gds))
    width = {n: ly.cell(n).bbox_per_layer(ly.layer(235, 4)).width() * ly.dbu for n in names}
    return arrays.edge_classes(ly, names, width)


def _covers(seq, left, right):
    """Every cell before a cell of every left class, after one of every right
    class, and beside itself."""
    pairs = set(zip(seq, seq[1:]))
    return (all({left[b] for a, b in pairs if a == c} == set(left.values())
                and {right[a] for a, b in pairs if b == c} == set(right.values())
                and (c, c) in pairs for c in left))


def test_a_changed_edge_is_a_class_of_its_own(tmp_path):
    bad = stretched_output()
    gds = faults.write([bad], tmp_path / "faults.gds")
    cell = {n: L.lookup(n).name for n in ("inv_1", "inv_2", "inv_4", "dlytrim1_1", "fill_1", "tap_2")}
    names = list(cell.values()) + [bad.name]
    left, right, _ = _classes(gds, names)
    # edges drawn alike share a class (the logic cells keep their shapes out
    # of the strips); the tap's edges hold its tie islands
    assert right[cell["inv_1"]] == right[cell["inv_4"]] == right[cell["dlytrim1_1"]]
    assert left[cell["inv_2"]] == left[cell["inv_4"]]
    assert right[cell["tap_2"]] != right[cell["inv_1"]]
    # the damaged right edge stands alone; its untouched left edge does not
    assert [n for n in names if right[n] == right[bad.name]] == [bad.name]
    assert left[bad.name] == left[cell["inv_1"]]


def test_edge_pairs_meet_every_class():
    """On random classings: every cell meets every class on either side and
    itself, in about (cells x classes) places."""
    rng = random.Random(1)
    for n, k in ((1, 1), (5, 2), (30, 4), (100, 6), (60, 60)):
        names = [f"c{i}" for i in range(n)]
        left = {c: rng.randrange(k) for c in names}
        right = {c: rng.randrange(k) for c in names}
        seq = arrays.edge_pairs(names, left, right)
        assert _covers(seq, left, right)
        kl, kr = len(set(left.values())), len(set(right.values()))
        assert len(seq) <= 2 * n * max(kl, kr) + n + 1


def test_the_library_array_is_linear(tmp_path):
    """The library's own classes: every pair of cells is checked in a row far
    shorter than one holding every pair by name."""
    names = [L.lookup(n).name for n in L.names()]
    gds = faults.write([], tmp_path / "lib.gds")
    left, right, _ = _classes(gds, names)
    seq = arrays.edge_pairs(names, left, right)
    assert _covers(seq, left, right)
    assert len(seq) < len(names) ** 2 / 3


def test_neighbour_fault_caught_by_the_array(tmp_path):
    """The stretched li1 is clean between taps and in the undamaged array,
    and the array holding the damaged cell fails li.3 in both decks."""
    bad = stretched_output()
    gds = faults.write([bad], tmp_path / "faults.gds")
    cells = [L.lookup(n).name for n in ("tap_2", "fill_1", "inv_1", "inv_2", "buf_2", "tiehi_1", "conb_1")]
    counts, whys, kwhy, arr = drc.check(gds, cells + [bad.name], tmp_path / "bad")
    print("damaged:", counts, whys, kwhy)
    assert counts[bad.name] == (0, 0)
    magic, klayout = counts["array"]
    assert magic > 0 and any(t == "drc_array" and "li.3" in w for t, c, w in whys)
    assert klayout > 0 and ("array", "li.3") in kwhy
    counts, whys, kwhy, arr = drc.check(gds, cells, tmp_path / "good")
    print("undamaged:", counts)
    assert all(v == (0, 0) for v in counts.values())
