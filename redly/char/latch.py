"""The pulsed latch on the bench: function against its Verilog model, and its
Liberty data.

The latch writes through two paths that open and close on different pins:
a 1 through the nfets gated by P (D high pulls the storage node low, Q
rises), a 0 through the pfets gated by PN (Q falls).  In the pair, PN is P
inverted by the generator's last stage, so its edges come later than P's.
The Liberty says so: Q rises from P's rising edge and falls from PN's
falling edge; D rising is constrained to P's closing (falling) edge, D
falling to PN's closing (rising) edge.  STA then takes each from the edge
the generator really delivers at its load, whatever the skew between them.

Two sessions.  In the first, one test circuit drives P and PN from ideal
ramps (PN's edges SKEW after P's): the transparent D -> Q arc, the minimum
pulse widths and the leakage; in a second a pulse generator (pulsegen_2 at
its widest code) drives P and PN, loaded as by 0.1 to 1.2 of its ten
latches with this latch among them, and P and PN are recorded at the
latch's pins at each load.  The second session replays each recording into
the latch alone: the opening arcs (tabled against the edge rates the
generator gives at those loads) and the setup and hold searches get the
edges, the P-PN skew and the edge shapes the latch really gets, without
re-simulating the generator's delay chain for every point.  (With ideal
ramps, whose turn-off point sits where a ramp puts it and not where a
gate's slower tail does, the hold times came out 10-40 ps optimistic
against the generator-driven pair; the replayed opening arcs agree with
the generator-driven ones within 2 %.)  Setup and hold are tabled against
D's transition and the closing edge's (P's or PN's) at the lightest and the
heaviest load: the skew between P and PN grows with the load (40 ps at a
tenth of it, 190 ps at 1.2, tt), and a hold taken at one load was up to
70 ps optimistic at another; between the two it is linear in the edge rate
to a few ps (measured at 0.3, 0.6 and 1.0), and the line lies on the
pessimistic side.  The searches bisect inside ngspice (search.py).
"""
from __future__ import annotations

from pathlib import Path

from .. import logic, template as T
from . import corners as C, pulse, search
from .bench import LoopDeck, leakage_nw, max_step_ps, pwl_source
from .constraint import (CAPTURE, CONSTRAINT_FRACTIONS, D_SLEWS, T_CAL, close_max, constraint_step, recording,
                         halvings, read_recording, record_lines, replay_circuit, search_order)
from .nldm import SLEWS, LOADS_X1, settle_ns

# P: up to three pulses, D: up to three changes
NP, ND = 3, 3
FAR = 1e-6                      # a corner put out of the way (s)
SKEW = 0.05                     # ns: PN's edges after P's, the generator's PN inverter
# P and PN come from a pulse generator, whose outputs stay well under this
# (pin max_transition); D may be any net, as slow as the delay tables go
CLOCK_MAX_TRANSITION = 0.5
DRIVER = f"{T.LIB}__pulsegen_2"      # the generator that drives P and PN in the second circuit,
# at its widest pulse: the edges are the same at every code, and the narrowest
# pulse at ff into a heavily loaded Q falls short of the minimum pulse width
# (that is the minimum pulse width check's business, not the arcs')
DRIVER_SLEW = 0.05                   # ns: its CLK
# the recordings (one per generator load fraction) the constraint fractions replay
CONSTRAINT_AT = tuple(pulse.LOAD_FRACTIONS.index(f) for f in CONSTRAINT_FRACTIONS)


