"""The pulse generator on the bench: Liberty data per width code, and the
function check against its Verilog model.

Both P edges follow the rising CLK edge, so the arcs CLK -> P and CLK -> PN
are rising_edge arcs: P's cell_rise is the opening (CLK rise to P rise), its
cell_fall the closing (CLK rise to P fall); PN the other way round.  One arc
per code, selected by `when` on T0, T1.  Both outputs drive the same latches
(every latch takes P and PN), so a generator with k latches has both nets at
about k tenths of their nominal load (ten latch inputs plus the stated wire):
a table point loads both outputs with the same fraction of their nominal
load, and P's table is indexed by P's load, PN's by PN's.  Clock power sits
on the CLK pin: the energy of the rising edge (less the charge of both
outputs, which the switching power of their nets accounts for) and of the
falling edge, per code.
"""
from __future__ import annotations

from pathlib import Path

from .. import kit, logic
from . import corners as C, search
from .bench import LoopDeck, leakage_nw, max_step_ps, pwl_source
from .nldm import SLEWS

# The load axis is the stated load (ten latches plus wire) scaled: up to 10% over
# it, because past that the code-0 pulse of pulsegen_4 at ff no longer reaches
# 80% of VDD (measured: 44 fF fails, 32 fF passes), and a table must not
# promise a pulse the cell does not make.  max_capacitance follows.
LOAD_FRACTIONS = (0.1, 0.3, 0.6, 1.0, 1.2)
# F per plat_1 input: its P and PN pin capacitance at tt (1.51 and 1.82 fF, the charge
# each draws on the generator's edges), rounded up; each carries a writer gate and a
# keeper gate
LATCH_P_CAP, LATCH_PN_CAP = 1.6e-15, 1.9e-15
N_LATCHES = 10
T1 = 0.5
WINDOW = 2.0           # ns after each CLK edge: the widest pulse closes, and the chain resets, within it
# (at the corners the benches were sized for; Corner.stretch lengthens it and LONG where
# the pfets are slower)


def nominal(spec) -> dict:
    w = spec.params["wire"]
    return {"P": N_LATCHES * LATCH_P_CAP + w, "PN": N_LATCHES * LATCH_PN_CAP + w}


def loads_for(spec, out: str = "P") -> tuple:
    """The load axis (pF) of `out`'s tables: fractions of its nominal load."""
    return tuple(round(f * nominal(spec)[out] * 1e12, 6) for f in LOAD_FRACTIONS)


def test_circuit(deck: LoopDeck, spec) -> list[str]:
    """The generator with its trim pins on sources, CLK a ramp source and a
    load capacitor on each of P and PN, all set by parameters; the trim bits."""
    bits = [p for p in spec.inputs if p.startswith("T")]
    vdd = deck.vdd
    deck.params.update(slew=0.05e-9, clp=1e-15, clpn=1e-15, **{f"b{k}": 0.0 for k in range(len(bits))})
    conns = {"VPWR": "vp", "VPB": "vp", "VGND": "0", "VNB": "0", "CLK": "clk", "P": "p", "PN": "pn"}
    conns.update({b: f"t{k}" for k, b in enumerate(bits)})
    deck.dut(spec.name, conns)
    deck.line(f"Vvp vp 0 {vdd}")
    for k in range(len(bits)):
        deck.line(f"VT{k} t{k} 0 {{b{k}*{vdd}}}")
    pwl_source(deck, "CLK", "clk", 2, "tc", "slew", "0")
    deck.line("CP p 0 {clp}")
    deck.line("CPN pn 0 {clpn}")
    return bits


def window(corner: C.Corner) -> float:
    """ns: WINDOW in `corner`'s time."""
    return WINDOW * corner.stretch


def clock_pulse(t: float, s: float, corner: C.Corner) -> tuple[float, float]:
    """One CLK pulse whose rising edge (slew s, 50 % at t, ns) is followed by
    the corner's window at full VDD, the falling edge, and the window low:
    the 50 % time of the falling edge, and the end.  The pulse opens and closes, and the
    chain resets, on flat CLK levels whatever the slew (a fixed high time let
    the ramps of a 1.5 ns slew overlap)."""
    w = window(corner)
    tf = t + w + s / 0.6
    return tf, tf + s / 1.2 + w


