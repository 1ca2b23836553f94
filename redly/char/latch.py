"""The pulsed latch on the bench: function against its Verilog model, and its
Liberty data (transparent D->Q, opening P->Q, setup and hold to the closing
edge of P, minimum pulse width, pin capacitance, leakage).

One test circuit: the latch, PN the ideal complement of P (a controlled
source), a load on Q.  D and P are piecewise-linear sources whose corners
are parameters; each step of a session sets them, and searches (setup, hold,
pulse width) bisect inside ngspice, so a whole table is one session.
"""
from __future__ import annotations

from pathlib import Path

from .. import logic
from . import corners as C
from .bench import LoopDeck, leakage_nw, max_step_ps, pwl_source
from .nldm import SLEWS, LOADS_X1, settle_ns

# P: up to three pulses (a0..a2 open, b0..b2 close), D: up to three changes (c0..c2)
NP, ND = 3, 3
FAR = 1e-6                      # a corner put out of the way (s)
CONSTRAINT_SLEWS = (0.04, 0.15, 0.6)      # ns, D and P transitions of the setup/hold tables
BISECT = 10                     # halvings: 1.1 ns window / 1024, about 1 ps
CAPTURE = 0.9                   # Q within 10 % of the rail counts as captured


def circuit(deck: LoopDeck, cell: str):
    deck.params.update(sd=0.05e-9, sp=0.05e-9, d0=0.0, cl=LOADS_X1[2] * 1e-12)
    conns = {"VPWR": "vp", "VPB": "vp", "VGND": "0", "VNB": "0", "D": "d", "P": "p", "PN": "pn", "Q": "q"}
    for p in deck.ports(cell):
        conns.setdefault(p, f"nc_{p}")
    deck.dut(cell, conns)
    deck.line(f"Vvp vp 0 {deck.vdd}")
    # P: 2*NP edges from low; D: ND edges from {d0}
    pwl_source(deck, "P", "p", 2 * NP, "tp", "sp", "0")
    pwl_source(deck, "D", "d", ND, "td", "sd", "d0")
    deck.line(f"EPN pn 0 vp p 1")
    deck.line("CQ q 0 {cl}")


def times(**kw) -> dict:
    """Parameters in seconds from ns keyword values; unused corners stay far."""
    out = {}
    for k, v in kw.items():
        out[k] = v * 1e-9 if k.startswith(("tp", "td", "sd", "sp")) else v
    return out


def _far(n: int, prefix: str, used: int) -> dict:
    return {f"{prefix}{k}": FAR * (k + 1) for k in range(used, n)}