def circuit(deck: LoopDeck, cell: str):
    deck.params.update(sd=0.05e-9, sp=0.05e-9, d0=0.0, p0=0.0, sk=SKEW * 1e-9, cl=LOADS_X1[2] * 1e-12)
    conns = {"VPWR": "vp", "VPB": "vp", "VGND": "0", "VNB": "0", "D": "d", "P": "p", "PN": "pn", "Q": "q"}
    for p in deck.ports(cell):
        conns.setdefault(p, f"nc_{p}")
    deck.dut(cell, conns)
    deck.line(f"Vvp vp 0 {deck.vdd}")
    # P: 2*NP edges from {p0} (1: the latch starts open); PN the same edges
    # SKEW later, inverted; D: ND edges from {d0}
    pwl_source(deck, "P", "p", 2 * NP, "tp", "sp", "p0")
    pwl_source(deck, "PN", "pn", 2 * NP, "tp", "sp", "(1-p0)", offset="+sk")
    pwl_source(deck, "D", "d", ND, "td", "sd", "d0")
    deck.line("CQ q 0 {cl}")
    deck.storage = f"xdut.{storage_node(deck.includes[cell], cell)}"


def _far(n: int, prefix: str, used: int) -> dict:
    return {f"{prefix}{k}": FAR * (k + 1) for k in range(used, n)}


# --- Liberty data -----------------------------------------------------------------
def characterize(spec, netlist: Path, corner: C.Corner, work: Path) -> dict:
    deck = LoopDeck(corner, f"redly latch characterisation of {spec.name}")
    deck.netlist(spec.name, netlist)
    circuit(deck, spec.name)
    gen = LoopDeck(corner, f"redly latch characterisation of {spec.name}, driven by {DRIVER}")
    gen.netlist(spec.name, netlist)
    gen.netlist(DRIVER, Path(netlist).with_name(f"{DRIVER}.spice"))
    gen_circuit(gen, spec.name)
    loads = tuple(round(c * spec.drive, 6) for c in LOADS_X1)
    plan = []
    # 1. transparent D -> Q
    for si, s in enumerate(SLEWS):
        for li, c in enumerate(loads):
            dq_step(deck, spec, s, c)
            plan.append(("dq", si, li))
    # 2. minimum pulse width: the narrowest pulse that writes a 1 (P high), a 0 (PN low)
    for edge in ("rise", "fall"):
        width_step(deck, edge, 0.05, loads[2], settle=settle_ns(0.05, loads[2], spec.drive, corner.vdd))
        plan.append(("mpw", edge))
    # 3. the capacitance of P and PN: their charge on the generator's edges (6. below)
    # 4. leakage: each (D, P) state with each stored value
    for d in (0, 1):
        for stored in (0, 1):
            for popen in (0, 1):
                if popen and stored != d:
                    continue
                leak_step(deck, d, stored, popen)
                plan.append(("leak", d, popen, stored))
    # 5. P and PN from the generator at every load fraction (the latch among the load),
    # recorded: the opening arcs and the setup and hold searches replay them (6., 7.)
    folder = Path(work) / corner.name
    recordings = [folder / f"{spec.name}_pp{fi}.txt" for fi in range(len(pulse.LOAD_FRACTIONS))]
    for fi, rec in enumerate(recordings):
        calibrate_step(gen, spec, pulse.LOAD_FRACTIONS[fi], rec)
        plan.append(("cal", fi))
    res = deck.run(folder / f"{spec.name}.sp", then=[gen])
    # the latch alone on each recording (a second session: it needs them)
    close = {(key[0], k): r["tpc" if k == "rise" else "tnc"] * 1e9
             for (kind, *key), r in zip(plan, res) if kind == "cal" for k in ("rise", "fall")}
    reps = []
    for fi, rec in enumerate(recordings):
        rd = LoopDeck(corner, f"redly latch of {spec.name} on P and PN of {DRIVER} at "
                              f"{pulse.LOAD_FRACTIONS[fi]} of its load")
        rd.netlist(spec.name, netlist)
        replay_circuit(rd, spec.name, storage_node(netlist, spec.name), read_recording(rec), pulses=2)
        reps.append(rd)
    # 6. opening edges: P -> Q rising (a 1 written), PN -> Q falling (a 0)
    plan2 = []
    for fi in range(len(pulse.LOAD_FRACTIONS)):
        for li, c in enumerate(loads):
            open_step(reps[fi], spec, c)
            plan2.append(("open", fi, li))
    # 7. setup and hold of D rising to P's closing edge, of D falling to PN's, at the
    # lightest and the heaviest generator load, the heaviest's first
    order = search_order()
    for cfi, kind, edge, di in order:
        fi = CONSTRAINT_AT[cfi]
        constraint_step(reps[fi], kind, edge, D_SLEWS[di], loads[0], di, cfi, close[(fi, edge)])
    runs = list(dict.fromkeys(CONSTRAINT_AT[cfi] for cfi, *_ in order))
    runs = [fi for fi in range(len(reps)) if fi not in runs] + runs
    res2 = reps[runs[0]].run(folder / f"{spec.name}_replay.sp", then=[reps[fi] for fi in runs[1:]])
    for fi in runs:
        plan += [s for s in plan2 if s[1] == fi]
        plan += [("con", kind, edge, di, cfi) for cfi, kind, edge, di in order if CONSTRAINT_AT[cfi] == fi]
    return collect(spec, plan, res + res2, corner, loads)