def energy_measures(t: float, tf: float, end: float, s: float, suffix: str = "") -> list[str]:
    """Supply energy of the rising CLK edge (from its ramp's start to the
    falling ramp's start) and of the falling one (to the end), and CLK's charge
    on its rise."""
    a, b = t - s / 1.2, tf - s / 1.2
    return [f"meas tran er{suffix} INTEG i(vvp) FROM={a:.6g}n TO={b:.6g}n",
            f"meas tran ef{suffix} INTEG i(vvp) FROM={b:.6g}n TO={end:.6g}n",
            f"meas tran qc{suffix} INTEG i(vclk) FROM={a:.6g}n TO={b:.6g}n"]


def edge_step(deck: LoopDeck, spec, code: int, out: str, s: float, c: float) -> tuple:
    """One table point: CLK rises at T1 (slew s ns) with `out` loaded by c pF and
    the other output by the same fraction of its nominal load, as in the
    tables; the opening and closing edges of `out`, their transitions and the
    energies.  Returns the two loads."""
    vdd, h = deck.vdd, deck.vdd / 2
    nom = nominal(spec)
    fraction = c * 1e-12 / nom[out]
    bits = [p for p in spec.inputs if p.startswith("T")]
    p = {f"b{k}": float((code >> k) & 1) for k in range(len(bits))}
    tf, end = clock_pulse(T1, s, deck.corner)
    p.update(slew=s * 1e-9, tc0=T1 * 1e-9, tc1=tf * 1e-9,
             clp=fraction * nom["P"], clpn=fraction * nom["PN"])
    net, first = ("p", "RISE") if out == "P" else ("pn", "FALL")
    second = "FALL" if first == "RISE" else "RISE"
    lo, hi = 0.2 * vdd, 0.8 * vdd
    ms = [f"meas tran d1 TRIG v(clk) VAL={h} RISE=1 TARG v({net}) VAL={h} {first}=1",
          f"meas tran d2 TRIG v(clk) VAL={h} RISE=1 TARG v({net}) VAL={h} {second}=1",
          f"meas tran s1 TRIG v({net}) VAL={lo if first == 'RISE' else hi} {first}=1 "
          f"TARG v({net}) VAL={hi if first == 'RISE' else lo} {first}=1",
          f"meas tran s2 TRIG v({net}) VAL={lo if second == 'RISE' else hi} {second}=1 "
          f"TARG v({net}) VAL={hi if second == 'RISE' else lo} {second}=1",
          *energy_measures(T1, tf, end, s)]
    deck.step(p, f"tran {end}", ms, ["d1", "d2", "s1", "s2", "er", "ef", "qc"])
    return p["clp"], p["clpn"]


def tables_of(out: str, r: dict) -> dict:
    """The Liberty table entries of `out` from one edge_step's measurements (ns):
    P rises at the opening edge and falls at the closing one, PN the reverse."""
    opening, closing = r["d1"] * 1e9, r["d2"] * 1e9
    s1, s2 = r["s1"] * 1e9, r["s2"] * 1e9
    if out == "P":
        return {"cell_rise": opening, "cell_fall": closing, "rise_transition": s1, "fall_transition": s2}
    return {"cell_fall": opening, "cell_rise": closing, "fall_transition": s1, "rise_transition": s2}


