"""The logic family beside its sky130_fd_sc_hd namesakes (issue 14), on one bench.

As in compare.py: both cells of every pair are extracted by Magic in the same
way (ours from our GDS, the kit's from the kit's GDS) and sit in the same
test circuit, on the same ideal ramp; every pair of a corner is simulated in
one ngspice session.  Per input pin, the other inputs are held at the first
state that lets it toggle the output (redly.logic.arcs), the same state for
both cells.  Each cell drives its own FO4 load: four times its own
capacitance on that pin.  `geomeans` reads the two figures of issue 14 back
from the report, for the figures list.
"""
from __future__ import annotations

import math
import re
import sys
import time
from pathlib import Path

from .. import kit, logic, template as T
from .. import library as L
from ..families import gates
from ..reports import hd_sizes, lef_sizes
from . import corners as C, pex
from .bench import LoopDeck, leakage_nw
from .compare import HD, SLEW, T1

# The kit names its AND-OR-invert cells by their first stage (a21oi: a 2-input
# AND into a 3-input OR, inverted); same function, same pins as ours.
KIT_NAME = {"aoi21": "a21oi", "oai21": "o21ai", "aoi22": "a22oi", "oai22": "o22ai"}
CAP_LOAD = 0.001        # pF on the output while a pin's capacitance is measured (compare.py's first load)
FANOUT = 4
# ns per output edge at 1.8 V (scaled as 1/VDD^2): at 2 ns nor4_1's rising output, four pfets
# in series, was still 9 mV under VDD; every window is checked to end settled (SETTLED)
WINDOW = 4.0
SETTLED = 0.002         # of VDD: an output this close to its rail when its window closes has settled
TARGETS = {"area": 0.90, "fo4": 1.0}
REPORT = "compare_logic.md"


class Pair:
    """One of our cells, its kit namesake, and the arc each input is timed on."""

    def __init__(self, spec, kit_cell: str):
        self.spec, self.ours, self.kit = spec, spec.name, kit_cell
        self.short = spec.name.split("__", 1)[1]
        self.kit_short = kit_cell.split("__", 1)[1]
        # (pin, out) -> (sense, side state): the first sensitising state of each, in binary order
        self.arcs: dict[tuple[str, str], tuple[str, dict]] = {}
        for pin, out, sense, side in logic.arcs(spec):
            self.arcs.setdefault((pin, out), (sense, side))

    def duts(self):
        """(tag, netlist cell) of both cells; the tag names their nets and measurements."""
        return (f"o_{self.short}", self.ours), (f"k_{self.kit_short}", self.kit)


def _kit_function(lib_text: str, cell: str, out: str) -> str | None:
    """The kit's Liberty function of `cell`'s pin `out`, in our syntax (~ for !)."""
    i = lib_text.find(f'cell ("{cell}")')
    if i < 0:
        return None
    block = lib_text[i:lib_text.find('cell ("', i + 1)]
    m = re.search(rf'pin \("{out}"\).*?function : "([^"]*)"', block, re.S)
    return m.group(1).replace("!", "~") if m else None


def pairs() -> tuple[list[Pair], list[str]]:
    """Every drawn logic-family cell with a kit namesake of the same function;
    and why each of the others is left out."""
    import klayout.db as kdb
    layout = kdb.Layout()
    layout.read(str(kit.HD_GDS))
    in_gds = {c.name for c in layout.each_cell()}
    lib_text = (kit.HD / "lib" / "sky130_fd_sc_hd__tt_025C_1v80.lib").read_text()
    found, skipped = [], []
    for name in L.names():
        spec = L.SPECS[name]
        if spec.family not in gates.TABLE:
            continue
        kit_cell = f"{HD}{KIT_NAME.get(spec.family, spec.family)}_{spec.drive}"
        short = name.split("__", 1)[1]
        if kit_cell not in in_gds:
            skipped.append(f"{short}: no {kit_cell} in the kit's GDS")
            continue
        # the kit's function, read from its tt Liberty, must equal ours in every input state
        differs = []
        for out, expr in spec.function.items():
            theirs = _kit_function(lib_text, kit_cell, out)
            if theirs is None or any(logic.evaluate(logic.parse(expr), s) != logic.evaluate(logic.parse(theirs), s)
                                     for s in logic.states(spec.inputs)):
                differs.append(f"{out} = {theirs}")
        if differs:
            skipped.append(f"{short}: {kit_cell} computes {', '.join(differs)}, not {spec.function}")
            continue
        found.append(Pair(spec, kit_cell))
    return found, skipped