def gen_circuit(deck: LoopDeck, cell: str):
    """The latch on P and PN from the generator (widest code), each net loaded by
    capacitors for the rest of its latches and wire; CLK a ramp source; the
    latch on a supply of its own."""
    vdd = deck.vdd
    deck.params.update(sd=0.05e-9, d0=0.0, cl=LOADS_X1[2] * 1e-12, cpx=1e-15, cnx=1e-15,
                       sc=DRIVER_SLEW * 1e-9, icq=0.0)
    deck.line(f"Vvp vp 0 {vdd}")
    deck.line(f"Vvg vg 0 {vdd}")
    deck.dut(DRIVER, {"VPWR": "vg", "VPB": "vg", "VGND": "0", "VNB": "0", "CLK": "clk", "T0": "vg", "T1": "vg",
                      "P": "p", "PN": "pn"}, name="XG")
    pwl_source(deck, "CLK", "clk", 6, "tc", "sc", "0")
    deck.line("CPX p 0 {cpx}")
    deck.line("CNX pn 0 {cnx}")
    # the latch's P and PN pins through 0 V sources: the charge each pin draws
    # on the generator's own edges (P and PN moving together, as in a block)
    deck.line("VIP p pl 0")
    deck.line("VIPN pn pnl 0")
    conns = {"VPWR": "vp", "VPB": "vp", "VGND": "0", "VNB": "0", "D": "d", "P": "pl", "PN": "pnl", "Q": "q"}
    for p in deck.ports(cell):
        conns.setdefault(p, f"nc_{p}")
    deck.dut(cell, conns)
    pwl_source(deck, "D", "d", ND, "td", "sd", "d0")
    deck.line("CQ q 0 {cl}")
    # the stored value at the operating point, on the storage node (the latch
    # is closed there, and would otherwise settle either way): no storing
    # pulse, whose edges cost the generator's whole delay chain twice
    deck.storage = f"xdut.{storage_node(deck.includes[cell], cell)}"
    deck.line(f".ic v({deck.storage})={{(1-icq)*{vdd}}}")


def storage_node(netlist: Path, cell: str) -> str:
    """The extracted name of the storage node: the gate of the output
    inverter, whose devices have a terminal on Q."""
    import re
    text = Path(netlist).read_text()
    body = text[text.index(f".subckt {cell}"):]
    for line in body.splitlines():
        f = line.split()
        if f and f[0].startswith("X") and len(f) > 5 and f[5].startswith("sky130"):
            d, g, s_ = f[1], f[2], f[3]
            if any(re.fullmatch(r"Q(\.c\d+)?", n) for n in (d, s_)):
                return g
    raise ValueError(f"{netlist}: no device of {cell} drives Q")


def _net_loads(fraction: float) -> dict:
    """The capacitors beside the latch on P and PN: `fraction` of the
    generator's ten-latch load, less this latch's own pins."""
    nom = pulse.nominal(L_SPEC())
    return {"cpx": max(1e-16, fraction * nom["P"] - pulse.LATCH_P_CAP),
            "cnx": max(1e-16, fraction * nom["PN"] - pulse.LATCH_PN_CAP)}


def L_SPEC():
    from .. import library as L
    return L.SPECS[DRIVER]