# --- the characterisation bench: the five slews of a table row in one transient ----------
# As in nldm: CLK pulses once per slew, one after the other, each rise and fall
# in a window of its own; the single-edge bench above serves the resim check.
def seq_circuit(deck: LoopDeck, spec) -> list[str]:
    bits = [p for p in spec.inputs if p.startswith("T")]
    vdd = deck.vdd
    deck.params.update(clp=1e-15, clpn=1e-15, **{f"b{k}": 0.0 for k in range(len(bits))})
    conns = {"VPWR": "vp", "VPB": "vp", "VGND": "0", "VNB": "0", "CLK": "clk", "P": "p", "PN": "pn"}
    conns.update({b: f"t{k}" for k, b in enumerate(bits)})
    deck.dut(spec.name, conns)
    deck.line(f"Vvp vp 0 {vdd}")
    for k in range(len(bits)):
        # the trim pin at its code's level; it toggles at tt<k> and back at tu<k>
        # (far away but in the pin-capacitance steps)
        deck.params.update({f"tt{k}": 1e-6, f"tu{k}": 2e-6})
        lv, nv = f"{{b{k}*{vdd}}}", f"{{(1-b{k})*{vdd}}}"
        r = f"{SLEWS[2] / 1.2}n"
        deck.line(f"VT{k} t{k} 0 PWL(0 {lv} {{tt{k}-{r}}} {lv} {{tt{k}+{r}}} {nv} "
                  f"{{tu{k}-{r}}} {nv} {{tu{k}+{r}}} {lv})")
    # ck0: CLK's level before the first pulse (1 holds it high for the leakage)
    deck.params["ck0"] = 0.0
    pts = [f"0 {{ck0*{vdd}}}"]
    for k in range(len(SLEWS)):
        deck.params.update({f"sl{k}": 1e-11, f"tr{k}": 1e-6 * (2 * k + 1), f"tf{k}": 1e-6 * (2 * k + 2)})
        pts += [f"{{tr{k}-sl{k}/1.2}} {{ck0*{vdd}}}" if k == 0 else f"{{tr{k}-sl{k}/1.2}} 0", f"{{tr{k}+sl{k}/1.2}} {vdd}",
                f"{{tf{k}-sl{k}/1.2}} {vdd}", f"{{tf{k}+sl{k}/1.2}} 0"]
    deck.line("VCLK clk 0 PWL(" + " ".join(pts) + ")")
    deck.line("CP p 0 {clp}")
    deck.line("CPN pn 0 {clpn}")
    return bits


def _edge_measures(vdd: float, net: str, first: str, si: int, t: float, s: float) -> tuple[list, list]:
    """Both edges of `net` after the rising CLK edge at t (ns, slew s):
    delays from CLK, 20-80 % transitions; keys suffixed _<net>_<slew index>."""
    h, lo, hi = vdd / 2, 0.2 * vdd, 0.8 * vdd
    second = "FALL" if first == "RISE" else "RISE"
    td = f"TD={t - s:.6g}n"
    k = f"{net}_{si}"
    ms = [f"meas tran d1_{k} TRIG v(clk) VAL={h} RISE=1 {td} TARG v({net}) VAL={h} {first}=1 {td}",
          f"meas tran d2_{k} TRIG v(clk) VAL={h} RISE=1 {td} TARG v({net}) VAL={h} {second}=1 {td}",
          f"meas tran s1_{k} TRIG v({net}) VAL={lo if first == 'RISE' else hi} {first}=1 {td} "
          f"TARG v({net}) VAL={hi if first == 'RISE' else lo} {first}=1 {td}",
          f"meas tran s2_{k} TRIG v({net}) VAL={lo if second == 'RISE' else hi} {second}=1 {td} "
          f"TARG v({net}) VAL={hi if second == 'RISE' else lo} {second}=1 {td}"]
    return ms, [f"{m}_{k}" for m in ("d1", "d2", "s1", "s2")]


def edge_seq(deck: LoopDeck, spec, code: int, fraction: float) -> tuple:
    """One table row: CLK pulses once per slew with P and PN each loaded by
    `fraction` of its nominal load; both edges of both outputs per slew,
    and the supply energy and CLK charge.  Returns the two loads (F)."""
    vdd = deck.vdd
    nom = nominal(spec)
    bits = [p for p in spec.inputs if p.startswith("T")]
    p = {f"b{k}": float((code >> k) & 1) for k in range(len(bits))}
    p.update(ck0=0.0, clp=fraction * nom["P"], clpn=fraction * nom["PN"])
    ms, keys, t = [], [], T1
    for si, s in enumerate(SLEWS):
        tf, end = clock_pulse(t, s, deck.corner)
        p.update({f"sl{si}": s * 1e-9, f"tr{si}": t * 1e-9, f"tf{si}": tf * 1e-9})
        for net, first in (("p", "RISE"), ("pn", "FALL")):
            m, k = _edge_measures(vdd, net, first, si, t, s)
            ms += m
            keys += k
        ms += energy_measures(t, tf, end, s, f"_{si}")
        keys += [f"{k}_{si}" for k in ("er", "ef", "qc")]
        t = end + (SLEWS[si + 1] / 1.2 if si + 1 < len(SLEWS) else 0.0)
    deck.step(p, f"tran {t} {T1 + 2 * window(deck.corner)}", ms, keys)
    return p["clp"], p["clpn"]