# --- Liberty data -----------------------------------------------------------------
def characterize(spec, netlist: Path, corner: C.Corner, work: Path) -> dict:
    deck = LoopDeck(corner, f"redly latch characterisation of {spec.name}")
    deck.netlist(spec.name, netlist)
    circuit(deck, spec.name)
    vdd = corner.vdd
    loads = tuple(round(c * spec.drive, 6) for c in LOADS_X1)
    plan = []
    # 1. transparent D -> Q
    for si, s in enumerate(SLEWS):
        for li, c in enumerate(loads):
            dq_step(deck, spec, s, c)
            plan.append(("dq", si, li))
    # 2. opening edge P -> Q: store 0 (pulse with D low), D rises, P opens: Q rises;
    #    P closes, D falls, P opens again: Q falls
    for si, s in enumerate(SLEWS):
        for li, c in enumerate(loads):
            w = settle_ns(s, c, spec.drive, vdd)
            # P's edges are ramps centred on their times (half-width r): each ramp
            # ends before the next one starts, and the storing pulse reaches the rail
            r = s / 1.2
            tpa = 0.3 + r
            tpb = tpa + 2 * r + 0.4
            tda = tpb + 2 * r + 0.3 + w / 4
            t1 = tda + 0.5
            t2 = t1 + w
            t3 = t2 + r + 0.4          # D falls once P has closed
            p = {"sp": s * 1e-9, "sd": 0.05e-9, "cl": c * 1e-12, "d0": 0.0,
                 "tp0": tpa * 1e-9, "tp1": tpb * 1e-9, "tp2": t1 * 1e-9, "tp3": t2 * 1e-9,
                 "tp4": (t3 + 0.5 + r) * 1e-9, "tp5": (t3 + 0.5 + r + w) * 1e-9,
                 "td0": tda * 1e-9, "td1": t3 * 1e-9, **_far(ND, "td", 2)}
            ms = q_edge_measures(vdd, "v(p) VAL={h} RISE=2", "v(p) VAL={h} RISE=3",
                                 t1 - r, t3 + 0.5, (t1 - s, t2 - s), (t3 + 0.5 - s, t3 + 0.5 + w - s),
                                 "qp", "i(vp)")
            deck.step(p, f"tran {t3 + 0.5 + 2 * w}", ms, ["dr", "df", "sr", "sf", "er", "ef", "qp"])
            plan.append(("pq", si, li))
    # 3. setup and hold to the closing edge of P, bisected in ngspice
    for kind in ("setup", "hold"):
        for edge in ("rise", "fall"):
            for di, sd in enumerate(CONSTRAINT_SLEWS):
                for pi, sp in enumerate(CONSTRAINT_SLEWS):
                    constraint_step(deck, kind, edge, sd, sp, loads[2], di, pi)
                    plan.append(("con", kind, edge, di, pi))
    # 4. minimum pulse width: the narrowest pulse that writes a new value, both ways
    for edge in ("rise", "fall"):
        width_step(deck, edge, 0.05, loads[2])
        plan.append(("mpw", edge))
    # 5. leakage: each (D, P) state, and each stored value while closed
    for d in (0, 1):
        for stored in (0, 1):
            for popen in (0, 1):
                if popen and stored != d:
                    continue
                leak_step(deck, d, stored, popen)
                plan.append(("leak", d, popen, stored))
    res = deck.run(Path(work) / corner.name / f"{spec.name}.sp")
    return collect(spec, plan, res, corner, loads)


def q_edge_measures(vdd: float, trig_rise: str, trig_fall: str, after_rise: float, after_fall: float,
                    e_rise: tuple, e_fall: tuple, charge: str, current: str) -> list[str]:
    """The measures of one Q-rising and one Q-falling arc: delay from its
    trigger ({h} stands for VDD/2), 20-80 % transitions, supply energy over
    each window and the input charge `charge` of `current`.  Each Q edge is
    looked for only after its input edge (`after_*`, ns): the operating point
    may leave Q in either state."""
    h = vdd / 2
    a, b = f"TD={after_rise:.4g}n", f"TD={after_fall:.4g}n"
    return [f"meas tran dr TRIG {trig_rise.format(h=h)} TARG v(q) VAL={h} {a} RISE=1",
            f"meas tran df TRIG {trig_fall.format(h=h)} TARG v(q) VAL={h} {b} FALL=1",
            f"meas tran sr TRIG v(q) VAL={0.2 * vdd} {a} RISE=1 TARG v(q) VAL={0.8 * vdd} {a} RISE=1",
            f"meas tran sf TRIG v(q) VAL={0.8 * vdd} {b} FALL=1 TARG v(q) VAL={0.2 * vdd} {b} FALL=1",
            f"meas tran er INTEG i(vvp) FROM={e_rise[0]:.4g}n TO={e_rise[1]:.4g}n",
            f"meas tran ef INTEG i(vvp) FROM={e_fall[0]:.4g}n TO={e_fall[1]:.4g}n",
            f"meas tran {charge} INTEG {current} FROM={e_rise[0]:.4g}n TO={e_rise[1]:.4g}n"]


def tables_of(r: dict) -> dict:
    """The Liberty delay and transition entries (ns) of one arc step's measures."""
    return {"cell_rise": r["dr"] * 1e9, "cell_fall": r["df"] * 1e9,
            "rise_transition": r["sr"] * 1e9, "fall_transition": r["sf"] * 1e9}