def q_edge_measures(vdd: float, trig_rise: str, trig_fall: str, after_rise: float, after_fall: float,
                    e_rise: tuple, e_fall: tuple, charges: dict) -> list[str]:
    """The measures of one Q-rising and one Q-falling arc: delay from its
    trigger ({h} stands for VDD/2), 20-80 % transitions, supply energy over
    each window and the input charge of each `charges` {key: (current,
    window)}.  Each Q edge is looked for only after its input edge
    (`after_*`, ns): the operating point may leave Q in either state."""
    h = vdd / 2
    a, b = f"TD={after_rise:.4g}n", f"TD={after_fall:.4g}n"
    out = [f"meas tran dr TRIG {trig_rise.format(h=h)} TARG v(q) VAL={h} {a} RISE=1",
           f"meas tran df TRIG {trig_fall.format(h=h)} TARG v(q) VAL={h} {b} FALL=1",
           f"meas tran sr TRIG v(q) VAL={0.2 * vdd} {a} RISE=1 TARG v(q) VAL={0.8 * vdd} {a} RISE=1",
           f"meas tran sf TRIG v(q) VAL={0.8 * vdd} {b} FALL=1 TARG v(q) VAL={0.2 * vdd} {b} FALL=1",
           f"meas tran er INTEG i(vvp) FROM={e_rise[0]:.4g}n TO={e_rise[1]:.4g}n",
           f"meas tran ef INTEG i(vvp) FROM={e_fall[0]:.4g}n TO={e_fall[1]:.4g}n"]
    out += [f"meas tran {k} INTEG {cur} FROM={w[0]:.4g}n TO={w[1]:.4g}n" for k, (cur, w) in charges.items()]
    return out


def tables_of(r: dict) -> dict:
    """The Liberty delay and transition entries (ns) of one arc step's measures."""
    return {"cell_rise": r["dr"] * 1e9, "cell_fall": r["df"] * 1e9,
            "rise_transition": r["sr"] * 1e9, "fall_transition": r["sf"] * 1e9}


def dq_step(deck: LoopDeck, spec, s: float, c: float):
    """One table point of the transparent D -> Q arc: the latch open from the
    start; D (slew s ns) rises at T1 and falls at T1 + w, Q loaded by c pF."""
    vdd = deck.vdd
    w = settle_ns(s, c, spec.drive, vdd)
    # the open latch first settles Q low from whatever state the operating
    # point left it in: a whole settling time before D moves
    t1 = 0.6 + w
    t2 = t1 + w
    p = {"sp": 0.05e-9, "sd": s * 1e-9, "cl": c * 1e-12, "d0": 0.0, "p0": 1.0,
         **_far(2 * NP, "tp", 0), "td0": t1 * 1e-9, "td1": t2 * 1e-9, **_far(ND, "td", 2)}
    ms = q_edge_measures(vdd, "v(d) VAL={h} RISE=1", "v(d) VAL={h} FALL=1",
                         t1 - s / 1.2, t2 - s / 1.2, (t1 - s, t2 - s), (t2 - s, t2 + w - s),
                         {"qd": ("i(vd)", (t1 - s, t2 - s))})
    deck.step(p, f"tran {t2 + w}", ms, ["dr", "df", "sr", "sf", "er", "ef", "qd"])


