"""NLDM tables, pin capacitance, internal energy and leakage per state, from
one ngspice session per corner on the extracted netlists.

Each table point is its own test circuit: the cell, an ideal ramp on the
switching input (20-80 % slew as the table index), side inputs tied, an
ideal load capacitor, its own supply source for the energy.  The input rises
at T1 and falls at T2, so one circuit gives both output edges.
"""
from __future__ import annotations

import json
from dataclasses import dataclass
from pathlib import Path

from .. import logic
from ..kit import ToolError
from .bench import LoopDeck, leakage_nw
from .corners import Corner

# 5 x 5, the size the issue asks for at least: each point of every trim code is a
# transient, and the full re-characterisation of three corners runs in CI
SLEWS = (0.01, 0.05, 0.2, 0.6, 1.5)                       # ns, 20-80 %
LOADS_X1 = (0.0005, 0.004, 0.02, 0.07, 0.2)               # pF for drive 1, scaled with drive
T1 = 0.5                                                  # ns


def loads_for(spec) -> tuple[float, ...]:
    scale = max(1, spec.drive) if spec.kind == "logic" else 1
    return tuple(round(c * scale, 6) for c in LOADS_X1)


def settle_ns(slew: float, load_pf: float, drive: int, vdd: float) -> float:
    """Time after an input edge by which the output has surely settled: the
    first release's generous window (at 0.2 pF on drive 1, 24 ns at tt).
    The single-edge benches still use it, and the characterisation bench
    takes its step bound from it (edge_seq)."""
    return 1.5 + slew / 0.6 + 120.0 * load_pf / max(1, drive) * (1.8 / vdd) ** 2


SETTLED = 0.002      # of VDD: an output this close to its rail has settled


def window_ns(spec, slew: float, load_pf: float, vdd: float) -> float:
    """The characterisation bench's window for one edge, from one slew
    before its 50 % point: the input ramp, the cell's own delay (`settle`
    ns at 1.8 V, its spec's, 0.4 unless set) and seven time constants of
    the output on the load (the heaviest 20-80 % transition of drive 1 is
    18 ns/pF at ss_100C_1v40, a time constant 13 ns/pF: 91 ns/pF, here 116
    at 1.40 V), times the output stage's deepest series stack (`stack`, a
    gate's spec).  Most of a transient's time points lay in the quiet ends of
    the first release's windows, three to six times these; every window is
    checked to end settled (SETTLED), so one too short fails, not shifts."""
    low = (1.8 / vdd) ** 2
    rc = 70.0 * load_pf * spec.params.get("stack", 1) / max(1, spec.drive)
    return spec.params.get("settle", 0.4) * low + 1.9 * slew + rc * low


def _wired(deck: LoopDeck, cell: str, spec, source) -> None:
    """The cell on its own supply, input p on the source line `source(p)`
    (levels {p}_a and {p}_b), a load capacitor {cl_<o>} on every output."""
    conns = {"VPWR": "vp", "VPB": "vp", "VGND": "0", "VNB": "0"}
    for p in spec.inputs:
        conns[p] = f"i_{p}"
        deck.params[f"{p}_a"] = 0.0
        deck.params[f"{p}_b"] = 0.0
        deck.line(source(p))
    for o in spec.outputs:
        conns[o] = f"o_{o}"
        deck.params[f"cl_{o}"] = 1e-15
        deck.line(f"C{o} o_{o} 0 {{cl_{o}}}")
    for p in deck.ports(cell):
        conns.setdefault(p, f"nc_{p}")
    deck.dut(cell, conns)
    deck.line(f"Vvp vp 0 {deck.vdd}")


def test_circuit(deck: LoopDeck, cell: str, spec) -> None:
    """The cell on its own supply with a ramp source on every input and a
    load capacitor on every output, all set per step by parameters."""
    _wired(deck, cell, spec, lambda p: f"V{p} i_{p} 0 PWL(0 {{{p}_a}} {{t1-slew/1.2}} {{{p}_a}} "
                                       f"{{t1+slew/1.2}} {{{p}_b}} {{t2-slew/1.2}} {{{p}_b}} {{t2+slew/1.2}} {{{p}_a}})")
    deck.params.update(slew=1e-11, t1=T1 * 1e-9, t2=10e-9)