def characterize(spec, netlist: Path, corner: C.Corner, work: Path) -> dict:
    deck = LoopDeck(corner, f"redly pulse generator characterisation of {spec.name}")
    deck.netlist(spec.name, netlist)
    bits = seq_circuit(deck, spec)
    nom = nominal(spec)
    plan = []
    for code in range(2 ** len(bits)):
        for li, f in enumerate(LOAD_FRACTIONS):
            clp, clpn = edge_seq(deck, spec, code, f)
            plan.append((code, li, clp, clpn))
    for st in logic.states(spec.inputs):
        p = {f"b{k}": float(st[b]) for k, b in enumerate(bits)}
        lvl = st["CLK"]
        # the operating point with CLK held at its level: the settled state (a
        # transient's tail was still settling through the long-channel delay chain)
        p.update({f"{x}{k}": 1e-6 * (2 * k + 1 + (x == "tf")) for k in range(len(SLEWS)) for x in ("tr", "tf")})
        p.update({"ck0": float(lvl), "clp": nom["P"], "clpn": nom["PN"]})
        deck.step(p, "op", ["let lk = i(vvp)"], ["lk"])
        plan.append(("leak", st))
    top = 2 ** len(bits) - 1
    for level in ("low", "high"):
        min_clock_step(deck, spec, top, level)
        plan.append(("min_clock", level))
    for k in range(len(bits)):
        trim_cap_step(deck, spec, k)
        plan.append(("trim_cap", bits[k]))
    res = deck.run(Path(work) / corner.name / f"{spec.name}.sp")
    return collect(spec, plan, res, corner)


def _clock(deck: LoopDeck, edges: list[float], slew: float) -> dict:
    """CLK parameters: pulses at the (rise, fall) pairs of `edges` (ns), the
    other pulses of the source far away."""
    p = {"ck0": 0.0}
    for k in range(len(SLEWS)):
        a, b = edges[k] if k < len(edges) else (1e3 * (2 * k + 1), 1e3 * (2 * k + 2))
        p.update({f"sl{k}": slew * 1e-9, f"tr{k}": a * 1e-9, f"tf{k}": b * 1e-9})
    return p


# the shortest CLK low and high times that still give the full pulse, within
# MIN_CLOCK_SHORT of the width and the peak after long ones, found to MIN_CLOCK_RES
MIN_CLOCK_SHORT = 0.02
MIN_CLOCK_RES = 0.005
LONG = 2.0              # ns: a high or low time the widest pulse and the chain's reset fit in


