"""The pulsed pair in OpenSTA against ngspice: a pulse generator clocking ten
pulsed latches, each fed from an input through two inverters, timed by
OpenSTA from our Liberty (a clock on CLK alone, propagated) and simulated in
ngspice on the extracted cells.

For every code, both data values and both checks, the figure compared is the
boundary: the latest input arrival (relative to the rising CLK edge) that
the latches still capture, and the earliest input change after it that they
keep out.  OpenSTA gives it from the latch's setup (through the time-borrow
check, the closing edge less the setup less the path) and hold (the closing
edge plus the hold less the path); ngspice finds it with each latch trying
its own arrival time, two rounds that narrow the window elevenfold each (to 2 ps).
A Liberty that lets the input arrive later, or change earlier, than ngspice
allows is optimistic.  The worst optimism and the worst slack disagreement
are figures of TARGETS.md (limits OPTIMISM_LIMIT and SLACK_AGREEMENT); the
check itself fails when a boundary cannot be measured.
"""
from __future__ import annotations

import re
from pathlib import Path

from .. import kit, template as T
from . import corners as C
from .bench import LoopDeck, max_step_ps

GEN, LATCH, INV_A, INV_B = (f"{T.LIB}__{n}" for n in ("pulsegen_2", "plat_1", "inv_1", "inv_2"))
N = 10
WIRE = 10e-15          # F on each of P and PN: pulsegen_2's stated wire
Q_LOAD = 2e-15
SLEW = 0.05            # ns, 20-80 %, of CLK and of the inputs
OPTIMISM_LIMIT = 0.005     # ns
SLACK_AGREEMENT = 0.10     # relative
ROUNDS = 2             # 240 ps / 121: a boundary to 2 ps
WINDOW = 0.12          # ns either side of OpenSTA's boundary for the first round
PERIOD = 10.0          # ns: the clock; a pulsed latch captures on the pulse after the launching edge
ARRIVAL = 1.0          # ns after that edge: inside its pulse, so OpenSTA's time-borrow check gives the boundary
T_STORE, T_CLK = 0.5, 3.0   # ns: a first CLK edge stores the old value, the second is measured
CORNERS = ("tt", "ss", "ff")


def verilog(path: Path) -> Path:
    lines = [f"module pair (input clk, input t0, input t1, input [{N - 1}:0] d, output [{N - 1}:0] q);",
             "  wire p, pn;", f"  wire [{N - 1}:0] a, b;",
             f"  {GEN} g (.CLK(clk), .T0(t0), .T1(t1), .P(p), .PN(pn));"]
    for i in range(N):
        lines += [f"  {INV_A} ia{i} (.A(d[{i}]), .Y(a[{i}]));", f"  {INV_B} ib{i} (.A(a[{i}]), .Y(b[{i}]));",
                  f"  {LATCH} l{i} (.D(b[{i}]), .P(p), .PN(pn), .Q(q[{i}]));"]
    Path(path).write_text("\n".join(lines + ["endmodule"]) + "\n")
    return Path(path)


