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


def run(liberty: Path, nets: dict, corner: C.Corner, work: Path, names=None) -> list[tuple]:
    """Rows (cell, what, table, simulated, error); an error above TOLERANCE fails."""
    lib = read(liberty)
    groups = {g.args[0]: g for g in lib.get_groups("cell")}
    names = names or [n for n in L.names() if n in groups]
    deck = LoopDeck(corner, "redly one-arc re-simulation")
    plan = []
    for n in names:
        spec = L.lookup(n)
        g = groups[n]
        pin, t = first_arc(g)
        if t is None:
            continue
        arc = next(a for a in logic.arcs(spec)
                   if a[0] == t["related_pin"].value and a[1] == pin.args[0]
                   and logic.when(a[3])[0] == (t["when"].value if t["when"] else ""))
        slews = [float(x) for x in t.get_groups("cell_rise")[0]["index_1"][0].value.split(",")]
        loads = [float(x) for x in t.get_groups("cell_rise")[0]["index_2"][0].value.split(",")]
        si, li = POINT
        sub = LoopDeck(corner)
        sub.netlist(n, nets[n])
        nldm.test_circuit(sub, n, spec)
        keys = nldm.edge_step(sub, spec, *arc, slews[si], loads[li],
                              nldm.settle_ns(slews[si], loads[li], spec.drive, corner.vdd))
        plan.append((n, spec, t, sub, arc))
    rows = []
    for n, spec, t, sub, arc in plan:
        res = sub.run(Path(work) / "resim" / corner.name / f"{n}.sp")[0]
        first = "fall" if arc[2] == "negative_unate" else "rise"
        got = {f"cell_{first}": res["d1"] * 1e9, f"{first}_transition": res["s1"] * 1e9}
        second = "rise" if first == "fall" else "fall"
        got.update({f"cell_{second}": res["d2"] * 1e9, f"{second}_transition": res["s2"] * 1e9})
        for table in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
            v = t.get_groups(table)[0].get_array("values")[POINT]
            err = abs(got[table] - v) / max(abs(v), 1e-6)
            rows.append((n, f"{arc[0]}->{arc[1]}" + (f" when {t['when'].value}" if t["when"] else ""),
                         table, float(v), got[table], err))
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