def dq_step(deck: LoopDeck, spec, s: float, c: float):
    """One table point of the transparent D -> Q arc: P high from 0.2 ns on;
    D (slew s ns) rises at T1 and falls at T1 + w, Q loaded by c pF."""
    vdd = deck.vdd
    w = settle_ns(s, c, spec.drive, vdd)
    # the opened latch first settles Q low from whatever state the
    # operating point left it in: a whole settling time before D moves
    t1 = 0.6 + w
    t2 = t1 + w
    p = {"sp": 0.05e-9, "sd": s * 1e-9, "cl": c * 1e-12, "d0": 0.0, "tp0": 0.2e-9,
         **_far(2 * NP, "tp", 1), "td0": t1 * 1e-9, "td1": t2 * 1e-9, **_far(ND, "td", 2)}
    # every output edge is looked for after the input edge that makes it (TD):
    # the state the operating point leaves Q in is the corner's, not ours
    ms = q_edge_measures(vdd, "v(d) VAL={h} RISE=1", "v(d) VAL={h} FALL=1",
                         t1 - s / 1.2, t2 - s / 1.2, (t1 - s, t2 - s), (t2 - s, t2 + w - s), "qd", "i(vd)")
    deck.step(p, f"tran {t2 + w}", ms, ["dr", "df", "sr", "sf", "er", "ef", "qd"])


# The setup/hold search: bisection on [lo, hi] ns (captured or held at hi, not at
# lo).  The first setup point of a table searches the whole window; the next
# ones start from a window of +-WARM around a prediction from the points
# before (the point beside it, moved as its neighbours moved), and a hold
# point from +-HOLD_WARM around minus the setup of the same point (the latch
# captures or keeps over a few ps only: setup + hold is 4-8 ps).  Each
# halves down to the resolution of the whole-window search in fewer
# transients.  An answer outside the window is looked for in a window four
# times as wide on that side, then in the whole window.
WINDOW_NS = (-0.5, 0.6)
WARM, WARM_HALVINGS = 0.032, 6            # 64 ps / 64
HOLD_WARM, HOLD_HALVINGS = 0.016, 5       # 32 ps / 32


def _var(kind: str, edge: str, di: int, pi: int) -> str:
    return f"g_{kind}_{edge}_{di}_{pi}"


def predictor(kind: str, edge: str, di: int, pi: int) -> str | None:
    """An ngspice expression for the expected result of table point (di, pi)
    from the points already searched, or None for the first point."""
    if kind == "hold":
        return f"-{_var('setup', edge, di, pi)}"
    g = lambda i, j: _var(kind, edge, i, j)
    if di and pi:
        return f"{g(di, pi - 1)} + {g(di - 1, pi)} - {g(di - 1, pi - 1)}"
    if pi:
        return g(0, pi - 1) + (f" + {g(0, pi - 1)} - {g(0, pi - 2)}" if pi > 1 else "")
    if di:
        return g(di - 1, 0) + (f" + {g(di - 1, 0)} - {g(di - 2, 0)}" if di > 1 else "")
    return None