def extract(out: Path, ps: list[Pair], jobs: int = 2) -> dict[str, Path]:
    """Parasitic netlists of both sides, `jobs` Magic sessions at a time (the
    kit's cells each read the whole kit GDS: two seconds a cell, once: pex keeps them)."""
    from .run import ours
    nets = ours(out, [p.ours for p in ps], jobs=jobs)
    theirs = pex.extract(kit.HD_GDS, [p.kit for p in ps], Path(out) / "char" / "pex_hd", tag="hd", jobs=jobs)
    for p in theirs.values():
        p.write_text(pex.poly_resistors_as_r(p.read_text()))
    return {**nets, **theirs}


def _drive(vdd: float, p: Pair, tag: str, pin=None, levels=None) -> dict:
    """Parameters of a cell's input sources: `pin` (if any) on the ramp, the
    others at their `levels` (0 or 1); its loads back to CAP_LOAD."""
    out = {f"cl_{tag}_{o}".lower(): CAP_LOAD * 1e-12 for o in p.spec.outputs}
    for q in p.spec.inputs:
        ramp = q == pin
        out[f"g_{tag}_{q}".lower()] = 1.0 if ramp else 0.0
        out[f"b_{tag}_{q}".lower()] = 0.0 if ramp else vdd * (levels or {}).get(q, 0)
    return out


def circuit(corner: C.Corner, group: list[Pair], nets: dict, w: float):
    """One test circuit for pairs of one shape (as many inputs, as many arcs).
    Each cell input is its own source (gain g times the shared ramp `in`, plus
    an offset b), so one transient toggles one pin of every cell at once, each
    cell with its own side state.  Step j toggles each cell's j-th arc twice:
    first into CAP_LOAD for the pin's charge, from which ngspice itself sets
    the FO4 load (alterparam), then into that load for delay and energy.
    Returns the deck, its (tag, pair) and the plan of its steps."""
    deck = LoopDeck(corner, "redly logic family beside sky130_fd_sc_hd")
    vdd, h = corner.vdd, corner.vdd / 2
    t2 = T1 + w
    r = SLEW / 1.2          # half the full-swing ramp of a 20-80 % slew
    deck.line(f"Vin in 0 PWL(0 0 {T1 - r:.4g}n 0 {T1 + r:.4g}n {vdd} {t2 - r:.4g}n {vdd} {t2 + r:.4g}n 0)")
    duts = []
    for p in group:
        for tag, cell in p.duts():
            deck.netlist(cell, nets[cell])
            conns = {"VPWR": f"vp_{tag}", "VPB": f"vp_{tag}", "VGND": "0", "VNB": "0"}
            for pin in p.spec.inputs:
                n = f"{tag}_{pin}".lower()
                deck.line(f"E_{n} e_{n} 0 in 0 {{g_{n}}}")
                deck.line(f"Vi_{n} i_{n} e_{n} DC {{b_{n}}}")     # its current: the pin's charge
                conns[pin] = f"i_{n}"
            for o in p.spec.outputs:
                conns[o] = f"y_{tag}_{o}".lower()
                deck.line(f"C_{tag}_{o} y_{tag}_{o} 0 {{cl_{tag}_{o}}}".lower())
            for port in deck.ports(cell):
                conns.setdefault(port, f"nc_{tag}_{port}".lower())
            deck.dut(cell, conns, name=f"X{tag}")
            deck.line(f"Vvp_{tag} vp_{tag} 0 DC {vdd}")
            deck.params.update(_drive(vdd, p, tag))
            duts.append((tag, p))
    plan = []
    for j in range(len(group[0].arcs)):
        params, cap, fo4 = {}, ([], []), ([], [])
        for tag, p in duts:
            (pin, out), (sense, side) = list(p.arcs.items())[j]
            params.update(_drive(vdd, p, tag, pin, side))
            n, y = f"{tag}_{pin}".lower(), f"y_{tag}_{out}".lower()
            cap[0].extend([f"meas tran qr_{tag} INTEG i(vi_{n}) FROM={T1 - SLEW:.4g}n TO={t2 - SLEW:.4g}n",
                           f"meas tran qf_{tag} INTEG i(vi_{n}) FROM={t2 - SLEW:.4g}n TO={t2 + w - SLEW:.4g}n",
                           # the pin's capacitance is the mean charge of its two edges over VDD
                           f"let fo4_{tag} = {FANOUT / 2} * (abs(qr_{tag}) + abs(qf_{tag})) / {vdd}",
                           f"alterparam cl_{tag}_{out.lower()} = $&fo4_{tag}"])
            cap[1].extend([f"qr_{tag}", f"qf_{tag}", f"fo4_{tag}"])
            edges = ("FALL", "RISE") if sense == "negative_unate" else ("RISE", "FALL")
            for k, (tin, d, a) in enumerate((("RISE", edges[0], T1), ("FALL", edges[1], t2)), 1):
                td = f"TD={a - SLEW:.4g}n"
                fo4[0].extend([f"meas tran d{k}_{tag} TRIG v(in) VAL={h} {tin}=1 {td} TARG v({y}) VAL={h} {d}=1 {td}",
                               f"meas tran e{k}_{tag} INTEG i(vvp_{tag}) FROM={a - SLEW:.4g}n TO={a + w - SLEW:.4g}n",
                               f"meas tran v{k}_{tag} FIND v({y}) AT={a + w - SLEW:.4g}n"])
                fo4[1].extend([f"d{k}_{tag}", f"e{k}_{tag}", f"v{k}_{tag}"])
        deck.step(params, f"tran {t2 + w:.4g}", *cap)
        deck.step({}, f"tran {t2 + w:.4g}", *fo4)        # same inputs; loads set by the step before
        plan += [("cap", j), ("fo4", j)]
    # leakage: every cell in each of its input states (in binary order of its own pins)
    for s in range(2 ** len(group[0].spec.inputs)):
        params = {}
        for tag, p in duts:
            params.update(_drive(vdd, p, tag, levels=list(logic.states(p.spec.inputs))[s]))
        deck.step(params, "op", [f"let lk_{tag} = i(vvp_{tag})" for tag, _ in duts], [f"lk_{tag}" for tag, _ in duts])
        plan.append(("leak", s))
    return deck, duts, plan