def edge_step(deck: LoopDeck, spec, pin, out, sense, side, slew, load, w) -> list[str]:
    """One step: `pin` rises at T1 and falls at T1 + w; both output edges
    measured.  Returns the keys."""
    vdd = deck.vdd
    params = {"slew": slew * 1e-9, "t2": (T1 + w) * 1e-9}
    for p in spec.inputs:
        lvl = vdd * side.get(p, 0)
        params[f"{p}_a"], params[f"{p}_b"] = (0.0, vdd) if p == pin else (lvl, lvl)
    for o in spec.outputs:
        params[f"cl_{o}"] = load * 1e-12 if o == out else 1e-15
    h, lo, hi = 0.5 * vdd, 0.2 * vdd, 0.8 * vdd
    first = "fall" if sense == "negative_unate" else "rise"
    second = "rise" if first == "fall" else "fall"
    ms = []
    t2 = T1 + w
    for k, (edge, tin, a, b) in enumerate(((first, "RISE", T1, t2), (second, "FALL", t2, t2 + w)), 1):
        d = "RISE" if edge == "rise" else "FALL"
        x, y = (lo, hi) if edge == "rise" else (hi, lo)
        win = f"FROM={a - slew:.4g}n TO={b - slew:.4g}n"
        ms += [f"meas tran d{k} TRIG v(i_{pin}) VAL={h} {tin}=1 TARG v(o_{out}) VAL={h} {d}=1",
               f"meas tran s{k} TRIG v(o_{out}) VAL={x} {d}=1 TARG v(o_{out}) VAL={y} {d}=1",
               f"meas tran e{k} INTEG i(vvp) {win}",
               f"meas tran q{k} INTEG i(V{pin}) {win}"]
    keys = [f"{m}{k}" for k in (1, 2) for m in "dseq"]
    deck.step(params, f"tran {T1 + 2 * w}", ms, keys)
    return keys


# --- the characterisation bench: the five slews of a table row in one transient ----------
#
# A step holds one arc at one load: the switching input rises and falls once
# per slew, one slew after the other, each pair of edges in a window long
# enough for the output to settle (settle_ns) before the next begins.  One
# reset and one operating point serve five table points; the resim check
# holds the tables against the single-edge bench above.
N_SEQ = len(SLEWS)


def seq_circuit(deck: LoopDeck, cell: str, spec) -> None:
    """The cell on its own supply; every input a PWL source of N_SEQ pulses
    from {p}_a to {p}_b (shared times tr{k}/tf{k} and ramps sl{k}), a load
    capacitor on every output; all set per step by parameters."""
    far = {}
    for k in range(N_SEQ):
        far.update({f"sl{k}": 1e-11, f"tr{k}": 1e-6 * (2 * k + 1), f"tf{k}": 1e-6 * (2 * k + 2)})

    def source(p):
        pts = [f"0 {{{p}_a}}"]
        for k in range(N_SEQ):
            pts += [f"{{tr{k}-sl{k}/1.2}} {{{p}_a}}", f"{{tr{k}+sl{k}/1.2}} {{{p}_b}}",
                    f"{{tf{k}-sl{k}/1.2}} {{{p}_b}}", f"{{tf{k}+sl{k}/1.2}} {{{p}_a}}"]
        return f"V{p} i_{p} 0 PWL(" + " ".join(pts) + ")"
    _wired(deck, cell, spec, source)
    deck.params.update(far)
    deck.seq_far = far


