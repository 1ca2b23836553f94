"""Re-simulate one arc of every cell and hold it against its Liberty table
entry: the committed Liberty must still be what the cells do."""
from __future__ import annotations

import re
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


TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


def timing_of(cell_group, pin: str, related: str, when: str | None = None) -> dict | None:
    """The delay tables of `pin` related to `related` (and with this `when`),
    {table name: table group}: an arc may spread its edges over several
    timing groups (a pulse's opening and closing arcs)."""
    out = {}
    for p in cell_group.get_groups("pin"):
        if p.args[0] != pin:
            continue
        for t in p.get_groups("timing"):
            if t["related_pin"].value == related and (when is None or (t["when"].value if t["when"] else "") == when):
                out.update({k: t.get_groups(k)[0] for k in TABLES if t.get_groups(k)})
                out.setdefault("when", t["when"].value if t["when"] else "")
    return out or None


def _tables(t) -> dict:
    """{table name: table group} of a timing group or of timing_of's merge."""
    return t if isinstance(t, dict) else {k: t.get_groups(k)[0] for k in TABLES if t.get_groups(k)}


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
        return "CLK->P when " + t["when"], t, deck, lambda r: pulse.tables_of("P", r)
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
    tab = next(iter(_tables(t).values()))
    return [float(x) for x in tab[f"index_{k}"][0].value.split(",")]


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
        for table, tab in _tables(t).items():
            if table not in TABLES:
                continue
            v = tab.get_array("values")[POINT]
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


# --- every code of a trim cell ---------------------------------------------------------
def code_of(when: str) -> int:
    """The trim code a `when` names (T0&!T1 -> 1); other inputs ignored."""
    return sum(1 << int(t[1:]) for t in when.replace(" ", "").split("&") if re.fullmatch(r"T\d+", t))


def _trim_tables(spec, g) -> dict:
    """{(out, table): {code: timing group}} of a trim cell's per-code arcs, for the
    tables that carry the trim: both edges of a delay cell, the closing edge of
    a pulse (P falls, PN rises)."""
    tables = {"dlytrim": (("X", "cell_rise"), ("X", "cell_fall")),
              "pulsegen": (("P", "cell_fall"), ("PN", "cell_rise"))}
    fam = next((f for f in tables if spec.family.startswith(f)), None)
    out = {}
    if fam is None:
        return out
    for pin in g.get_groups("pin"):
        for t in pin.get_groups("timing"):
            if not t["when"]:
                continue
            for o, table in tables[fam]:
                if pin.args[0] == o and t.get_groups(table):
                    out.setdefault((o, table), {})[code_of(t["when"].value)] = t
    return out


def monotonic(liberty: Path, names=None) -> list[str]:
    """Problems: a trim cell whose delay (or pulse closing time) does not rise
    strictly with the code at some table point."""
    lib = read(liberty)
    probs = []
    for g in lib.get_groups("cell"):
        n = g.args[0]
        if names and n not in names or n not in L.SPECS:
            continue
        for (o, table), by_code in _trim_tables(L.lookup(n), g).items():
            codes = sorted(by_code)
            vals = [by_code[c].get_groups(table)[0].get_array("values") for c in codes]
            for i in range(len(vals[0])):
                for j in range(len(vals[0][i])):
                    seq = [float(v[i][j]) for v in vals]
                    if any(b <= a for a, b in zip(seq, seq[1:])):
                        probs.append(f"{n.split('__')[1]} {o} {table}[{i}][{j}] by code: "
                                     + " / ".join(f"{x:.4f}" for x in seq))
    return probs


def every_code(liberty: Path, nets: dict, corner: C.Corner, work: Path, names=None) -> list[tuple]:
    """Each code of each trim cell re-simulated at POINT on the single-edge
    bench: rows (cell, arc, table, liberty, simulated, error / half an LSB)."""
    from . import pulse
    lib = read(liberty)
    rows = []
    for g in lib.get_groups("cell"):
        n = g.args[0]
        if names and n not in names or n not in L.SPECS:
            continue
        spec = L.lookup(n)
        tabs = _trim_tables(spec, g)
        if not tabs:
            continue
        si, li = POINT
        deck = LoopDeck(corner, f"redly every-code re-simulation of {n}")
        deck.netlist(n, nets[n])
        bits = [p for p in spec.inputs if p.startswith("T")]
        codes = sorted(next(iter(tabs.values())))
        any_t = next(iter(next(iter(tabs.values())).values()))
        s, c = _index(any_t, 1)[si], _index(any_t, 2)[li]
        if spec.family.startswith("pulsegen"):
            pulse.test_circuit(deck, spec)
            for code in codes:
                pulse.edge_step(deck, spec, code, "P", s, c)
        else:
            nldm.test_circuit(deck, n, spec)
            arc = next(a for a in logic.arcs(spec) if a[0] == "A")
            for code in codes:
                side = {b: (code >> k) & 1 for k, b in enumerate(bits)}
                nldm.edge_step(deck, spec, "A", arc[1], arc[2], side, s, c,
                               nldm.settle_ns(s, c, spec.drive, corner.vdd))
        res = deck.run(Path(work) / "resim" / corner.name / f"codes_{n}.sp")
        for (o, table), by_code in tabs.items():
            seq = [float(by_code[k].get_groups(table)[0].get_array("values")[si][li]) for k in codes]
            half = (seq[-1] - seq[0]) / (len(seq) - 1) / 2
            for k, r in zip(codes, res):
                if spec.family.startswith("pulsegen"):
                    got = pulse.tables_of("P", r)["cell_fall"] if o == "P" else None
                    if got is None:
                        continue
                else:
                    got = (r["d1"] if table == "cell_rise" else r["d2"]) * 1e9
                rows.append((n, f"A->{o} code {k}" if o == "X" else f"CLK->{o} code {k}", table, seq[k],
                             got, abs(got - seq[k]) / half if half > 0 else float("inf")))
    return rows