def open_step(deck: LoopDeck, spec, c: float):
    """One point of the opening arcs on a replay circuit (the generator's P
    and PN at one load fraction), Q loaded by c pF.  The latch starts
    holding 0 with D high; the first pulse opens: Q rises after P rises; D
    falls; the second opens: Q falls after PN falls.  The slew of P's and
    PN's opening edges at the latch, and the energy of the latch's own
    supply over each."""
    vdd = deck.vdd
    w = settle_ns(0.05, c, spec.drive, vdd)
    t1 = 0.5                                 # the first pulse's CLK edge in the recording
    # D falls once the first pulse has closed and Q has settled (a heavy Q
    # load charges for longer than the pulse: its energy belongs to this edge)
    late = close_max(deck.corner)
    td = t1 + max(late, w)
    # the second pulse's CLK edge: D settled, and the first recording played out
    t2 = max(td + late, t1 + recording(deck.corner) + 0.1)
    t_end = t2 + max(late, w) + 0.3
    p = {"sd": 0.05e-9, "cl": c * 1e-12, "d0": 1.0, "icq": 0.0,
         "tw": (t1 - T_CAL) * 1e-9, "tw1": (t2 - T_CAL) * 1e-9, "td0": td * 1e-9, **_far(ND, "td", 1)}
    lo, hi = 0.2 * vdd, 0.8 * vdd
    ms = q_edge_measures(vdd, "v(p) VAL={h} RISE=1", "v(pn) VAL={h} FALL=2",
                         t1, t2, (t1 - 0.05, td - 0.05), (t2 - 0.05, t_end), {})
    ms += [f"meas tran kp TRIG v(p) VAL={lo} RISE=1 TARG v(p) VAL={hi} RISE=1",
           f"meas tran kn TRIG v(pn) VAL={hi} FALL=2 TARG v(pn) VAL={lo} FALL=2"]
    deck.step(p, f"tran {t_end}", ms, ["dr", "df", "sr", "sf", "er", "ef", "kp", "kn"])


def _clock_times(t_clk: float) -> dict:
    """One rising CLK edge at t_clk (ns); CLK stays high to the end."""
    return {"tc0": t_clk * 1e-9, **_far(6, "tc", 1)}


def calibrate_step(deck: LoopDeck, spec, fraction: float, record: Path):
    """P and PN at the latch with the generator loaded by `fraction` of its
    ten latches, recorded into `record` for the replay circuits: when they
    close after the CLK edge (50 % points) and their edge rates there, the
    references of the setup and hold searches, and the charge each pin
    draws."""
    vdd = deck.vdd
    h, lo, hi = vdd / 2, 0.2 * vdd, 0.8 * vdd
    p = {"sd": 0.05e-9, "d0": 0.0, "icq": 0.0, **_net_loads(fraction), **_clock_times(T_CAL),
         **_far(ND, "td", 0)}
    t_end = recording(deck.corner)
    ms = [f"meas tran tpc TRIG v(clk) VAL={h} RISE=1 TARG v(p) VAL={h} FALL=1",
          f"meas tran tnc TRIG v(clk) VAL={h} RISE=1 TARG v(pn) VAL={h} RISE=1",
          f"meas tran kpc TRIG v(p) VAL={hi} FALL=1 TARG v(p) VAL={lo} FALL=1",
          f"meas tran knc TRIG v(pn) VAL={lo} RISE=1 TARG v(pn) VAL={hi} RISE=1"]
    # each pin's charge over its opening edge (to half way to its closing one) and its closing edge
    for net, first, second, probe, k in (("p", "RISE", "FALL", "vip", "p"), ("pn", "FALL", "RISE", "vipn", "n")):
        ms += [f"meas tran t1{k} WHEN v({net})={h} {first}=1", f"meas tran t2{k} WHEN v({net})={h} {second}=1",
               f"let mid{k} = (t1{k} + t2{k}) / 2",
               f"meas tran qo{k} INTEG i({probe}) FROM={T_CAL * 1e-9:.6g} TO=$&mid{k}",
               f"meas tran qc{k} INTEG i({probe}) FROM=$&mid{k} TO={t_end * 1e-9:.6g}"]
    ms += record_lines(record)
    deck.step(p, f"tran {t_end}", ms, ["tpc", "tnc", "kpc", "knc", "qop", "qcp", "qon", "qcn"])