def min_clock_step(deck: LoopDeck, spec, code: int, level: str):
    """Search the shortest CLK low time before a rising edge (the delay
    chain must reset) or CLK high time (a falling CLK cuts the pulse short)
    after which the pulse is still within MIN_CLOCK_SHORT of its width after
    long ones, at the top code: its chain carries the most trim load and
    makes the widest pulse, so it needs the longest of both."""

    vdd, h, s = deck.vdd, deck.vdd / 2, SLEWS[1]
    nom = nominal(spec)
    bits = [p for p in spec.inputs if p.startswith("T")]
    base = {f"b{k}": float((code >> k) & 1) for k in range(len(bits))}
    base.update(clp=nom["P"], clpn=nom["PN"])
    t1 = T1
    span = LONG * deck.corner.stretch     # a long CLK level at this corner
    if level == "low":
        # a long pulse, then CLK low for x, then the measured pulse
        edges = lambda x: [(t1, t1 + span), (t1 + span + x, t1 + 2 * span + x)]
        ref, meas_k = 1, 2
    else:
        # the measured pulse with CLK high for x, then a long one after a long low
        edges = lambda x: [(t1, t1 + x), (t1 + x + span, t1 + x + 2 * span)]
        ref, meas_k = 2, 1
    t_end = t1 + 3 * span + 1.0
    sets = [f"alterparam {k} = {v:.6g}" for k, v in {**base, **_clock(deck, edges(1.0), s)}.items()
            if k not in ("tr1", "tf1", "tf0")]
    if level == "low":
        moving = ["let tt = (mid + {:.6g}) * 1e-9".format(t1 + span), "alterparam tr1 = $&tt",
                  "let tt = (mid + {:.6g}) * 1e-9".format(t1 + 2 * span), "alterparam tf1 = $&tt",
                  f"alterparam tf0 = {(t1 + span) * 1e-9:.6g}"]
        # the reference pulse's peak, and the measured one's
        peaks = [f"meas tran pkr MAX v(p) FROM={t1:.6g}n TO={t1 + span:.6g}n",
                 f"meas tran pk MAX v(p) FROM={t1 + span:.6g}n TO={t_end:.4g}n"]
    else:
        moving = ["let tt = (mid + {:.6g}) * 1e-9".format(t1), "alterparam tf0 = $&tt",
                  "let tt = (mid + {:.6g}) * 1e-9".format(t1 + span), "alterparam tr1 = $&tt",
                  "let tt = (mid + {:.6g}) * 1e-9".format(t1 + 2 * span), "alterparam tf1 = $&tt"]
        peaks = ["let tw = ({:.6g} + mid + {:.6g}) * 1e-9".format(t1, span / 2),
                 f"meas tran pk MAX v(p) FROM={t1:.6g}n TO=$&tw",
                 f"meas tran pkr MAX v(p) FROM=$&tw TO={t_end:.4g}n"]
    # the full pulse: as high and as wide as after long CLK levels (a pulse need
    # not reach the rail: at ff a narrow one does not, even after long ones)
    probe = sets + moving + ["reset", f"tran 10p {t_end:.4g}n 0 {max_step_ps(t_end):.3g}p",
                             f"meas tran w{ref} TRIG v(p) VAL={h} RISE={ref} TARG v(p) VAL={h} FALL={ref}",
                             *peaks,
                             "let good = 0",
                             f"if pk > {1 - MIN_CLOCK_SHORT} * pkr",
                             f"meas tran w{meas_k} TRIG v(p) VAL={h} RISE={meas_k} TARG v(p) VAL={h} FALL={meas_k}",
                             f"if w{meas_k} > {1 - MIN_CLOCK_SHORT} * w{ref}", "let good = 1", "end",
                             "end"]
    name = f"clk_{level}"
    n = 0
    while span / 2 ** n > MIN_CLOCK_RES:
        n += 1
    lines = search.lines(name, "0.02", f"{span}", n, probe, "good > 0", (0.01, span))
    lines += [f"let res = {name}", f"let bound = bound_{name}"]
    deck.step({}, "none", lines, ["res", "bound"])


def trim_cap_step(deck: LoopDeck, spec, k: int):
    """A trim pin's capacitance: the pin ramps up and down alone, CLK low, the
    others low; the charge it draws over each ramp."""
    bits = [p for p in spec.inputs if p.startswith("T")]
    s, w = SLEWS[2], 2.0
    p = {f"b{j}": 0.0 for j in range(len(bits))}
    p.update(_clock(deck, [], SLEWS[2]))
    for j in range(len(bits)):
        p.update({f"tt{j}": 1e-6, f"tu{j}": 2e-6})
    p.update({f"tt{k}": T1 * 1e-9, f"tu{k}": (T1 + w) * 1e-9})
    ms = [f"meas tran q1 INTEG i(VT{k}) FROM={T1 - s:.4g}n TO={T1 + w - s:.4g}n",
          f"meas tran q2 INTEG i(VT{k}) FROM={T1 + w - s:.4g}n TO={T1 + 2 * w - s:.4g}n"]
    deck.step(p, f"tran {T1 + 2 * w}", ms, ["q1", "q2"])


