"""The pulsed flip-flop beside the kit's flip-flop and latch, on one bench.

In one test circuit per corner, all extracted by Magic the same way:
- ours: pulsegen_2 at its working code at that corner (the narrowest code
  whose pulse is at least 1.25 times the latch's minimum pulse width, as
  `make verify` finds it: the code a user sets there) driving ten plat_1
  latches;
- sky130_fd_sc_hd__dfxtp_1 on the same CLK and D;
- plat_1 alone and sky130_fd_sc_hd__dlxtp_1, both enabled by the same ideal
  0.5 ns pulse (P and its complement PN for ours, GATE for the kit's).
Tcq: clock (or enable) rising edge to Q, mean of Q rising and falling.
Setup and hold: latest D edge before (setup) and earliest D change after
(hold) the capturing edge -- the rising CLK edge for the flip-flops, the
falling enable edge for the latches -- that still leaves the right value
in Q, bisected in ngspice, worst of D rising and falling.  Energy: supply
energy per bit per cycle with CLK running and D toggling every cycle (ours:
the whole group of ten latches and its pulse generator, divided by ten).
"""
from __future__ import annotations

from pathlib import Path

from .. import kit, library as L, template as T
from ..reports import hd_sizes
from . import corners as C
from .bench import LoopDeck, max_step_ps, pwl_source

HD = "sky130_fd_sc_hd__"
PG, LT = f"{T.LIB}__pulsegen_2", f"{T.LIB}__plat_1"
FF, DL = f"{HD}dfxtp_1", f"{HD}dlxtp_1"
N = 10
GATE_W = 0.5                     # ns, the latches' enable pulse
QLOAD = 5e-15
BISECT = 12
CYCLES = 10
PERIOD = 3.0                     # ns per cycle of the energy run
NG = 6                           # edges of the latches' enable
PAPER = {"PFF": (128.6, -57.6, 71.0, 13.2), "MSFF": (76.5, 26.93, 103.4, 16.2)}   # Table I: Tcq, Tsu, sum (ps), power (uW)


def bench(corner: C.Corner, nets: dict, code: int) -> LoopDeck:
    d = LoopDeck(corner, "redly pulsed flip-flop beside dfxtp_1 and dlxtp_1")
    vdd = corner.vdd
    for n in (PG, LT, FF, DL):
        d.netlist(n, nets[n])
    d.params["slew"] = 0.05e-9
    pwl_source(d, "CK", "ck", 2 * CYCLES + 2, "tk", "slew", "0")
    pwl_source(d, "D", "d", 2 * CYCLES + 2, "td", "slew", "d0")
    pwl_source(d, "G", "g", NG, "tg", "slew", "0")
    d.line("EGN gn 0 vg g 1")
    d.line(f"Vvg vg 0 {vdd}")
    for tag in ("a", "b", "c", "e"):
        d.line(f"Vv{tag} v{tag} 0 {vdd}")
    # a: ours -- pulse generator (at its working code) into ten latches
    trim = {f"T{k}": ("va" if (code >> k) & 1 else "0") for k in range(2)}
    d.dut(PG, {"VPWR": "va", "VPB": "va", "VGND": "0", "VNB": "0", "CLK": "ck", **trim,
               "P": "pa", "PN": "pna"}, name="XPG")
    d.line(f"CWP pa 0 {L.SPECS[PG].params['wire']}")
    d.line(f"CWN pna 0 {L.SPECS[PG].params['wire']}")
    for i in range(N):
        d.dut(LT, {"VPWR": "va", "VPB": "va", "VGND": "0", "VNB": "0", "D": "d", "P": "pa", "PN": "pna",
                   "Q": f"qa{i}"}, name=f"XLA{i}")
        d.line(f"CQA{i} qa{i} 0 {QLOAD}")
    # b: the kit's flip-flop on the same CLK and D
    d.dut(FF, {"VPWR": "vb", "VPB": "vb", "VGND": "0", "VNB": "0", "CLK": "ck", "D": "d", "Q": "qb"}, name="XFF")
    d.line(f"CQB qb 0 {QLOAD}")
    # c, e: the latches on the same enable pulse
    d.dut(LT, {"VPWR": "vc", "VPB": "vc", "VGND": "0", "VNB": "0", "D": "d", "P": "g", "PN": "gn", "Q": "qc"},
          name="XLC")
    d.line(f"CQC qc 0 {QLOAD}")
    d.dut(DL, {"VPWR": "ve", "VPB": "ve", "VGND": "0", "VNB": "0", "GATE": "g", "D": "d", "Q": "qe"}, name="XDL")
    d.line(f"CQE qe 0 {QLOAD}")
    return d


