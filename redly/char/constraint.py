"""The latch's setup and hold: searches on the latch alone, its P and PN the
waveforms the pulse generator gave them.

The generator drives P and PN at the lightest and the heaviest load it may
drive (CONSTRAINT_FRACTIONS of its ten-latch load), with the latch among
the load, and its P and PN are recorded there (latch.calibrate_step).
Every probe of a search then replays those two waveforms into the latch
on voltage sources: the same edges, shapes and P-PN skew, without
re-simulating the generator's delay chain, which cost two thirds of every
probe.  A probe is one transient; D moves once, at a time that the search
(search.py) chooses relative to the closing edge's 50 % point.
"""
from __future__ import annotations

import re
from pathlib import Path

from . import search
from .bench import LoopDeck, max_step_ps, pwl_source
from .nldm import SLEWS

D_SLEWS = (SLEWS[0], 0.3, SLEWS[-1])      # ns: the tables' D transitions
CONSTRAINT_FRACTIONS = (0.1, 1.2)         # of the generator's ten-latch load: lightest and heaviest
RESOLUTION = 0.001                        # ns: setup, hold and pulse width found to 1 ps
CAPTURE = 0.9                             # Q within 10 % of the rail counts as captured
T_CAL = 0.5                               # ns: the CLK edge of the recording
CLOSE_MAX = 1.5                           # ns: no pulse closes later after its CLK edge (times Corner.stretch)
FAR = 1e-6                                # s: an edge put out of the way
ND = 3                                    # D's edges in the source
# a replayed waveform keeps every point it needs to stay within this of the recording (V)
REPLAY_TOLERANCE = 0.5e-3
# and the coarser copy whose corners mark its edges for the step control (replay_circuit)
BREAKPOINT_TOLERANCE = 10e-3

# Searches start from a prediction, in the order they run: the heaviest
# generator load first, D's transitions from the fastest.  The first setup of
# each edge searches the whole window the bench allows; a later setup starts
# from the one before plus the usual rise with D's transition, a hold from
# minus the setup of its point plus the usual aperture (the spans below cover
# every shipped corner's, plat_1 and plat_2); at the lightest load a point
# starts from the heaviest's, shifted as the point before was.  A prediction
# that misses costs a wider window (search.py).
SETUP_STEP = (None, (0.09, 0.06), (0.35, 0.4))             # ns: (rise over the point before, +-)
APERTURE = ((0.045, 0.045), (0.055, 0.045), (0.135, 0.1))  # ns: (hold + setup, +-)
SHIFT_WARM = (0.08, 0.03, 0.06)                            # ns: +- at the light load, per D transition


def close_max(corner) -> float:
    """ns: the latest a pulse closes after its CLK edge at `corner`."""
    return CLOSE_MAX * corner.stretch


def recording(corner) -> float:
    """ns: a recording's length at `corner`."""
    return T_CAL + close_max(corner) + 1.0 * corner.stretch


def halvings(width: float) -> int:
    n = 0
    while width / 2 ** n > RESOLUTION:
        n += 1
    return n


def span(sd: float, corner) -> float:
    """The largest |setup| or |hold| (ns) the bench can place for a D ramp
    of sd at `corner`: a slow D edge moves the constraint by up to its own
    length."""
    return (0.8 + 1.7 * sd / 1.2) * corner.stretch


def var(kind: str, edge: str, di: int, fi: int) -> str:
    return f"g_{kind}_{edge}_{di}_{fi}"


def search_order() -> list[tuple[int, str, str, int]]:
    """(fi, kind, edge, di) in the order the searches run."""
    return [(fi, kind, edge, di) for fi in reversed(range(len(CONSTRAINT_FRACTIONS)))
            for kind in ("setup", "hold") for edge in ("rise", "fall") for di in range(len(D_SLEWS))]