# --- OpenSTA ----------------------------------------------------------------------
def sta(corner: C.Corner, code: int, work: Path, liberty: Path, ideal: bool = False) -> dict:
    """{(check, edge): boundary ns} for latch l0 from OpenSTA, with the clock
    propagated (sign-off) or ideal (as a flow runs before its clock tree)."""
    work.mkdir(parents=True, exist_ok=True)
    tag = f"{corner.name}_{code}{'_ideal' if ideal else ''}"
    # a netlist of its own: the runs of one corner go side by side, and one
    # rewriting a shared file under another's read_verilog broke it
    v = verilog(work / f"pair_{tag}.v")
    tcl = work / f"sta_{tag}.tcl"
    lines = [f"read_liberty {liberty}", f"read_verilog {v}", "link_design pair",
             f"create_clock -name clk -period {PERIOD} [get_ports clk]",
             f"set_input_transition {SLEW} [all_inputs]",
             f"set_case_analysis {code & 1} [get_ports t0]", f"set_case_analysis {code >> 1 & 1} [get_ports t1]",
             f"set_load {WIRE * 1e12} [get_nets p]", f"set_load {WIRE * 1e12} [get_nets pn]",
             f"set_load {Q_LOAD * 1e12} [get_ports q*]"] + ([] if ideal else ["set_propagated_clock [all_clocks]"])
    for delay, kind in ((PERIOD + ARRIVAL, "max"), (0.0, "min")):
        lines.append(f"set_input_delay {delay} -clock clk [get_ports d*]")
        for edge in ("rise", "fall"):
            lines.append(f"report_checks -path_delay {kind} -{edge}_to [get_pins l0/D] -digits 5 "
                         "-format full_clock_expanded")
    tcl.write_text("\n".join(lines) + "\n")
    text = kit.sta(tcl, work, log=tcl.with_suffix(".log"))
    slacks = [float(x) for x in re.findall(r"^\s*(-?[\d.]+)\s+slack", text, re.M)]
    if len(slacks) != 4:
        raise kit.ToolError(f"OpenSTA gave {len(slacks)} of 4 slacks for the pair at {corner.name}, "
                            f"code {code}; see {tcl.with_suffix('.log')}")
    s_rise, s_fall, h_rise, h_fall = slacks
    # setup: the arrival with zero slack; hold: the change time with zero slack
    return {("setup", "rise"): ARRIVAL + s_rise, ("setup", "fall"): ARRIVAL + s_fall,
            ("hold", "rise"): -h_rise, ("hold", "fall"): -h_fall}


# --- ngspice ----------------------------------------------------------------------
def _deck(corner: C.Corner, nets: dict, code: int) -> LoopDeck:
    d = LoopDeck(corner, "redly pulsed pair against OpenSTA")
    vdd = corner.vdd
    for n in (GEN, LATCH, INV_A, INV_B):
        d.netlist(n, nets[n])
    d.line(f"Vvp vp 0 {vdd}")
    d.line(f"VT0 t0 0 {vdd * (code & 1)}")
    d.line(f"VT1 t1 0 {vdd * (code >> 1 & 1)}")
    r = SLEW / 1.2
    d.line(f"VCLK clk 0 PWL(0 0 {T_STORE - r:.4f}n 0 {T_STORE + r:.4f}n {vdd} {T_STORE + 1.5:.4f}n {vdd} "
           f"{T_STORE + 1.5 + 2 * r:.4f}n 0 {T_CLK - r:.4f}n 0 {T_CLK + r:.4f}n {vdd} {T_CLK + 1.5:.4f}n {vdd} "
           f"{T_CLK + 1.5 + 2 * r:.4f}n 0)")
    d.dut(GEN, {"VPWR": "vp", "VPB": "vp", "VGND": "0", "VNB": "0", "CLK": "clk", "T0": "t0", "T1": "t1",
                "P": "p", "PN": "pn"}, name="XG")
    d.line(f"CWP p 0 {WIRE}")
    d.line(f"CWN pn 0 {WIRE}")
    d.params.update({"v0": 0.0})
    for i in range(N):
        # the input: at v0 * VDD until td<i>, then the other level
        d.params[f"td{i}"] = 1e-6
        d.line(f"VD{i} d{i} 0 PWL(0 {{v0*{vdd}}} {{td{i}-{r}n}} {{v0*{vdd}}} {{td{i}+{r}n}} {{(1-v0)*{vdd}}})")
        power = {"VPWR": "vp", "VPB": "vp", "VGND": "0", "VNB": "0"}
        d.dut(INV_A, {**power, "A": f"d{i}", "Y": f"a{i}"}, name=f"XA{i}")
        d.dut(INV_B, {**power, "A": f"a{i}", "Y": f"b{i}"}, name=f"XB{i}")
        d.dut(LATCH, {**power, "D": f"b{i}", "P": "p", "PN": "pn", "Q": f"q{i}"}, name=f"XL{i}")
        d.line(f"CQ{i} q{i} 0 {Q_LOAD}")
    return d