def bench(corner: C.Corner, ps: list[Pair], nets: dict, work: Path) -> dict:
    """Every pair at one corner, in one ngspice session: a circuit per shape
    of cell (as many inputs, as many arcs), one after the other.  In one
    circuit of all 118 cells every time step solved every cell, through the
    union of all their edges and tails (4.7 min at tt, now 70 s); a shape's
    cells all toggle in every step, and a circuit sees no other shape's
    edges.  Returns collect()'s figures of every DUT tag."""
    w = WINDOW * (1.8 / corner.vdd) ** 2
    shapes: dict[tuple, list[Pair]] = {}
    for p in ps:
        shapes.setdefault((len(p.spec.inputs), len(p.arcs)), []).append(p)
    built = [circuit(corner, group, nets, w) for _, group in sorted(shapes.items())]
    decks = [deck for deck, _, _ in built]
    res = decks[0].run(Path(work) / "compare" / f"compare_logic_{corner.name}.sp", then=decks[1:])
    out, k = {}, 0
    for deck, duts, plan in built:
        out.update(collect(corner, duts, plan, res[k:k + len(plan)], w))
        k += len(plan)
    return out


def collect(corner: C.Corner, duts, plan, res, w: float) -> dict:
    """Per DUT tag: {"pins": {(pin, out): cin fF, load fF, rise/fall ns, energy fJ}, "leak_nW"}."""
    vdd = corner.vdd
    out = {tag: {"pins": {}, "leak": []} for tag, _ in duts}
    for (kind, j), r in zip(plan, res):
        for tag, p in duts:
            f = out[tag]
            if kind == "leak":
                f["leak"].append(leakage_nw(r[f"lk_{tag}"], vdd))
                continue
            arc = list(p.arcs)[j]
            sense = p.arcs[arc][0]
            if kind == "cap":
                f["pins"][arc] = {"cin": (abs(r[f"qr_{tag}"]) + abs(r[f"qf_{tag}"])) / 2 / vdd * 1e15,
                                  "load": r[f"fo4_{tag}"] * 1e15}
                continue
            x = f["pins"][arc]
            first, second = ("fall", "rise") if sense == "negative_unate" else ("rise", "fall")
            for k, edge in ((1, first), (2, second)):
                rail = vdd if edge == "rise" else 0.0
                if abs(r[f"v{k}_{tag}"] - rail) > SETTLED * vdd:
                    raise kit.ToolError(f"{tag} {arc} at {corner.name}: the {edge} had not settled when its "
                                        f"{w:.2f} ns window closed ({r[f'v{k}_{tag}']:.3f} V): widen WINDOW")
                x[edge] = r[f"d{k}_{tag}"] * 1e9
                x[f"e_{edge}"] = -r[f"e{k}_{tag}"] * vdd * 1e15
            # supply energy per output transition, mean of rise and fall, the load's charge included
            x["energy"] = (x["e_rise"] + x["e_fall"]) / 2
            if x["energy"] <= 0 or x["cin"] <= 0:
                raise kit.ToolError(f"{tag} {arc} at {corner.name}: energy {x['energy']:.3g} fJ, pin "
                                    f"capacitance {x['cin']:.3g} fF: not a cell switching its load")
    for f in out.values():
        leak = f.pop("leak")
        f["leak_nW"] = sum(leak) / len(leak)          # mean over every input state
    return out