def collect(spec, plan, res, corner) -> dict:
    vdd = corner.vdd
    bits = [p for p in spec.inputs if p.startswith("T")]
    n, m = len(SLEWS), len(LOAD_FRACTIONS)
    arcs, clk_power, caps, leak = [], {}, [], []
    tabs, min_clock, pin_cap = {}, {}, {}
    for key, r in zip(plan, res):
        if key[0] == "leak":
            w, _ = logic.when(key[1])
            leak.append({"when": w, "value": leakage_nw(r["lk"], vdd)})
            continue
        if key[0] == "min_clock":
            if r["bound"]:
                raise kit.ToolError(f"{spec.name} at {corner.name}: the CLK {key[1]} time search ended on "
                                    f"its window's end ({r['res']:.3f} ns), not on a measurement")
            min_clock[key[1]] = r["res"]
            continue
        if key[0] == "trim_cap":
            pin_cap[key[1]] = {"rise": abs(r["q1"]) / vdd * 1e12, "fall": abs(r["q2"]) / vdd * 1e12}
            continue
        code, li, clp, clpn = key
        for out, net in (("P", "p"), ("PN", "pn")):
            t = tabs.setdefault((code, out), {k: [[0.0] * m for _ in range(n)] for k in
                                              ("cell_rise", "cell_fall", "rise_transition", "fall_transition")})
            for si in range(n):
                rs = {k: r[f"{k}_{net}_{si}"] for k in ("d1", "d2", "s1", "s2")}
                for table, v in tables_of(out, rs).items():
                    t[table][si][li] = v
        if li == 0:
            for si in range(n):
                e_r = -r[f"er_{si}"] * vdd - (clp + clpn) * vdd * vdd
                e_f = -r[f"ef_{si}"] * vdd
                cp = clk_power.setdefault(code, {"rise_power": [0.0] * n, "fall_power": [0.0] * n})
                cp["rise_power"][si] = e_r * 1e12
                cp["fall_power"][si] = e_f * 1e12
                if 1 <= si <= 3:
                    caps.append(abs(r[f"qc_{si}"]) / vdd * 1e12)
    for (code, out), t in sorted(tabs.items()):
        side = {b: (code >> k) & 1 for k, b in enumerate(bits)}
        w, sdf = logic.when(side)
        arcs.append({"pin": "CLK", "out": out, "code": code, "when": w, "sdf_cond": sdf, **t})
    clk = []
    for code, cp in sorted(clk_power.items()):
        w, _ = logic.when({b: (code >> k) & 1 for k, b in enumerate(bits)})
        clk.append({"when": w, **cp})
    return {"kind": "pulse", "slews": list(SLEWS), "loads": list(loads_for(spec, "P")),
            "out_loads": {o: list(loads_for(spec, o)) for o in ("P", "PN")}, "arcs": arcs,
            "clk_power": clk, "leakage": leak, "min_clock": min_clock,
            "pin_cap": {"CLK": {"rise": sum(caps) / len(caps), "fall": sum(caps) / len(caps)}, **pin_cap},
            "nominal": {k: v * 1e12 for k, v in nominal(spec).items()}}