def edges(prefix, times, n):
    out = {f"{prefix}{k}": t * 1e-9 for k, t in enumerate(times)}
    out.update({f"{prefix}{k}": 1e-6 * (k + 1) for k in range(len(times), n)})
    return out


def run_corner(corner: C.Corner, nets: dict, work: Path) -> dict:
    from .verify import code_at
    code = code_at(PG, nets, corner, work, "_cmp")
    d = bench(corner, nets, code)
    vdd, h = corner.vdd, corner.vdd / 2
    K = 2 * CYCLES + 2
    # 1. Tcq: a first CLK/enable edge at 0.5 stores D = 0 whatever state the
    # operating point left (a latch starting with Q high has no Q rise to time);
    # D rises at 1.8, CLK/enable at 2.5; D falls at 4.5, CLK/enable at 5.5
    base = {**edges("tk", [0.5, 1.5, 2.5, 4.0, 5.5, 7.0], K), **edges("td", [1.8, 4.5], K),
            **edges("tg", [0.5, 0.5 + GATE_W, 2.5, 2.5 + GATE_W, 5.5, 5.5 + GATE_W], NG), "d0": 0.0}
    ms, keys = [], []
    for q, ref in (("qa0", "ck"), ("qb", "ck"), ("qc", "g"), ("qe", "g")):
        # TD: Q's first edge after its clock
        ms += [f"meas tran r{q} TRIG v({ref}) VAL={h} TD=2.4n RISE=1 TARG v({q}) VAL={h} TD=2.4n RISE=1",
               f"meas tran f{q} TRIG v({ref}) VAL={h} TD=5.4n RISE=1 TARG v({q}) VAL={h} TD=5.4n FALL=1"]
        keys += [f"r{q}", f"f{q}"]
    d.step(base, "tran 7.5", ms, keys)
    # 2, 3. setup and hold by bisection: store !v at 1.0, capture edge at 3.0 (CLK rise or enable fall)
    searches = []
    for q, kind in (("qa0", "ff"), ("qb", "ff"), ("qc", "latch"), ("qe", "latch")):
        for what in ("setup", "hold"):
            for v in (1, 0):
                if kind == "ff":
                    t_ref = 3.0
                    pre = {**edges("tk", [1.0, 2.0, t_ref, 4.5], K), **edges("tg", [], NG)}
                else:
                    t_ref = 3.0                       # enable closes here
                    pre = {**edges("tk", [], K), **edges("tg", [1.0, 1.0 + GATE_W, t_ref - GATE_W, t_ref], NG)}
                want = v if what == "setup" else 1 - v
                ok = f"qend > {0.9 * vdd}" if want else f"qend < {0.1 * vdd}"
                sign = "-" if what == "setup" else "+"
                lines = ["let lo = -0.8", "let hi = 0.8", "let k = 0", f"while k < {BISECT}",
                         "let mid = (lo + hi) / 2", f"let tt = ({t_ref} {sign} mid) * 1e-9", "alterparam td0 = $&tt"]
                lines += [f"alterparam {k} = {val:.6g}" for k, val in {**pre, **edges("td", [], K), "d0": float(1 - v)}.items()
                          if k != "td0"]
                lines += ["reset", f"tran 10p 5.5n 0 {max_step_ps(5.5):.3g}p", f"meas tran qend FIND v({q}) AT=5.4n",
                          f"if {ok}", "let hi = mid", "else", "let lo = mid", "end", "destroy all",
                          "let k = k + 1", "end", f"let s_{q}_{what}_{v} = hi"]
                d.step({}, "none", lines, [f"s_{q}_{what}_{v}"])
                searches.append((q, what, v))
    # 4. energy: CYCLES cycles, D toggling every cycle, CLK (and the enable pulse) every cycle
    ck = []
    dt = []
    for c in range(CYCLES):
        t0 = 0.5 + c * PERIOD
        ck += [t0 + 0.5, t0 + 0.5 + PERIOD / 2]
        dt.append(t0)
    p = {**edges("tk", ck, K), **edges("td", dt, K), **edges("tg", [], NG), "d0": 0.0}
    end = 0.5 + CYCLES * PERIOD
    ms = [f"meas tran e{t} INTEG i(vv{t}) FROM=0.5n TO={end}n" for t in ("a", "b")]
    d.step(p, f"tran {end}", ms, [f"ea", f"eb"])
    # the latches: the enable pulse every cycle (only 4 edges in its source: two cycles, scaled)
    p = {**edges("tk", [], K), **edges("td", [0.5, 0.5 + PERIOD], K),
         **edges("tg", [1.0, 1.0 + GATE_W, 1.0 + PERIOD, 1.0 + PERIOD + GATE_W], NG), "d0": 0.0}
    ms = [f"meas tran e{t} INTEG i(vv{t}) FROM=0.5n TO={0.5 + 2 * PERIOD}n" for t in ("c", "e")]
    d.step(p, f"tran {0.5 + 2 * PERIOD}", ms, ["ec", "ee"])
    res = d.run(Path(work) / "compare" / f"seq_{corner.name}.sp")
    out = {}
    for q in ("qa0", "qb", "qc", "qe"):
        out[q] = {"tcq": (res[0][f"r{q}"] + res[0][f"f{q}"]) / 2 * 1e9}
    for (q, what, v), r in zip(searches, res[1:1 + len(searches)]):
        val = r[f"s_{q}_{what}_{v}"]
        out[q][what] = max(out[q].get(what, -1e9), val)
    ea, eb = res[1 + len(searches)]["ea"], res[1 + len(searches)]["eb"]
    ec, ee = res[2 + len(searches)]["ec"], res[2 + len(searches)]["ee"]
    out["qa0"]["energy"] = -ea * vdd / N / CYCLES * 1e15
    out["qa0"]["code"] = code
    out["qb"]["energy"] = -eb * vdd / CYCLES * 1e15
    out["qc"]["energy"] = -ec * vdd / 2 * 1e15
    out["qe"]["energy"] = -ee * vdd / 2 * 1e15
    return out


