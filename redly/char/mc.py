"""`make mc`: mismatch Monte Carlo of the pulse width, every code, with the
kit's mismatch models (sections tt_mm and ss_mm of the combined library).

Each run draws new device mismatch (ngspice re-reads the circuit, seeded);
the circuit holds one copy of the pulse generator per code (trim pins tied),
the copy at the working code (the narrowest whose pulse is at least 1.25
times the latch's minimum pulse width at the corner, as `make verify` finds
it: the code a user sets there) feeding ten pulsed latches and the others
their nominal load.  Per run: the width of each code's pulse and whether
the working code's pulse writes D = 1 and then D = 0 into all ten latches.
"""
from __future__ import annotations

import math
import statistics
import sys
import time
from pathlib import Path

from .. import library as L, template as T
from . import corners as C, pulse
from .bench import LoopDeck
from .verify import LATCH, N_LATCHES, CAPTURE

RUNS = 100
SEED = 20261216
MC_CORNERS = {"tt": C.Corner("tt_025C_1v80_mm", "tt_mm", 25.0, 1.80),
              "ss": C.Corner("ss_100C_1v60_mm", "ss_mm", 100.0, 1.60)}


def session(spec, nets: dict, corner: C.Corner, work: Path, runs: int = RUNS, code: int = 0) -> dict:
    deck = LoopDeck(corner, f"redly mismatch Monte Carlo of {spec.name}")
    vdd, h = corner.vdd, corner.vdd / 2
    deck.netlist(spec.name, nets[spec.name])
    deck.netlist(LATCH, nets[LATCH])
    bits = [p for p in spec.inputs if p.startswith("T")]
    codes = 2 ** len(bits)
    deck.line(f"Vvp vp 0 {vdd}")
    e = 0.05
    deck.line(f"Vclk clk 0 PWL(0 0 1n 0 {1 + e}n {vdd} 2.5n {vdd} {2.5 + e}n 0 4n 0 {4 + e}n {vdd} 5.5n {vdd} {5.5 + e}n 0)")
    deck.line(f"Vd d 0 PWL(0 0 0.5n 0 {0.5 + e}n {vdd} 3n {vdd} {3 + e}n 0)")
    nom = pulse.nominal(spec)
    for c in range(codes):
        conns = {"VPWR": "vp", "VPB": "vp", "VGND": "0", "VNB": "0", "CLK": "clk", "P": f"p{c}", "PN": f"pn{c}"}
        conns.update({b: ("vp" if (c >> k) & 1 else "0") for k, b in enumerate(bits)})
        deck.dut(spec.name, conns, name=f"XG{c}")
        if c == code:
            w = spec.params["wire"]
            deck.line(f"CWP p{c} 0 {w}")
            deck.line(f"CWN pn{c} 0 {w}")
            for i in range(N_LATCHES):
                deck.dut(LATCH, {"VPWR": "vp", "VPB": "vp", "VGND": "0", "VNB": "0", "D": "d",
                                 "P": f"p{c}", "PN": f"pn{c}", "Q": f"q{i}"}, name=f"XL{i}")
                deck.line(f"CQ{i} q{i} 0 2f")
        else:
            deck.line(f"CP{c} p{c} 0 {nom['P']}")
            deck.line(f"CPN{c} pn{c} 0 {nom['PN']}")
    ms = [f"meas tran w{c} TRIG v(p{c}) VAL={h} RISE=1 TARG v(p{c}) VAL={h} FALL=1" for c in range(codes)]
    ms += [f"meas tran a{i} FIND v(q{i}) AT=2.9n" for i in range(N_LATCHES)]
    ms += [f"meas tran z{i} FIND v(q{i}) AT=5.9n" for i in range(N_LATCHES)]
    keys = [f"w{c}" for c in range(codes)] + [f"a{i}" for i in range(N_LATCHES)] + [f"z{i}" for i in range(N_LATCHES)]
    for _ in range(runs):
        deck.step({}, "tran 6", ms, keys)
    text_path = Path(work) / "mc" / f"mc_{spec.name}_{corner.name}.sp"
    # one session takes about 20 minutes: say when each starts and ends
    t0 = time.time()
    print(f"[mc] {spec.name} {corner.name}: {runs} runs ...", file=sys.stderr, flush=True)
    res = deck.run(text_path, prelude=[f"set rndseed={SEED}"])
    print(f"[mc] {spec.name} {corner.name}: done in {time.time() - t0:.0f} s", file=sys.stderr, flush=True)
    widths = [[r[f"w{c}"] * 1e9 for r in res] for c in range(codes)]
    captures = [all(r[f"a{i}"] >= CAPTURE * vdd and r[f"z{i}"] <= (1 - CAPTURE) * vdd for i in range(N_LATCHES))
                for r in res]
    return {"widths": widths, "captures": captures, "code": code}


def summary(w: list[float]) -> tuple:
    return statistics.fmean(w), statistics.stdev(w), min(w), max(w)


def run(out: Path, report: Path, corner_names=("tt", "ss"), runs: int = RUNS) -> bool:
    from concurrent.futures import ThreadPoolExecutor
    from .run import ours
    from ..files import publish
    out = Path(out)
    specs = [L.SPECS[n] for n in L.names() if L.SPECS[n].kind == "pulse"]
    nets = ours(out, [s.name for s in specs] + [LATCH])
    from . import verify
    jobs = [(s, MC_CORNERS[c], c) for s in specs for c in corner_names]
    with ThreadPoolExecutor(2) as ex:
        codes = list(ex.map(lambda j: verify.code_at(j[0].name, nets, C.get(j[2]), out / "char", "_mc"), jobs))
        res = list(ex.map(lambda jc: session(jc[0][0], nets, jc[0][1], out / "char", runs, jc[1]), zip(jobs, codes)))
    lines = ["# Pulse width under mismatch", "",
             f"{runs} Monte Carlo runs per cell and corner with the kit's mismatch models (combined library "
             f"sections tt_mm and ss_mm, seed {SEED}), on the extracted netlists; the pulse of the working code "
             "(the narrowest at least 1.25 times the latch's minimum pulse width at the corner: the code a user "
             "sets there) feeds ten plat_1 latches plus the stated wire, the other codes their nominal load.  "
             "Made by `make mc`.", "",
             "| cell | corner | code | mean (ps) | sigma (ps) | min (ps) | max (ps) |", "|---|---|---|---|---|---|---|"]
    ok = True
    caps = []
    for (spec, corner, _), r in zip(jobs, res):
        for c, w in enumerate(r["widths"]):
            m, s, lo, hi = summary(w)
            lines.append(f"| {spec.name.split('__')[1]} | {corner.model} | {c} | {m * 1e3:.1f} | {s * 1e3:.2f} | "
                         f"{lo * 1e3:.1f} | {hi * 1e3:.1f} |")
        n_ok = sum(r["captures"])
        ok &= n_ok == len(r["captures"])
        caps.append(f"- {spec.name.split('__')[1]} at {corner.model}: the working code's pulse (code {r['code']}) "
                    f"wrote 1 and 0 "
                    f"into all ten latches in {n_ok} of {len(r['captures'])} runs")
    lines += [""] + caps + ["", "result: " + ("every run captures" if ok else "SOME RUNS FAIL TO CAPTURE")]
    publish(lines, report)
    return ok