def predictor(kind: str, edge: str, di: int, fi: int) -> tuple[str, float] | None:
    """An ngspice expression for the expected result of a point from the
    points already searched, and the half-width of the window around it;
    None for the first setup of an edge."""
    heavy = len(CONSTRAINT_FRACTIONS) - 1
    if fi != heavy:
        guess = var(kind, edge, di, heavy)
        if di:
            guess += f" + {var(kind, edge, di - 1, fi)} - {var(kind, edge, di - 1, heavy)}"
        return guess, SHIFT_WARM[di]
    if kind == "hold":
        a, w = APERTURE[di]
        return f"{a} - {var('setup', edge, di, fi)}", w
    if di == 0:
        return None
    step, w = SETUP_STEP[di]
    return f"{var(kind, edge, di - 1, fi)} + {step}", w


# --- the recorded waveforms ------------------------------------------------------
def record_lines(path: Path) -> list[str]:
    """ngspice lines, after the recording transient, that write v(p) and v(pn)."""
    return ["set wr_singlescale", "set wr_vecnames", f"wrdata {Path(path).resolve()} v(p) v(pn)"]


def thin(ts: list[float], vs: list[float], tol: float = REPLAY_TOLERANCE) -> list[int]:
    """Indices of the points to keep so that straight lines between them stay
    within tol of every recorded point (Douglas-Peucker, iterative)."""
    keep = {0, len(ts) - 1}
    stack = [(0, len(ts) - 1)]
    while stack:
        a, b = stack.pop()
        worst, at = 0.0, None
        for i in range(a + 1, b):
            f = (ts[i] - ts[a]) / (ts[b] - ts[a])
            err = abs(vs[i] - (vs[a] + f * (vs[b] - vs[a])))
            if err > worst:
                worst, at = err, i
        if at is not None and worst > tol:
            keep.add(at)
            stack += [(a, at), (at, b)]
    return sorted(keep)


def read_recording(path: Path) -> dict[str, tuple[list[float], list[float]]]:
    """{net: (times s, volts)} of a recording, each thinned to REPLAY_TOLERANCE."""
    rows = [line.split() for line in Path(path).read_text().splitlines()[1:] if line.strip()]
    t = [float(r[0]) for r in rows]
    out = {}
    for k, net in ((1, "p"), (2, "pn")):
        v = [float(r[k]) for r in rows]
        # strictly rising times (the simulator may repeat a breakpoint)
        idx = [i for i in range(len(t)) if i == 0 or t[i] > t[i - 1]]
        tt, vv = [t[i] for i in idx], [v[i] for i in idx]
        keep = thin(tt, vv)
        out[net] = ([tt[i] for i in keep], [vv[i] for i in keep])
    return out


def replay_circuit(deck: LoopDeck, cell: str, storage: str, wave: dict, pulses: int = 1):
    """The latch alone, P and PN the recorded waveforms played `pulses`
    times, shifted by {tw}, {tw1} ... (the recording's CLK edge at T_CAL
    lands at tw + T_CAL; a later one starts at least a recording after the
    one before, and far away unless a step sets it), D a ramp source."""
    vdd = deck.vdd
    shifts = ["tw"] + [f"tw{j}" for j in range(1, pulses)]
    deck.params.update(sd=0.05e-9, d0=0.0, cl=1e-15, icq=0.0, tw=1e-9)
    deck.params.update({s: FAR * (j + 1) for j, s in enumerate(shifts[1:])})
    deck.line(f"Vvp vp 0 {vdd}")
    for net, (ts, vs) in wave.items():
        # The waveform on a behavioural source, and its edges as the corners of
        # a coarser copy on a PWL source that drives nothing.  ngspice makes
        # every corner of a PWL source a breakpoint and restarts its step there:
        # the ~190 corners of each recording made 60 % of a probe's time points
        # (220 probes of plat_1 at tt: 209188 points; 84368 on the behavioural
        # source alone), but without breakpoints the steps through P's edge grew
        # and Q's opening transitions came out 2-4 % slower.  With the coarse
        # copy's corners at the edges every table point is within 2 % of the
        # all-breakpoint replay (at 20 mV plat_2's opening transition at
        # ss_100C_1v60 was still 2.35 % off; at 10 mV 0.4 %, and 28 % fewer
        # points at ff_100C_1v95).
        def points(keep):
            return [("0", f"{vs[0]:.6g}")] + [(f"{{{s}+{ts[i]:.6g}}}", f"{vs[i]:.6g}")
                                              for j, s in enumerate(shifts) for i in keep if ts[i] > 0 or j > 0]
        full, edges = points(range(len(ts))), points(thin(ts, vs, BREAKPOINT_TOLERANCE))
        deck.line(f"B{net.upper()} {net} 0 V=pwl(time, " + ", ".join(f"{t}, {v}" for t, v in full) + ")")
        deck.line(f"VEDGE{net.upper()} edge_{net} 0 PWL(" + " ".join(f"{t} {v}" for t, v in edges) + ")")
        deck.line(f"REDGE{net.upper()} edge_{net} 0 1meg")
    conns = {"VPWR": "vp", "VPB": "vp", "VGND": "0", "VNB": "0", "D": "d", "P": "p", "PN": "pn", "Q": "q"}
    for p in deck.ports(cell):
        conns.setdefault(p, f"nc_{p}")
    deck.dut(cell, conns)
    pwl_source(deck, "D", "d", ND, "td", "sd", "d0")
    deck.line("CQ q 0 {cl}")
    # the stored value at the operating point, on the storage node (closed there)
    deck.line(f".ic v(xdut.{storage})={{(1-icq)*{vdd}}}")