def width_step(deck: LoopDeck, edge: str, sp: float, load: float, store: float | None = None,
               hi: float | None = None, settle: float = 0.0):
    """Search the narrowest pulse (50 % to 50 %) that writes !stored: P high
    writes a 1 (edge "rise"), PN low a 0 ("fall"), in (0, hi] ns after a
    first pulse `store` ns wide has written the stored value.  Written is
    read on the storage node (X = !Q), once Q has had `settle` ns to
    follow: while Q slews, the output inverter's overlap couples X away
    from the rail the (weak) keeper holds it at."""
    vdd = deck.vdd
    x = f"v({deck.storage})"
    v = 1 if edge == "rise" else 0
    r = sp / 1.2
    # the storing pulse (0.4 ns), the search's reach (1.5 ns) and the margins in this
    # corner's time, unless given
    k = deck.corner.stretch
    store = 0.4 * k if store is None else store
    hi = 1.5 * k if hi is None else hi
    t_store = 0.2 + r
    t_open = t_store + store + SKEW + 2 * r + 0.5 * k + settle
    t_end = t_open + hi + SKEW + 1.4 * k + settle
    base = {"sp": sp * 1e-9, "sd": 0.05e-9, "cl": load * 1e-12, "d0": float(1 - v), "p0": 0.0,
            "tp0": t_store * 1e-9, "tp1": (t_store + store) * 1e-9, "tp2": t_open * 1e-9,
            **_far(2 * NP, "tp", 4), "td0": (t_store + store + SKEW + r + 0.2) * 1e-9, **_far(ND, "td", 1)}
    # Q = v written means X = !v; the first pulse must have stored Q = !v (X = v),
    # or a pulse that "writes" v proves nothing
    ok = f"qe < {(1 - CAPTURE) * vdd}" if v else f"qe > {CAPTURE * vdd}"
    stored = f"qs > {CAPTURE * vdd}" if v else f"qs < {(1 - CAPTURE) * vdd}"
    probe = [f"let tt = ({t_open:.6g} + mid) * 1e-9", "alterparam tp3 = $&tt"]
    probe += [f"alterparam {k} = {val:.6g}" for k, val in base.items()]
    probe += ["reset", f"tran 10p {t_end:.4g}n 0 {max_step_ps(t_end):.3g}p",
              f"meas tran qe FIND {x} AT={t_end - 0.05:.4g}n",
              f"meas tran qs FIND {x} AT={t_open - 0.05:.4g}n",
              # a pulse that did not store the old value counts as too narrow
              f"let good = 0", f"if {stored}", f"if {ok}", "let good = 1", "end", "end"]
    name = f"mpw_{edge}"
    lines = search.lines(name, "0.005", f"{hi:.6g}", halvings(hi), probe, "good > 0", (0.002, hi))
    lines += [f"let res = {name}", f"let bound = bound_{name}"]
    deck.step({}, "none", lines, ["res", "bound"])


def leak_step(deck: LoopDeck, d: int, stored: int, popen: int):
    """Average supply current in a quiet window long after setting the state:
    the long keeper settles for a few ns after a write."""
    p = {"sp": 0.05e-9, "sd": 0.05e-9, "d0": float(stored), "p0": 1.0, "tp0": 0.2e-9}
    if popen:
        p.update({"tp1": 1.0e-9, **_far(2 * NP, "tp", 2)})
    else:
        p.update(_far(2 * NP, "tp", 1))
    if d != stored:
        p.update({"td0": 0.8e-9, **_far(ND, "td", 1)})
    else:
        p.update(_far(ND, "td", 0))
    deck.step(p, "tran 10", ["meas tran lk AVG i(vvp) FROM=8n TO=10n"], ["lk"])


class SearchBound(RuntimeError):
    pass