def _geomean(xs) -> float:
    xs = list(xs)
    return math.exp(sum(math.log(x) for x in xs) / len(xs))


def _pair_text(a: float, b: float, fmt: str = ".2f") -> str:
    """'ours / kit (ratio)'; no ratio where the kit's figure is nothing (leakage under abstol)."""
    return f"{a:{fmt}} / {b:{fmt}}" + (f" ({a / b:.2f})" if b > 0 and a > 0 else "")


def figures(p: Pair, res: dict) -> dict:
    """One pair's ratios (ours / kit) at one corner."""
    o, k = (res[tag] for tag, _ in p.duts())
    delays = {(pin, out, e): o["pins"][(pin, out)][e] / k["pins"][(pin, out)][e]
              for (pin, out) in p.arcs for e in ("rise", "fall")}
    worst = max(delays, key=delays.get)
    return {"cin": _geomean(o["pins"][a]["cin"] / k["pins"][a]["cin"] for a in p.arcs),
            "fo4": _geomean(delays.values()), "worst": (worst, delays[worst]),
            "energy": _geomean(o["pins"][a]["energy"] / k["pins"][a]["energy"] for a in p.arcs),
            "leak": o["leak_nW"] / k["leak_nW"] if o["leak_nW"] > 0 and k["leak_nW"] > 0 else None}


def areas(p: Pair, hd: dict) -> tuple[float, float]:
    w, h = hd[p.kit_short]
    return L.build(p.ours).width * T.HEIGHT, w * h


def report(ps: list[Pair], skipped: list[str], results: dict) -> str:
    hd = hd_sizes()
    area = _geomean(a / b for a, b in (areas(p, hd) for p in ps))
    per = {c: {p.short: figures(p, res) for p in ps} for c, res in results.items()}
    lines = ["# The logic family beside sky130_fd_sc_hd", "",
             "Each of our logic-family cells beside its sky130_fd_sc_hd namesake (the kit names aoi21, "
             "oai21, aoi22 and oai22 a21oi, o21ai, a22oi and o22ai; the function of every pair is checked "
             "equal against the kit's tt Liberty), both extracted by Magic with parasitics (ours from our "
             "GDS, the kit's from `sky130_fd_sc_hd.gds`), side by side in one test circuit (one per shape "
             "of cell), all in one ngspice session per corner.  Each input pin in turn rises and falls "
             f"through a {SLEW} ns (20-80 %) ramp, the other inputs at the first state (in binary order) "
             "in which the pin toggles the output, the same state for both cells.  Input capacitance: "
             f"the charge the pin draws over its rising and its falling edge (mean) over VDD, with "
             f"{CAP_LOAD * 1e3:g} fF on the output.  FO4: "
             f"each cell drives {FANOUT} times its own capacitance on that pin; delay 50-50 % of the "
             "output's rising and falling edge.  Energy: supply energy per output transition at that "
             "load (mean of rise and fall, the load's charge included).  Leakage: the mean over every "
             f"input state.  Ratios are ours / kit; area is our cell's width times our {T.HEIGHT} um "
             "rows against the kit's LEF size (2.72 um rows).", "",
             "Made by `make compare-logic` (`redly compare --logic`).", "",
             "## Summary", "",
             f"- cells compared: {len(ps)}" + (f"; left out: {'; '.join(skipped)}" if skipped else ""),
             f"- not drawn yet, so not compared: {', '.join(gates.UNWIRED)}",
             f"- drawn but held out of the library (characterisation time), so not compared: "
             f"{', '.join(gates.DEFERRED)}",
             f"- geomean area ratio: {area:.3f}x (target <= {TARGETS['area']:.2f}x): "
             + ("met" if area <= TARGETS["area"] else "not met")]
    for c, f in per.items():
        fo4 = _geomean(x["fo4"] for x in f.values())
        lines.append(f"- geomean FO4 delay ratio at {c}: {fo4:.3f}x (target <= {TARGETS['fo4']:.2f}x): "
                     + ("met" if fo4 <= TARGETS["fo4"] else "not met"))
    lines += ["", "A cell's FO4 ratio is the geomean over its pins and both output edges; the family's, "
              "the geomean over cells, each counting once (as for area).", ""]
    for c, res in results.items():
        lines += [f"## {c}", "",
                  "| cell | kit | area ratio | Cin ratio | FO4 delay ratio | worst FO4 (pin edge) | "
                  "energy ratio | leakage ratio |", "|---|---|---|---|---|---|---|---|"]
        for p in ps:
            f = per[c][p.short]
            (pin, out, edge), wr = f["worst"]
            a, b = areas(p, hd)
            lines.append(f"| {p.short} | {p.kit_short} | {a / b:.2f} | {f['cin']:.2f} | {f['fo4']:.2f} | "
                         f"{wr:.2f} ({pin} {edge}) | {f['energy']:.2f} | "
                         + (f"{f['leak']:.2f} |" if f["leak"] else "- |"))
        lines.append("")
        for p in ps:
            o, k = (res[tag] for tag, _ in p.duts())
            a, b = areas(p, hd)
            lines += [f"### {p.short} / {p.kit_short} at {c}", "",
                      f"Area {_pair_text(a, b)} um^2; leakage {_pair_text(o['leak_nW'], k['leak_nW'], '.4f')} nW "
                      f"(mean of {2 ** len(p.spec.inputs)} input states).", "",
                      "| pin | output | other inputs | Cin fF | FO4 load fF | FO4 rise ns | FO4 fall ns | energy fJ |",
                      "|---|---|---|---|---|---|---|---|"]
            for (pin, out), (sense, side) in p.arcs.items():
                x, y = o["pins"][(pin, out)], k["pins"][(pin, out)]
                state = " ".join(f"{n}={v}" for n, v in side.items()) or "-"
                lines.append(f"| {pin} | {out} | {state} | {_pair_text(x['cin'], y['cin'])} | "
                             f"{_pair_text(x['load'], y['load'], '.1f')} | {_pair_text(x['rise'], y['rise'], '.4f')} | "
                             f"{_pair_text(x['fall'], y['fall'], '.4f')} | {_pair_text(x['energy'], y['energy'])} |")
            lines.append("")
    return "\n".join(lines)


