"""Re-simulate one arc of every cell and hold it against its Liberty table
entry: the committed Liberty must still be what the cells do."""
from __future__ import annotations

from pathlib import Path

from liberty.parser import parse_liberty

from .. import logic
from .. import library as L
from . import corners as C, nldm
from .bench import LoopDeck

TOLERANCE = 0.10
POINT = (2, 2)          # table index (slew, load) re-simulated


def read(path: Path):
    return parse_liberty(Path(path).read_text())


def first_arc(cell_group):
    for pin in cell_group.get_groups("pin"):
        for t in pin.get_groups("timing"):
            return pin, t
    return None, None


def timing_of(cell_group, pin: str, related: str, when: str | None = None):
    """The timing group of `pin` related to `related` (and with this `when`)."""
    for p in cell_group.get_groups("pin"):
        if p.args[0] != pin:
            continue
        for t in p.get_groups("timing"):
            if t["related_pin"].value == related and (when is None or (t["when"].value if t["when"] else "") == when):
                return t
    return None


def plan_cell(spec, g, net: Path, corner: C.Corner):
    """The arc re-simulated for one cell: (label, timing group, deck, reader of
    the table entries from the deck's one result), or None for a cell
    without arcs.  The step is the one the characterisation runs."""
    from . import latch, pulse
    deck = LoopDeck(corner, f"redly one-arc re-simulation of {spec.name}")
    deck.netlist(spec.name, net)
    if spec.kind == "pulse":
        # CLK -> P at code 0: P opens on cell_rise and closes on cell_fall
        code0 = {p: 0 for p in spec.inputs if p.startswith("T")}
        t = timing_of(g, "P", "CLK", logic.when(code0)[0])
        si, li = POINT
        pulse.test_circuit(deck, spec)
        pulse.edge_step(deck, spec, 0, "P", _index(t, 1)[si], _index(t, 2)[li])
        return "CLK->P when " + t["when"].value, t, deck, lambda r: pulse.tables_of("P", r)
    if spec.kind == "latch":
        # the transparent D -> Q arc
        t = timing_of(g, "Q", "D")
        si, li = POINT
        latch.circuit(deck, spec.name)
        latch.dq_step(deck, spec, _index(t, 1)[si], _index(t, 2)[li])
        return "D->Q", t, deck, latch.tables_of
    pin, t = first_arc(g)
    if t is None:
        return None
    arc = next(a for a in logic.arcs(spec)
               if a[0] == t["related_pin"].value and a[1] == pin.args[0]
               and logic.when(a[3])[0] == (t["when"].value if t["when"] else ""))
    s, c = _index(t, 1)[POINT[0]], _index(t, 2)[POINT[1]]
    nldm.test_circuit(deck, spec.name, spec)
    nldm.edge_step(deck, spec, *arc, s, c, nldm.settle_ns(s, c, spec.drive, corner.vdd))
    first = "fall" if arc[2] == "negative_unate" else "rise"
    second = "rise" if first == "fall" else "fall"

    def read(r):
        return {f"cell_{first}": r["d1"] * 1e9, f"{first}_transition": r["s1"] * 1e9,
                f"cell_{second}": r["d2"] * 1e9, f"{second}_transition": r["s2"] * 1e9}
    label = f"{arc[0]}->{arc[1]}" + (f" when {t['when'].value}" if t["when"] else "")
    return label, t, deck, read


def _index(t, k: int) -> list[float]:
    return [float(x) for x in t.get_groups("cell_rise")[0][f"index_{k}"][0].value.split(",")]


def run(liberty: Path, nets: dict, corner: C.Corner, work: Path, names=None) -> list[tuple]:
    """Rows (cell, arc, table, liberty, simulated, error); an error above TOLERANCE fails."""
    lib = read(liberty)
    groups = {g.args[0]: g for g in lib.get_groups("cell")}
    names = names or [n for n in L.names() if n in groups]
    rows = []
    for n in names:
        planned = plan_cell(L.lookup(n), groups[n], nets[n], corner)
        if planned is None:
            continue
        label, t, deck, got_of = planned
        got = got_of(deck.run(Path(work) / "resim" / corner.name / f"{n}.sp")[0])
        for table in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
            v = t.get_groups(table)[0].get_array("values")[POINT]
            err = abs(got[table] - v) / max(abs(v), 1e-6)
            rows.append((n, label, table, float(v), got[table], err))
    return rows


def halve(liberty: Path, out: Path, cell: str, table: str = "cell_rise") -> Path:
    """A copy of the Liberty with one delay of `cell` halved: the planted fault."""
    lib = read(liberty)
    g = next(c for c in lib.get_groups("cell") if c.args[0] == cell)
    _, t = first_arc(g)
    tab = t.get_groups(table)[0]
    vals = tab.get_array("values")
    vals[POINT] = vals[POINT] / 2
    from liberty.types import EscapedString
    tab["values"] = [EscapedString(", ".join(f"{v:.6g}" for v in row)) for row in vals]
    Path(out).write_text(str(lib))
    return Path(out)