def _search(d: LoopDeck, kind: str, edge: str, guess: float, vdd: float):
    """One step: the boundary for `kind` and the data edge (the input's, and
    so D's, transition), in ROUNDS transients.  The latch holds the old
    value; the input changes at T_CLK + x: setup, it must be captured (Q
    ends at the new value); hold, it must be kept out (Q never leaves the
    old value by 10 %)."""
    v = 1 if edge == "rise" else 0
    t_end = T_CLK + 2.5
    lines = ["setplot const", f"let lo = {guess - WINDOW:.6g}", f"let hi = {guess + WINDOW:.6g}",
             f"alterparam v0 = {float(1 - v)}", "let r = 0",
             f"while r < {ROUNDS}", f"let st = (hi - lo) / {N + 1}"]
    for i in range(N):
        lines += [f"let tt = ({T_CLK} + lo + {i + 1} * st) * 1e-9", f"alterparam td{i} = $&tt"]
    lines += ["reset", f"tran 10p {t_end:.4g}n 0 {max_step_ps(t_end):.3g}p", "let nlo = lo", "let nhi = hi"]
    if kind == "setup":
        # the latest arrival captured with every earlier one
        ok = f"qe > {0.9 * vdd}" if v else f"qe < {0.1 * vdd}"
        lines.append("let run = 1")
        for i in range(N):
            lines += [f"meas tran qe FIND v(q{i}) AT={t_end - 0.05:.4g}n", "if run = 1", f"if {ok}",
                      f"let nlo = lo + {i + 1} * st", "else", f"let nhi = lo + {i + 1} * st", "let run = 0",
                      "end", "end"]
    else:
        # the earliest change kept out, with every later one
        ok = f"qe < {0.1 * vdd}" if v else f"qe > {0.9 * vdd}"
        lines.append("let run = 1")
        for i in reversed(range(N)):
            lines += [f"meas tran qe {'MAX' if v else 'MIN'} v(q{i}) FROM={T_CLK:.4g}n TO={t_end:.4g}n",
                      "if run = 1", f"if {ok}", f"let nhi = lo + {i + 1} * st", "else",
                      f"let nlo = lo + {i + 1} * st", "let run = 0", "end", "end"]
    lines += ["let lo = nlo", "let hi = nhi", "destroy all", "let r = r + 1", "end",
              f"let res = {'lo' if kind == 'setup' else 'hi'}",
              # the answer must lie inside the first window, or it is not a measurement
              f"let edge = 0", f"if lo < {guess - WINDOW + 1e-6:.6g}", "let edge = 1", "end",
              f"if hi > {guess + WINDOW - 1e-6:.6g}", "let edge = 1", "end"]
    d.step({}, "none", lines, ["res", "edge"])


def spice(corner: C.Corner, nets: dict, code: int, guesses: dict, work: Path) -> dict:
    """{(check, edge): boundary ns} from ngspice, each search started at
    OpenSTA's boundary (`guesses`)."""
    d = _deck(corner, nets, code)
    order = [("setup", "rise"), ("setup", "fall"), ("hold", "rise"), ("hold", "fall")]
    for k in order:
        _search(d, *k, guesses[k], corner.vdd)
    # the store edge: the input at the old value from the start (setup) or the
    # new value (hold), each latch's change far away until its search sets it
    res = d.run(Path(work) / f"pair_{corner.name}_{code}.sp")
    out = {}
    for k, r in zip(order, res):
        if r["edge"]:
            raise kit.ToolError(f"the pair at {corner.name}, code {code}: the ngspice {k[0]} boundary for D "
                                f"{k[1]} lies outside +-{WINDOW * 1e3:.0f} ps of OpenSTA's ({guesses[k]:.4f} ns)")
        out[k] = r["res"]
    return out


def run(out: Path, corner_names=CORNERS, codes=range(4)) -> list[dict]:
    """Rows: corner, code, check, edge, OpenSTA and ngspice boundaries (ns)."""
    from concurrent.futures import ThreadPoolExecutor
    import os
    from ..files import liberty_path
    from .run import ours
    from . import verify
    nets = ours(Path(out), [GEN, LATCH, INV_A, INV_B])
    work = (Path(out) / "char" / "pair").resolve()
    # the codes a user may set at each corner: the working code and wider (verify's
    # rule: at least 1.25x the latch's minimum pulse width); a narrower code is not
    # meant to capture there, and OpenSTA against ngspice has nothing to compare
    corners = [C.get(c) for c in corner_names]
    with ThreadPoolExecutor(len(corners)) as ex:
        first = dict(zip([c.name for c in corners],
                         ex.map(lambda c: verify.code_at(GEN, nets, c, work, "_pair"), corners)))
    jobs = [(c, code) for c in corners for code in codes if code >= first[c.name]]

    def one(job):
        corner, code = job
        lib = liberty_path(corner)
        if not lib.exists():
            raise kit.ToolError(f"{lib} is missing: make char")
        s = sta(corner, code, work / corner.name, lib)
        si = sta(corner, code, work / corner.name, lib, ideal=True)
        p = spice(corner, nets, code, s, work / corner.name)
        return [{"corner": corner.name, "code": code, "check": k[0], "edge": k[1], "sta": s[k], "spice": p[k],
                 "ideal": si[k], "first": first[corner.name]} for k in s]
    with ThreadPoolExecutor(min(len(jobs), len(os.sched_getaffinity(0)))) as ex:
        return [row for rows in ex.map(one, jobs) for row in rows]