def collect(spec, plan, res, corner, loads) -> dict:
    vdd = corner.vdd
    m = len(loads)

    def table(n):
        return [[0.0] * m for _ in range(n)]

    names = ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power", "fall_power")
    nf = len(pulse.LOAD_FRACTIONS)
    dq = {k: table(len(SLEWS)) for k in names}
    op = {k: table(nf) for k in names}
    nc = len(CONSTRAINT_FRACTIONS)
    con = {(k, e): [[0.0] * nc for _ in D_SLEWS] for k in ("setup", "hold") for e in ("rise", "fall")}
    caps = {"D": []}
    pin_cap = {}
    mpw, leaks, bounds = {}, [], []
    opening = {"P": [[] for _ in range(nf)], "PN": [[] for _ in range(nf)]}
    cal = {"P": [0.0] * nc, "PN": [0.0] * nc, "p_close": [0.0] * nc, "pn_close": [0.0] * nc}
    for (kind, *key), r in zip(plan, res):
        if kind in ("dq", "open"):
            si, li = key
            tab = dq if kind == "dq" else op
            c = loads[li] * 1e-12
            for name, v in tables_of(r).items():
                tab[name][si][li] = v
            tab["rise_power"][si][li] = (-r["er"] * vdd - c * vdd * vdd) * 1e12
            tab["fall_power"][si][li] = -r["ef"] * vdd * 1e12
            if kind == "dq":
                if li == 0 and 0.05 <= SLEWS[si] <= 0.6:
                    caps["D"].append(abs(r["qd"]) / vdd * 1e12)
            else:
                opening["P"][si].append(r["kp"] * 1e9)
                opening["PN"][si].append(r["kn"] * 1e9)
        elif kind == "cal":
            if key[0] not in CONSTRAINT_AT:
                continue
            fi = CONSTRAINT_AT.index(key[0])
            for k, m_ in (("P", "kpc"), ("PN", "knc"), ("p_close", "tpc"), ("pn_close", "tnc")):
                cal[k][fi] = r[m_] * 1e9
            if fi == nc - 1:
                # at the heaviest load, nearest a generator's ten latches: P rises and
                # PN falls to open, and the other way round to close
                pin_cap["P"] = {"rise": abs(r["qop"]) / vdd * 1e12, "fall": abs(r["qcp"]) / vdd * 1e12}
                pin_cap["PN"] = {"fall": abs(r["qon"]) / vdd * 1e12, "rise": abs(r["qcn"]) / vdd * 1e12}
        elif kind in ("con", "mpw"):
            if r["bound"]:
                bounds.append(" ".join(map(str, (kind, *key))))
            if kind == "con":
                k, e, di, fi = key
                con[(k, e)][di][fi] = r["res"]
            else:
                mpw[key[0]] = r["res"]
        elif kind == "leak":
            d, popen, stored = key
            leaks.append((d, popen, stored, leakage_nw(r["lk"], vdd)))
    for clk in ("P", "PN"):
        if any(b <= a for a, b in zip(cal[clk], cal[clk][1:])):
            raise SearchBound(f"{spec.name} at {corner.name}: {clk}'s closing edge is not slower at a heavier "
                              f"generator load ({cal[clk]} ns): no constraint table axis")
    if bounds:
        raise SearchBound(f"{spec.name} at {corner.name}: a search ended on its window's end, not on a "
                          f"measurement ({', '.join(bounds[:4])}); widen the bench (constraint.span)")
    leakage = []
    for d, popen, stored, x in leaks:
        w, _ = logic.when({"D": d, "P": popen, "Q": stored})
        leakage.append({"when": w, "value": x})
    # the opening arcs' transition axis: the edge rate of P (PN) at the latch, the
    # mean over the Q loads of each generator load (it barely moves with Q's load)
    axis = {o: [sum(v) / len(v) for v in opening[o]] for o in opening}
    return {"kind": "latch", "slews": list(SLEWS), "loads": list(loads),
            "open_slews": axis, "d_slews": list(D_SLEWS), "constraint_clock_slews": cal,
            "clock_max_transition": CLOCK_MAX_TRANSITION, "driver": DRIVER,
            "dq": dq, "open": op,
            "setup": {"rise": con[("setup", "rise")], "fall": con[("setup", "fall")]},
            "hold": {"rise": con[("hold", "rise")], "fall": con[("hold", "fall")]},
            "min_pulse_width": {"P": mpw["rise"], "PN": mpw["fall"]},
            "pin_cap": {**{p: {"rise": sum(v) / len(v), "fall": sum(v) / len(v)} for p, v in caps.items()},
                        **pin_cap},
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
            # D moves an edge into its period (at 0 the first ramp would start on the first point)
            dpts += [(t + e, vdd * last), (t + 2 * e, vdd * d)]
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