def section(results: dict) -> list[str]:
    hd = hd_sizes()
    a_lt = L.build(LT).width * T.HEIGHT
    a_pg = L.build(PG).width * T.HEIGHT
    areas = {"qa0": a_lt + a_pg / N, "qb": hd["dfxtp_1"][0] * hd["dfxtp_1"][1],
             "qc": a_lt, "qe": hd["dlxtp_1"][0] * hd["dlxtp_1"][1]}
    names = {"qa0": "pulsegen_2 / 10 + plat_1 (code {code})", "qb": "sky130_fd_sc_hd__dfxtp_1",
             "qc": "plat_1 (0.5 ns enable)", "qe": "sky130_fd_sc_hd__dlxtp_1 (0.5 ns enable)"}
    lines = ["## Pulsed flip-flop and latch beside the kit's", "", __doc__.split("\n\n", 1)[1].strip(), ""]
    for cname, r in results.items():
        lines += [f"### {cname}", "",
                  "| cell | Tcq (ps) | Tsu (ps) | Tcq + Tsu (ps) | hold (ps) | energy per bit per cycle (fJ) | area per bit (um^2) |",
                  "|---|---|---|---|---|---|---|"]
        for q in ("qa0", "qb", "qc", "qe"):
            x = r[q]
            lines.append(f"| {names[q].format(code=x.get('code'))} | {x['tcq'] * 1e3:.1f} | {x['setup'] * 1e3:.1f} | "
                         f"{(x['tcq'] + x['setup']) * 1e3:.1f} | {x['hold'] * 1e3:.1f} | {x['energy']:.1f} | "
                         f"{areas[q]:.2f} |")
        a, b = r["qa0"], r["qb"]
        lines += ["", f"Pulsed flip-flop over dfxtp_1: Tcq + Tsu {(a['tcq'] + a['setup']) / (b['tcq'] + b['setup']):.2f}x, "
                      f"energy {a['energy'] / b['energy']:.2f}x, area {areas['qa0'] / areas['qb']:.2f}x.", ""]
    p, m = PAPER["PFF"], PAPER["MSFF"]
    lines += ["The paper's Table I (100 nm BSIM, reported, not a pass mark): pulsed flip-flop Tcq "
              f"{p[0]} ps, Tsu {p[1]} ps, Tcq + Tsu {p[2]} ps, {p[3]} uW; master-slave flip-flop Tcq {m[0]} ps, "
              f"Tsu {m[1]} ps, Tcq + Tsu {m[2]} ps, {m[3]} uW: Tcq + Tsu {p[2] / m[2]:.2f}x and power "
              f"{p[3] / m[3]:.2f}x of the master-slave flop.", ""]
    return lines


def run(out: Path, corner_names=("tt", "ss")) -> list[str]:
    from concurrent.futures import ThreadPoolExecutor
    from . import pex
    from .run import ours
    nets = {**ours(Path(out), [PG, LT]),
            **pex.extract(kit.HD_GDS, [FF, DL], Path(out) / "char" / "pex_hd_seq", tag="hdseq")}
    corners = [C.get(c) for c in corner_names]
    with ThreadPoolExecutor(len(corners)) as ex:
        res = list(ex.map(lambda c: run_corner(c, nets, Path(out) / "char"), corners))
    return section({c.name: r for c, r in zip(corners, res)})