def geomeans(reports: Path = Path("reports"), corner: str = "tt_025C_1v80") -> tuple[float, float]:
    """(geomean area ratio, geomean FO4 delay ratio at `corner`) from the
    written report, for the figures list."""
    from ..targets import ReportError
    path = Path(reports) / REPORT
    if not path.exists():
        raise ReportError(f"{path} is missing: run `make compare-logic`")
    text = path.read_text()
    area = re.search(r"^- geomean area ratio: ([\d.]+)x", text, re.M)
    fo4 = re.search(rf"^- geomean FO4 delay ratio at {re.escape(corner)}: ([\d.]+)x", text, re.M)
    if not (area and fo4):
        raise ReportError(f"{path} has no geomean line (area, or FO4 at {corner}): run `make compare-logic`")
    return float(area.group(1)), float(fo4.group(1))


def run(out: Path, corner_names=("tt", "ss"), report_dir: Path = Path("reports"), jobs: int = 2) -> str:
    """Extract, simulate every corner (its own session, `jobs` at a time), write the report."""
    from concurrent.futures import ThreadPoolExecutor
    from ..files import write_text
    t0 = time.time()
    ps, skipped = pairs()
    # our area is the generator's width, our netlist the built GDS's: the two must be one layout
    built = lef_sizes(Path(out) / "lib" / f"{T.LIB}.lef")
    stale = [p.short for p in ps if abs(built.get(p.short, (0.0,))[0] - L.build(p.ours).width) > 1e-6]
    if stale:
        raise kit.ToolError(f"{out}/lib differs from the generator in the width of {', '.join(stale[:4])}"
                            f"{' ...' if len(stale) > 4 else ''}: run 'redly build' first")
    nets = extract(Path(out), ps, jobs)
    print(f"[compare-logic] {len(ps)} pairs extracted in {time.time() - t0:.0f} s", file=sys.stderr, flush=True)
    corners = [C.get(c) for c in corner_names]

    def one(c):
        t = time.time()
        r = bench(c, ps, nets, Path(out) / "char")
        print(f"[compare-logic] {c.name}: {time.time() - t:.0f} s", file=sys.stderr, flush=True)
        return r

    with ThreadPoolExecutor(min(jobs, len(corners))) as ex:
        results = dict(zip((c.name for c in corners), ex.map(one, corners)))
    text = report(ps, skipped, results)
    write_text(Path(report_dir) / REPORT, text + "\n")
    return text