def constraint_step(deck: LoopDeck, kind: str, edge: str, sd: float, sp: float, load: float,
                    di: int = 0, pi: int = 0):
    """Bisect the setup (D arrives before P closes) or hold (D leaves after P
    closes) time of a rising or falling D, to the 50 % points, for the
    table point (di, pi) of D slew sd and P slew sp."""
    vdd = deck.vdd
    v = 1 if edge == "rise" else 0
    t_open, t_close = 1.2, 1.8          # ns: the measured pulse
    t_end = 3.2
    base = {"sp": sp * 1e-9, "sd": sd * 1e-9, "cl": load * 1e-12, "d0": float(1 - v),
            "tp0": 0.2e-9, "tp1": 0.6e-9, "tp2": t_open * 1e-9, "tp3": t_close * 1e-9,
            **_far(2 * NP, "tp", 4), **_far(ND, "td", 1)}
    # the stored value before the measured edge of D is !v (D starts there and
    # a first pulse writes it); setup: D goes to v at t_close - x and must be
    # captured; hold: D goes to v at t_close + x and must not be
    lo, hi = WINDOW_NS
    ref, tgt = t_close, "td0"
    sign = -1.0 if kind == "setup" else 1.0
    if kind == "setup":
        # captured: Q ends within 10 % of the new value
        probe = f"meas tran qe FIND v(q) AT={t_end - 0.05}n"
        ok = f"qe > {CAPTURE * vdd}" if v else f"qe < {(1 - CAPTURE) * vdd}"
    else:
        # held: Q never leaves the stored rail by more than 10 % after the pulse
        probe = (f"meas tran qe {'MAX' if v else 'MIN'} v(q) FROM={t_close + 0.2}n TO={t_end}n")
        ok = f"qe < {(1 - CAPTURE) * vdd}" if v else f"qe > {CAPTURE * vdd}"
    guess = predictor(kind, edge, di, pi)
    if guess is None:
        lines = [f"let lo = {lo}", f"let hi = {hi}", f"let n = {BISECT}", "let tries = 2"]
    else:
        w, n = (HOLD_WARM, HOLD_HALVINGS) if kind == "hold" else (WARM, WARM_HALVINGS)
        lines = [f"let guess = {guess}", f"let lo = guess - {w}", f"let hi = guess + {w}", f"let n = {n}",
                 "let tries = 0"]
    # tries: 0 the first window, 1 the wider one, 2 the whole window
    lines += ["let lo0 = lo", "let hi0 = hi", "let again = 1", "while again > 0",
              "let k = 0", "while k < n",
              "let mid = (lo + hi) / 2", f"let tt = ({ref} + {sign} * mid) * 1e-9",
              f"alterparam {tgt} = $&tt"]
    lines += [f"alterparam {k} = {val:.6g}" for k, val in base.items()]
    lines += ["reset", f"tran 10p {t_end}n 0 {max_step_ps(t_end):.3g}p", probe,
              f"if {ok}", "let hi = mid", "else", "let lo = mid", "end", "destroy all", "let k = k + 1", "end",
              # an end of the window never moved: the answer may lie beyond it
              "let below = 0", "let above = 0",
              "if lo = lo0", "let below = 1", "end", "if hi = hi0", "let above = 1", "end",
              "let again = 0",
              "if tries < 2", "if below + above > 0", "let again = 1", "end", "end",
              "if again > 0",
              "if tries = 0",
              # four windows wide beyond the stuck end, inside the whole window
              "let w = hi0 - lo0",
              "if below > 0", "let hi = lo0 + w / 2", "let lo = lo0 - 4 * w", "end",
              "if above > 0", "let lo = hi0 - w / 2", "let hi = hi0 + 4 * w", "end",
              f"if lo < {lo}", f"let lo = {lo}", "end", f"if hi > {hi}", f"let hi = {hi}", "end",
              "let n = 8",
              "else",
              f"let lo = {lo}", f"let hi = {hi}", f"let n = {BISECT}",
              "end",
              "let lo0 = lo", "let hi0 = hi", "let tries = tries + 1",
              "end",
              "end",
              "let res = hi", f"let {_var(kind, edge, di, pi)} = hi"]
    deck.step({}, "none", lines, ["res"])


def width_step(deck: LoopDeck, edge: str, sp: float, load: float, store: float = 0.4, hi: float = 0.6):
    """Bisect the narrowest P pulse (50 % to 50 %) that writes !stored, in
    (0, hi] ns; a first pulse `store` ns wide writes the stored value."""
    vdd = deck.vdd
    v = 1 if edge == "rise" else 0
    t_open = 0.8 + store
    t_end = t_open + hi + 1.4
    base = {"sp": sp * 1e-9, "sd": 0.05e-9, "cl": load * 1e-12, "d0": float(1 - v),
            "tp0": 0.2e-9, "tp1": (0.2 + store) * 1e-9, "tp2": t_open * 1e-9, **_far(2 * NP, "tp", 4),
            "td0": (0.5 + store) * 1e-9, **_far(ND, "td", 1)}
    ok = f"qe > {CAPTURE * vdd}" if v else f"qe < {(1 - CAPTURE) * vdd}"
    # the first pulse must have stored !v, or a pulse that "writes" v proves nothing
    stored = f"qs < {(1 - CAPTURE) * vdd}" if v else f"qs > {CAPTURE * vdd}"
    lines = ["let lo = 0.005", f"let hi = {hi}", "let k = 0", f"while k < {BISECT}",
             "let mid = (lo + hi) / 2", f"let tt = ({t_open} + mid) * 1e-9", "alterparam tp3 = $&tt"]
    lines += [f"alterparam {k} = {val:.6g}" for k, val in base.items()]
    lines += ["reset", f"tran 10p {t_end:.4g}n 0 {max_step_ps(t_end):.3g}p", f"meas tran qe FIND v(q) AT={t_end - 0.05:.4g}n",
              f"meas tran qs FIND v(q) AT={t_open - 0.05:.4g}n",
              f"if {stored}", f"if {ok}", "let hi = mid", "else", "let lo = mid", "end", "else", "let lo = mid", "end",
              "destroy all", "let k = k + 1", "end", "let res = hi"]
    deck.step({}, "none", lines, ["res"])