# --- function against the Verilog model -------------------------------------------
def function_check(spec, netlist: Path, model: Path, corner: C.Corner, work: Path):
    """For every code, one CLK period: the model and the extracted netlist
    must agree on the number of P pulses (P high, PN low) after the rising
    edge and after the falling edge, and on P and PN between pulses.  The
    circuit's pulse must be full swing; its timing is the corner's own."""
    from . import function as F  # noqa
    from .. import kit
    vdd = corner.vdd
    bits = [p for p in spec.inputs if p.startswith("T")]
    n = 2 ** len(bits)
    period, rise_at, fall_at = 6.0, 1.0, 3.5
    work = Path(work).resolve()
    (work / "icarus").mkdir(parents=True, exist_ok=True)
    tb = work / "icarus" / f"tb_{spec.name}.v"
    body = []
    for code in range(n):
        tv = " ".join(f"{b} = {(code >> k) & 1};" for k, b in enumerate(bits))
        body += [f"    {tv} np = 0; nn = 0;", f"    #{rise_at} CLK = 1;", f"    #{fall_at - rise_at - 0.2:.3f};",
                 f"    $display(\"@@ {code} rise %0d %0d %b %b\", np, nn, P, PN); np = 0; nn = 0;",
                 "    #0.2 CLK = 0;", f"    #{period - fall_at - 0.1:.3f};",
                 f"    $display(\"@@ {code} fall %0d %0d %b %b\", np, nn, P, PN);", "    #0.1;"]
    tb.write_text("`timescale 1ns/1ps\nmodule tb;\n  reg CLK = 0" + "".join(f", {b} = 0" for b in bits) +
                  ";\n  wire P, PN;\n  integer np = 0, nn = 0;\n"
                  f"  {spec.name} dut (.CLK(CLK), " + "".join(f".{b}({b}), " for b in bits) + ".P(P), .PN(PN));\n"
                  "  always @(posedge P) np = np + 1;\n  always @(negedge PN) nn = nn + 1;\n"
                  "  initial begin\n" + "\n".join(body) + "\n    $finish;\n  end\nendmodule\n")
    exe = tb.with_suffix(".vvp")
    kit.run(["iverilog", "-g2012", "-o", str(exe), str(tb), str(Path(model).resolve())], tb.parent)
    out = kit.run(["vvp", "-n", str(exe)], tb.parent)
    want = {}
    for line in out.splitlines():
        if line.startswith("@@ "):
            f = line.split()
            want[(int(f[1]), f[2])] = (int(f[3]), int(f[4]), f[5], f[6])
    deck = LoopDeck(corner, f"redly function check of {spec.name}")
    deck.netlist(spec.name, netlist)
    conns = {"VPWR": "vp", "VPB": "vp", "VGND": "0", "VNB": "0", "CLK": "clk", "P": "p", "PN": "pn"}
    conns.update({b: f"t{k}" for k, b in enumerate(bits)})
    deck.dut(spec.name, conns)
    deck.line(f"Vvp vp 0 {vdd}")
    e = F.EDGE
    clk = [(0.0, 0.0)]
    for code in range(n):
        t0 = code * period
        clk += [(t0 + rise_at, 0.0), (t0 + rise_at + e, vdd), (t0 + fall_at, vdd), (t0 + fall_at + e, 0.0)]
    deck.line("Vclk clk 0 PWL(" + " ".join(f"{a:.4f}n {b:.4g}" for a, b in clk) + ")")
    for k, b in enumerate(bits):
        pts, lvl = [(0.0, 0.0)], 0
        for code in range(n):
            v = (code >> k) & 1
            if v != lvl:
                pts += [(code * period, vdd * lvl), (code * period + e, vdd * v)]
                lvl = v
        deck.line(f"VT{k} t{k} 0 PWL(" + " ".join(f"{a:.4f}n {x:.4g}" for a, x in pts) + ")")
    nom = nominal(spec)
    deck.line(f"CP p 0 {nom['P']}")
    deck.line(f"CPN pn 0 {nom['PN']}")
    ms, keys = [], []
    for code in range(n):
        t0 = code * period
        for edge, a, b in (("rise", rise_at, fall_at - 0.2), ("fall", fall_at, period - 0.1)):
            ms += [f"meas tran pmax{edge}{code} MAX v(p) FROM={t0 + a:.4f}n TO={t0 + b:.4f}n",
                   f"meas tran nmin{edge}{code} MIN v(pn) FROM={t0 + a:.4f}n TO={t0 + b:.4f}n",
                   f"meas tran pend{edge}{code} FIND v(p) AT={t0 + b:.4f}n",
                   f"meas tran nend{edge}{code} FIND v(pn) AT={t0 + b:.4f}n"]
            keys += [f"{k}{edge}{code}" for k in ("pmax", "nmin", "pend", "nend")]
    deck.step({}, f"tran {n * period - 0.05}", ms, keys)
    res = deck.run(work / corner.name / f"func_{spec.name}.sp")[0]

    def level(x):
        return "1" if x >= (1 - F.SWING) * vdd else "0" if x <= F.SWING * vdd else "x"

    problems = []
    for code in range(n):
        for edge in ("rise", "fall"):
            wp, wn, wpe, wne = want.get((code, edge), (None, None, None, None))
            pulsed = res[f"pmax{edge}{code}"] >= (1 - F.SWING) * vdd and res[f"nmin{edge}{code}"] <= F.SWING * vdd
            quiet = res[f"pmax{edge}{code}"] <= F.SWING * vdd and res[f"nmin{edge}{code}"] >= (1 - F.SWING) * vdd
            got = 1 if pulsed else 0 if quiet else None
            if got is None:
                problems.append(f"code {code}, CLK {edge}: P reached {res[f'pmax{edge}{code}']:.3f} V, "
                                f"PN {res[f'nmin{edge}{code}']:.3f} V: neither a full pulse nor quiet")
            elif got != min(wp, 1) or (wp or 0) > 1 or (wn or 0) != (wp or 0):
                problems.append(f"code {code}, CLK {edge}: {got} pulse(s), model gives {wp} on P, {wn} on PN")
            for name, key, exp in (("P", "pend", wpe), ("PN", "nend", wne)):
                if level(res[f"{key}{edge}{code}"]) != exp:
                    problems.append(f"code {code}, after CLK {edge}: {name}={res[f'{key}{edge}{code}']:.3f} V, model {exp}")
    return problems, ("every code: one full-swing pulse (P high, PN low) after the rising CLK edge and none "
                      "after the falling edge, P and PN settled between, as the Verilog model gives")