def constraint_step(deck: LoopDeck, kind: str, edge: str, sd: float, load: float, di: int, fi: int,
                    close: float):
    """Search the setup (D arrives before the closing edge) or hold (D moves
    after it) time of a rising D to P's closing edge, or of a falling D to
    PN's, at D slew sd (ns).  `close`: the closing edge's 50 % point after
    the CLK edge in the recording (ns).  The latch starts holding the old
    value (operating point); the pulse must capture the new one (setup) or
    keep it out (hold)."""
    vdd = deck.vdd
    v = 1 if edge == "rise" else 0
    rd, x = sd / 1.2, span(sd, deck.corner)
    t_clk = 0.3 + x + rd                   # D's earliest ramp after the start
    t_end = t_clk + close_max(deck.corner) + x + rd + 1.0 * deck.corner.stretch
    base = {"sd": sd * 1e-9, "cl": load * 1e-12, "d0": float(1 - v), "icq": float(1 - v),
            "tw": (t_clk - T_CAL) * 1e-9, **{f"td{k}": FAR * (k + 1) for k in range(1, ND)},
            # a second replayed pulse (replay_circuit) out of the way again
            **{k: FAR * (j + 2) for j, k in enumerate(sorted(p for p in deck.params if re.fullmatch(r"tw\d+", p)))}}
    sign = "-" if kind == "setup" else "+"
    if kind == "setup":
        # captured: Q ends within 10 % of the new value
        probe_m = f"meas tran qe FIND v(q) AT={t_end - 0.05:.4g}n"
        ok = f"qe > {CAPTURE * vdd}" if v else f"qe < {(1 - CAPTURE) * vdd}"
    else:
        # kept: Q never leaves the stored rail by more than 10 % once the pulse has opened
        probe_m = f"meas tran qe {'MAX' if v else 'MIN'} v(q) FROM={t_clk:.4g}n TO={t_end:.4g}n"
        ok = f"qe < {(1 - CAPTURE) * vdd}" if v else f"qe > {CAPTURE * vdd}"
    probe = [f"let tt = {t_clk + close:.6g}e-9 {sign} mid * 1e-9", "alterparam td0 = $&tt"]
    probe += [f"alterparam {k} = {val:.6g}" for k, val in base.items()]
    probe += ["reset", f"tran 10p {t_end:.4g}n 0 {max_step_ps(t_end):.3g}p", probe_m]
    guess = predictor(kind, edge, di, fi)
    if guess is None:
        lo, hi, n = f"{-x:.6g}", f"{x:.6g}", halvings(2 * x)
    else:
        g, w = guess
        lo, hi, n = f"({g}) - {w}", f"({g}) + {w}", halvings(2 * w)
    name = var(kind, edge, di, fi)
    lines = search.lines(name, lo, hi, n, probe, ok, (-x, x))
    lines += [f"let res = {name}", f"let bound = bound_{name}"]
    deck.step({}, "none", lines, ["res", "bound"])