def leak_step(deck: LoopDeck, d: int, stored: int, popen: int):
    """Average supply current in a quiet window after setting the state."""
    p = {"sp": 0.05e-9, "sd": 0.05e-9, "d0": float(stored), "tp0": 0.2e-9, "tp1": 0.6e-9}
    if popen:
        p.update({"tp2": 1.0e-9, **_far(2 * NP, "tp", 3)})
    else:
        p.update(_far(2 * NP, "tp", 2))
    if d != stored:
        p.update({"td0": 0.8e-9, **_far(ND, "td", 1)})
    else:
        p.update(_far(ND, "td", 0))
    deck.step(p, "tran 3", ["meas tran lk AVG i(vvp) FROM=2.5n TO=3n"], ["lk"])


def collect(spec, plan, res, corner, loads) -> dict:
    vdd = corner.vdd
    n, m = len(SLEWS), len(loads)

    def table():
        return [[0.0] * m for _ in range(n)]

    dq = {k: table() for k in ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power", "fall_power")}
    pq = {k: table() for k in ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power", "fall_power")}
    con = {(k, e): [[0.0] * 3 for _ in range(3)] for k in ("setup", "hold") for e in ("rise", "fall")}
    caps = {"D": [], "P": []}
    mpw, leaks = {}, []
    for (kind, *key), r in zip(plan, res):
        if kind in ("dq", "pq"):
            si, li = key
            tab = dq if kind == "dq" else pq
            c = loads[li] * 1e-12
            for name, v in tables_of(r).items():
                tab[name][si][li] = v
            tab["rise_power"][si][li] = (-r["er"] * vdd - c * vdd * vdd) * 1e12
            tab["fall_power"][si][li] = -r["ef"] * vdd * 1e12
            if li == 0 and 1 <= si <= 3:
                caps["D" if kind == "dq" else "P"].append(abs(r["qd" if kind == "dq" else "qp"]) / vdd * 1e12)
        elif kind == "con":
            k, e, di, pi = key
            sign = 1.0
            con[(k, e)][di][pi] = r["res"] * sign
        elif kind == "mpw":
            mpw[key[0]] = r["res"]
        elif kind == "leak":
            d, popen, stored = key
            leaks.append((d, popen, leakage_nw(r["lk"], vdd)))
    leakage = []
    for d in (0, 1):
        for popen in (0, 1):
            vals = [x for dd, pp, x in leaks if dd == d and pp == popen]
            w, _ = logic.when({"D": d, "P": popen})
            leakage.append({"when": w, "value": sum(vals) / len(vals)})
    return {"kind": "latch", "slews": list(SLEWS), "loads": list(loads),
            "constraint_slews": list(CONSTRAINT_SLEWS),
            "dq": dq, "pq": pq,
            "setup": {"rise": con[("setup", "rise")], "fall": con[("setup", "fall")]},
            "hold": {"rise": con[("hold", "rise")], "fall": con[("hold", "fall")]},
            "min_pulse_width": max(mpw.values()),
            "pin_cap": {p: {"rise": sum(v) / len(v), "fall": sum(v) / len(v)} for p, v in caps.items()},
            "leakage": leakage}


# --- function against the Verilog model -------------------------------------------
# (D, pulse?) per period: writes of both values, holds while D moves, and a
# pulse that writes the value already held
SEQUENCE = [(1, 1), (0, 0), (0, 1), (1, 0), (1, 1), (1, 1), (0, 0), (1, 0), (0, 1), (0, 0)]


def function_check(spec, netlist: Path, model: Path, corner: C.Corner, work: Path):
    """Problems found, and what was checked."""
    from . import function as F  # noqa
    from .. import kit
    P = F.PERIOD[corner.model]
    vdd = corner.vdd
    # the model in Icarus
    work = Path(work).resolve()
    (work / "icarus").mkdir(parents=True, exist_ok=True)
    tb = work / "icarus" / f"tb_{spec.name}.v"
    body = []
    for i, (d, pulse) in enumerate(SEQUENCE):
        body += [f"    D = {d};", "    #1.0;"]
        body += ["    P = 1; PN = 0;", "    #0.5;", "    P = 0; PN = 1;"] if pulse else ["    #0.5;"]
        body += [f"    #{P - 1.6:.3f} $display(\"@@ {i} %b\", Q);", "    #0.1;"]
    tb.write_text("`timescale 1ns/1ps\nmodule tb;\n  reg D = 0, P = 0, PN = 1;\n  wire Q;\n"
                  f"  {spec.name} dut (.D(D), .P(P), .PN(PN), .Q(Q));\n"
                  "  initial begin\n" + "\n".join(body) + "\n    $finish;\n  end\nendmodule\n")
    exe = tb.with_suffix(".vvp")
    kit.run(["iverilog", "-g2012", "-gspecify", "-o", str(exe), str(tb), str(Path(model).resolve())], tb.parent)
    out = kit.run(["vvp", "-n", str(exe)], tb.parent)
    want = {}
    for line in out.splitlines():
        if line.startswith("@@ "):
            f = line.split()
            want[int(f[1])] = f[2]
    # the extracted netlist in ngspice, the same events
    deck = LoopDeck(corner, f"redly function check of {spec.name}")
    deck.netlist(spec.name, netlist)
    conns = {"VPWR": "vp", "VPB": "vp", "VGND": "0", "VNB": "0", "D": "d", "P": "p", "PN": "pn", "Q": "q"}
    deck.dut(spec.name, conns)
    deck.line(f"Vvp vp 0 {vdd}")
    e = F.EDGE
    dpts, ppts, last = [(0.0, 0.0)], [(0.0, 0.0)], 0
    for i, (d, pulse) in enumerate(SEQUENCE):
        t = i * P
        if d != last:
            dpts += [(t, vdd * last), (t + e, vdd * d)]
            last = d
        if pulse:
            ppts += [(t + 1.0, 0.0), (t + 1.0 + e, vdd), (t + 1.5, vdd), (t + 1.5 + e, 0.0)]
    deck.line("Vd d 0 PWL(" + " ".join(f"{a:.4f}n {b:.4g}" for a, b in dpts) + ")")
    deck.line("Vp p 0 PWL(" + " ".join(f"{a:.4f}n {b:.4g}" for a, b in ppts) + ")")
    deck.line("Epn pn 0 vp p 1")
    deck.line(f"Cq q 0 {F.LOAD}")
    ms = [f"meas tran v{i} FIND v(q) AT={(i + 1) * P - 0.1:.4f}n" for i in range(len(SEQUENCE))]
    deck.step({}, f"tran {len(SEQUENCE) * P}", ms, [f"v{i}" for i in range(len(SEQUENCE))])
    res = deck.run(work / corner.name / f"func_{spec.name}.sp")[0]
    problems = []
    for i, (d, pulse) in enumerate(SEQUENCE):
        x = res[f"v{i}"]
        bit = "1" if x >= (1 - F.SWING) * vdd else "0" if x <= F.SWING * vdd else "x"
        if bit == "x":
            problems.append(f"Q={x:.3f} V after event {i}: not within {F.SWING:.0%} of a rail")
        elif bit != want.get(i):
            problems.append(f"Q={bit} after event {i} (D={d}, {'pulse' if pulse else 'no pulse'}), model says {want.get(i)}")
    return problems, f"{len(SEQUENCE)} events (writes, holds, rewrites) agree with the Verilog model, full swing"