def edge_seq(deck: LoopDeck, spec, pin, out, sense, side, load, drive: int) -> list[str]:
    """One step: `pin` pulses once per slew of SLEWS, in turn; both output
    edges of each measured.  Keys: d/s/e/q, edge 1 or 2, `_` slew index."""
    vdd = deck.vdd
    params = dict(deck.seq_far)
    for p in spec.inputs:
        lvl = vdd * side.get(p, 0)
        params[f"{p}_a"], params[f"{p}_b"] = (0.0, vdd) if p == pin else (lvl, lvl)
    for o in spec.outputs:
        params[f"cl_{o}"] = load * 1e-12 if o == out else 1e-15
    h, lo, hi = 0.5 * vdd, 0.2 * vdd, 0.8 * vdd
    first = "fall" if sense == "negative_unate" else "rise"
    second = "rise" if first == "fall" else "fall"
    ms, keys = [], []
    t = T1
    # the step bound of the shortest single-edge run (T1 + both edges) of the first
    # bench: the steps through every edge are the ones they always were
    shortest = T1 + 2 * min(settle_ns(sl, load, drive, vdd) for sl in SLEWS)
    for si, slew in enumerate(SLEWS):
        w = window_ns(spec, slew, load, vdd)
        params.update({f"sl{si}": slew * 1e-9, f"tr{si}": t * 1e-9, f"tf{si}": (t + w) * 1e-9})
        for k, (edge, tin, a, b) in enumerate(((first, "RISE", t, t + w), (second, "FALL", t + w, t + 2 * w)), 1):
            d = "RISE" if edge == "rise" else "FALL"
            x, y = (lo, hi) if edge == "rise" else (hi, lo)
            td = f"TD={a - slew:.6g}n"
            win = f"FROM={a - slew:.6g}n TO={b - slew:.6g}n"
            ms += [f"meas tran d{k}_{si} TRIG v(i_{pin}) VAL={h} {tin}=1 {td} TARG v(o_{out}) VAL={h} {d}=1 {td}",
                   f"meas tran s{k}_{si} TRIG v(o_{out}) VAL={x} {d}=1 {td} TARG v(o_{out}) VAL={y} {d}=1 {td}",
                   f"meas tran e{k}_{si} INTEG i(vvp) {win}",
                   f"meas tran q{k}_{si} INTEG i(V{pin}) {win}",
                   # the window's end: the output on its rail; the supply's static current
                   # in the state before the edge (the window's start) and after it (its end)
                   f"meas tran v{k}_{si} FIND v(o_{out}) AT={b - slew:.6g}n",
                   f"meas tran l{k}_{si} FIND i(vvp) AT={a - slew:.6g}n",
                   f"meas tran m{k}_{si} FIND i(vvp) AT={b - slew:.6g}n"]
            keys += [f"{m}{k}_{si}" for m in "dseqvlm"]
        # the next pulse's first window opens one of its slews before its ramp: after this one's last
        t += 2 * w + (SLEWS[si + 1] if si + 1 < len(SLEWS) else 0.0)
    deck.step(params, f"tran {t} {shortest}", ms, keys)
    return keys


def cap_step(deck: LoopDeck, spec, pin: str):
    """A pin without timing arcs (a trim pin): ramp it alone, others low, and
    take its capacitance from the charge it draws."""
    vdd, slew, w = deck.vdd, SLEWS[2], 2.0
    params = {**deck.seq_far, "sl0": slew * 1e-9, "tr0": T1 * 1e-9, "tf0": (T1 + w) * 1e-9}
    for p in spec.inputs:
        params[f"{p}_a"], params[f"{p}_b"] = (0.0, vdd) if p == pin else (0.0, 0.0)
    for o in spec.outputs:
        params[f"cl_{o}"] = LOADS_X1[0] * 1e-12
    ms = [f"meas tran q1 INTEG i(V{pin}) FROM={T1 - slew:.4g}n TO={T1 + w - slew:.4g}n",
          f"meas tran q2 INTEG i(V{pin}) FROM={T1 + w - slew:.4g}n TO={T1 + 2 * w - slew:.4g}n"]
    deck.step(params, f"tran {T1 + 2 * w}", ms, ["q1", "q2"])


def leak_step(deck: LoopDeck, spec, state: dict):
    params = {}
    for p in spec.inputs:
        params[f"{p}_a"] = params[f"{p}_b"] = deck.vdd * state[p]
    deck.step(params, "op", ["let lk = i(vvp)"], ["lk"])