def optimism(row: dict, key: str = "sta") -> float:
    """How much later an arrival (setup), or earlier a change (hold), OpenSTA
    allows than ngspice (ns)."""
    return row[key] - row["spice"] if row["check"] == "setup" else row["spice"] - row[key]


def judge(row: dict) -> tuple[float, float, bool]:
    """Optimism (ns), slack disagreement (relative, the input delay 0
    slack), pass."""
    optimism_ = optimism(row)
    if row["check"] == "setup":
        sta_slack, spice_slack = row["sta"], row["spice"]
    else:
        sta_slack, spice_slack = -row["sta"], -row["spice"]
    rel = abs(sta_slack - spice_slack) / max(abs(spice_slack), 1e-3)
    return optimism_, rel, optimism_ <= OPTIMISM_LIMIT and rel <= SLACK_AGREEMENT


def report(rows: list[dict]) -> tuple[list[str], bool]:
    lines = ["# The pulsed pair in OpenSTA against ngspice", "",
             "pulsegen_2 clocking ten plat_1 (each fed from an input through inv_1 and inv_2, 10 fF of wire "
             "on each of P and PN), timed by OpenSTA from the committed Liberty with one clock on CLK "
             "(propagated) and simulated in ngspice on the extracted cells.  Boundary: the latest input "
             "arrival after the rising CLK edge that the latch captures (setup), the earliest input change "
             "it keeps out (hold); slack: that of an input delay of 0.  Optimism: how much later an arrival "
             f"(or earlier a change) the Liberty allows than ngspice; limit {OPTIMISM_LIMIT * 1e3:.0f} ps; "
             f"slacks within {SLACK_AGREEMENT:.0%}.  The last column is OpenSTA with the clock ideal (as a flow "
             "runs before its clock tree): there the pulse has no width, and its optimism is reported, not "
             "held to the limit (TARGETS.md).  At each corner the codes from its working code up are "
             "compared (the narrowest whose pulse is at least 1.25x the latch's minimum pulse width there, "
             "as `make verify` finds it: a narrower code is not meant to capture at that corner).  "
             "Made by `make pair`.", "",
             "| corner | code | check | D | OpenSTA (ps) | ngspice (ps) | optimism (ps) | slack difference | | "
             "ideal clock: optimism (ps) |",
             "|---|---|---|---|---:|---:|---:|---:|---|---:|"]
    ok = True
    for r in rows:
        opt, rel, good = judge(r)
        ok &= good
        lines.append(f"| {r['corner']} | {r['code']} | {r['check']} | {r['edge']} | {r['sta'] * 1e3:.1f} | "
                     f"{r['spice'] * 1e3:.1f} | {opt * 1e3:+.1f} | {rel:.1%} | {'ok' if good else 'FAIL'} | "
                     f"{optimism(r, 'ideal') * 1e3:+.1f} |")
    firsts = {r["corner"]: r["first"] for r in rows}
    lines += ["", "- codes compared: " + ", ".join(f"{c} from code {k}" for c, k in firsts.items())]
    worst = max(optimism(r, "ideal") for r in rows)
    worst_opt = max(judge(r)[0] for r in rows)
    worst_rel = max(judge(r)[1] for r in rows)
    lines += [f"- worst optimism with the clock propagated: {worst_opt * 1e3:.1f} ps",
              f"- worst slack difference: {worst_rel * 100:.1f} %",
              f"- worst optimism with an ideal clock: {worst * 1e3:.0f} ps",
              "", "result: " + ("agree" if ok else "measured; DISAGREES beyond the limits (TARGETS.md)")]
    return lines, ok