def characterize(spec, netlist, corner: Corner, work: Path) -> dict:
    """A combinational cell at one corner, in one ngspice session; its data (JSON-able)."""
    deck = LoopDeck(corner, f"redly NLDM characterisation of {spec.name}")
    deck.netlist(spec.name, netlist)
    seq_circuit(deck, spec.name, spec)
    loads = loads_for(spec)
    plan = []
    for ai, (pin, out, sense, side) in enumerate(logic.arcs(spec)):
        for li, load in enumerate(loads):
            edge_seq(deck, spec, pin, out, sense, side, load, spec.drive)
            plan.append(("edge", ai, li))
    timed = {a[0] for a in logic.arcs(spec)}
    for pin in spec.inputs:
        if pin not in timed:
            cap_step(deck, spec, pin)
            plan.append(("cap", pin))
    for st in logic.states(spec.inputs):
        leak_step(deck, spec, st)
        plan.append(("leak", st))
    res = deck.run(work / corner.name / f"{spec.name}.sp")
    return collect(spec, plan, res, corner)


def collect(spec, plan, res, corner) -> dict:
    vdd = corner.vdd
    arcs = list(logic.arcs(spec))
    loads = loads_for(spec)
    n, m = len(SLEWS), len(loads)
    cd = {"arcs": [], "leakage": [], "slews": list(SLEWS), "loads": list(loads), "pin_cap": {}}
    for ai, (pin, out, sense, side) in enumerate(arcs):
        t = {k: [[0.0] * m for _ in range(n)] for k in
             ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power", "fall_power")}
        caps = {"rise": [], "fall": []}
        first = "fall" if sense == "negative_unate" else "rise"
        for (kind, *key), r in zip(plan, res):
            if kind != "edge" or key[0] != ai:
                continue
            _, li = key
            for si in range(n):
                for k, edge in ((1, first), (2, "rise" if first == "fall" else "fall")):
                    rail = vdd if edge == "rise" else 0.0
                    if abs(r[f"v{k}_{si}"] - rail) > SETTLED * vdd:
                        raise ToolError(f"{spec.name} at {corner.name}: {out} {edge} into {loads[li]} pF at "
                                        f"{SLEWS[si]} ns had not settled when its window closed "
                                        f"({r[f'v{k}_{si}']:.4f} V): the window (window_ns) is too short")
                    # the window's energy less the static currents over it (leakage is a table of
                    # its own): the old state's up to the input's 50 % point, one slew into the
                    # window, the new state's after it
                    w = window_ns(spec, SLEWS[si], loads[li], vdd) * 1e-9
                    s = SLEWS[si] * 1e-9
                    static = r[f"l{k}_{si}"] * s + r[f"m{k}_{si}"] * (w - s)
                    e = -(r[f"e{k}_{si}"] - static) * vdd
                    if edge == "rise":
                        e -= loads[li] * 1e-12 * vdd * vdd
                    t[f"cell_{edge}"][si][li] = r[f"d{k}_{si}"] * 1e9
                    t[f"{edge}_transition"][si][li] = r[f"s{k}_{si}"] * 1e9
                    t[f"{edge}_power"][si][li] = e * 1e12          # pJ
                    if li == 0 and 1 <= si <= 3:
                        # input charge over its own edge, smallest load, middle slews
                        caps["rise" if k == 1 else "fall"].append(abs(r[f"q{k}_{si}"]) / vdd * 1e12)
        w, sdf = logic.when(side)
        cd["arcs"].append({"pin": pin, "out": out, "sense": sense, "when": w, "sdf_cond": sdf, **t})
        pc = cd["pin_cap"].setdefault(pin, {"rise": [], "fall": []})
        pc["rise"] += caps["rise"]
        pc["fall"] += caps["fall"]
    for p in cd["pin_cap"].values():
        p["rise"] = sum(p["rise"]) / len(p["rise"])
        p["fall"] = sum(p["fall"]) / len(p["fall"])
    for (kind, *key), r in zip(plan, res):
        if kind == "cap":
            cd["pin_cap"][key[0]] = {"rise": abs(r["q1"]) / vdd * 1e12, "fall": abs(r["q2"]) / vdd * 1e12}
    for (kind, *key), r in zip(plan, res):
        if kind == "leak":
            w, _ = logic.when(key[0])
            cd["leakage"].append({"when": w, "value": leakage_nw(r["lk"], vdd)})   # nW
    return cd


def save(data: dict, path: Path):
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text(json.dumps(data, indent=1, sort_keys=True))
