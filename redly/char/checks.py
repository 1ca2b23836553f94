"""The characterisation checks `make test` runs: function against the
Verilog models, OpenSTA reading the Liberty, and the one-arc re-simulation."""
from __future__ import annotations

import re
from pathlib import Path

from .. import kit, template as T
from .. import library as L
from ..files import publish
from . import corners as C, function, latch, pulse, resim
from ..files import liberty_path
from .run import ours


def function_rows(nets: dict, models: dict, corner_names, work: Path, names=None, jobs: int = 2) -> list[tuple]:
    """Each cell's function check at each corner, by its kind: rows (cell, corner, ok, detail)."""
    from concurrent.futures import ThreadPoolExecutor
    jobs_ = [(L.lookup(n), C.get(cn)) for cn in corner_names for n in names or L.names()]

    def one(job):
        spec, corner = job
        if spec.kind in ("latch", "pulse"):
            bench = latch if spec.kind == "latch" else pulse
            probs, what = bench.function_check(spec, nets[spec.name], models[spec.name], corner, Path(work))
        elif spec.kind == "logic":
            probs = function.logic_check(spec, nets[spec.name], models[spec.name], corner, Path(work))
            what = f"{len(function.vectors(spec))} vectors agree with the Verilog model, full swing"
        else:
            probs, what = function.stated_check(spec, nets[spec.name], corner, Path(work))
        return spec.name, corner.name, not probs, "; ".join(probs) if probs else what

    with ThreadPoolExecutor(jobs) as ex:
        return list(ex.map(one, jobs_))


def func(names, out: Path, report=None, corner_names=("tt", "ss")) -> bool:
    out = Path(out)
    nets = ours(out, names, jobs=2)
    models = {n: out / "cells" / n / f"{n}.v" for n in names}
    missing = [str(p) for p in models.values() if not p.exists()]
    if missing:
        raise kit.ToolError(f"Verilog models missing ({missing[0]} ...): run 'redly build' (make) first")
    rows = function_rows(nets, models, corner_names, out / "char" / "func", names=names)
    lines = ["# Function: ngspice on the extracted netlists against the Verilog models (Icarus),",
             "# full swing within 10 % of the rails; stated tests for tie, decap, fill and tap cells", "",
             f"{'cell':24s} {'corner':14s} result"]
    for cell, corner, ok, detail in rows:
        lines.append(f"{cell.split('__')[1]:24s} {corner:14s} {'pass' if ok else 'FAIL'}  {detail}")
    ok = all(r[2] for r in rows)
    lines += ["", "result: " + ("all pass" if ok else "FAILURES")]
    publish(lines, report)
    return ok


def sta(out: Path, report=None, corner_names=C.SHIPPED) -> bool:
    """OpenSTA reads every Liberty file; any warning or error fails; and it
    times a path through a chain of our cells."""
    kit.need("sta")
    work = (Path(out) / "char" / "sta").resolve()
    work.mkdir(parents=True, exist_ok=True)
    chain = work / "chain.v"
    chain.write_text("module chain (input a, output y);\n  wire n1, n2, n3;\n"
                     f"  {T.LIB}__inv_1 u1 (.A(a), .Y(n1));\n"
                     f"  {T.LIB}__buf_2 u2 (.A(n1), .X(n2));\n"
                     f"  {T.LIB}__inv_4 u3 (.A(n2), .Y(n3));\n"
                     f"  {T.LIB}__buf_4 u4 (.A(n3), .X(y));\nendmodule\n")
    lines = ["# OpenSTA: every Liberty file read without a warning; a path through inv_1, buf_2, inv_4, buf_4", ""]
    ok = True
    for cn in corner_names:
        lib = liberty_path(C.get(cn))
        if not lib.exists():
            raise kit.ToolError(f"{lib} is missing: make char writes every corner's Liberty")
        tcl = work / f"sta_{cn}.tcl"
        tcl.write_text(f"read_liberty {lib}\nread_verilog {chain}\nlink_design chain\n"
                       "set_input_transition 0.1 [get_ports a]\nset_load 0.02 [get_ports y]\n"
                       "report_checks -from [get_ports a] -to [get_ports y] -unconstrained -digits 4\n")
        text = kit.sta(tcl, work)
        noise = [l for l in text.splitlines() if re.search(r"warning|error", l, re.I)]
        arrival = re.search(r"([\d.]+)\s+data arrival time", text)
        good = not noise and arrival is not None
        ok &= good
        lines.append(f"{lib.name:36s} {'read clean' if not noise else 'WARNINGS'}; "
                     f"path a->y {arrival.group(1) + ' ns' if arrival else 'NOT REPORTED'}")
        lines += [f"    {l}" for l in noise[:10]]
    lines += ["", "result: " + ("clean" if ok else "FAILURES")]
    publish(lines, report)
    return ok


def pair(out: Path, report=None) -> bool:
    """A pulse generator and ten latches timed by OpenSTA from the Liberty and
    simulated in ngspice.  How far they agree is a figure (TARGETS.md); the
    check fails when a boundary cannot be measured (a ToolError)."""
    from . import pairsta
    lines, _ = pairsta.report(pairsta.run(Path(out)))
    publish(lines, report)
    return True


def resim_check(out: Path, report=None, liberty: Path | None = None, corner_name: str = "tt",
                names=None) -> bool:
    corner = C.get(corner_name)
    liberty = Path(liberty or liberty_path(corner))
    nets = ours(Path(out), names or L.names(), jobs=2)
    rows = resim.run(liberty, nets, corner, Path(out) / "char", names=names)
    lines = [f"# One arc per cell re-simulated at {corner.name} against {liberty.name} "
             f"(table point slew index {resim.POINT[0]}, load index {resim.POINT[1]}; "
             f"limit {resim.TOLERANCE:.0%})", "",
             f"{'cell':14s} {'arc':24s} {'table':16s} {'liberty':>9s} {'ngspice':>9s} {'error':>7s}"]
    ok = True
    for cell, arc, table, lib_v, sim_v, err in rows:
        bad = err > resim.TOLERANCE
        ok &= not bad
        lines.append(f"{cell.split('__')[1]:14s} {arc:24s} {table:16s} {lib_v:9.4f} {sim_v:9.4f} "
                     f"{err:7.1%}{'  OUT OF LIMIT' if bad else ''}")
    checked = {r[0] for r in rows}
    lines += ["", "cells without timing arcs (tie, tap, fill, decap): " +
              ", ".join(n.split("__")[1] for n in (names or L.names()) if n not in checked)]
    # every code of every trim cell: the Liberty rises with the code at every
    # table point, and each code's arc re-simulates within half an LSB
    mono = resim.monotonic(liberty, names)
    lines += ["", f"## Trim codes in {liberty.name}: delay (pulse closing) strictly rising with the code "
                  "at every table point", ""]
    lines += [f"NOT MONOTONIC: {p}" for p in mono] or ["every table point of every trim cell rises with the code"]
    ok &= not mono
    codes = resim.every_code(liberty, nets, corner, Path(out) / "char", names=names)
    lines += ["", f"## Every code re-simulated at the same point (single-edge bench); limit half an LSB", "",
              f"{'cell':14s} {'arc':24s} {'table':16s} {'liberty':>9s} {'ngspice':>9s} {'of half LSB':>12s}"]
    for cell, arc, table, lib_v, sim_v, err in codes:
        bad = err > 1.0
        ok &= not bad
        lines.append(f"{cell.split('__')[1]:14s} {arc:24s} {table:16s} {lib_v:9.4f} {sim_v:9.4f} "
                     f"{err:12.2f}{'  OUT OF LIMIT' if bad else ''}")
    lines += ["", "result: " + ("within limit" if ok else "OUT OF LIMIT")]
    publish(lines, report)
    return ok


def verify(out: Path, report=None, corner_names=C.VERIFY, names=None, gds=None, tag: str = "",
           specs=None, latch: str | None = None, corner_writes: bool = False) -> bool:
    """The trim verification (make verify), one ngspice session per corner;
    writes the report and the plot.  `specs` and `gds` put other cells
    (damaged copies) on the bench instead of the library's.  `corner_writes`:
    also measure whether each pulsed latch writes at every kit corner (a
    figure of TARGETS.md, reported, not a pass mark of this check)."""
    from concurrent.futures import ThreadPoolExecutor
    from . import pex, verify as V
    out = Path(out)
    specs = specs or V.trim_specs(names)
    names_ = [s.name for s in specs]
    latch = latch or V.LATCH
    if any(s.family.startswith("pulsegen") for s in specs):
        names_.append(latch)
    if gds is None:
        nets = ours(out, names_)
    else:
        nets = pex.extract(gds, names_, out / "char" / f"pex{tag}")
    cells = [(s.name, s) for s in specs]
    corners = C.expand(corner_names)
    import os
    import sys
    import time
    t0, done = time.time(), []

    def one(c):
        r = V.session(cells, nets, c, out / "char", tag, latch)
        done.append(c.name)
        print(f"[verify] {c.name} done ({len(done)}/{len(corners)} corners, {time.time() - t0:.0f} s so far)",
              file=sys.stderr, flush=True)
        return r
    with ThreadPoolExecutor(min(len(corners), len(os.sched_getaffinity(0)))) as ex:
        res = list(ex.map(one, corners))
    results = {c.name: r for c, r in zip(corners, res)}
    rows, ok = V.report(results)
    if any(r["pulse"] for r in results.values()):
        rows += V.authority(results)
    if corner_writes:
        from . import writes
        plats = [L.lookup(n) for n in L.names() if L.lookup(n).kind == "latch"]
        pnets = ours(out, [s.name for s in plats])
        rows += writes.report(writes.measure(plats, pnets, [C.get(c) for c in C.KIT], out / "char" / "writes"))
    lines = ["# Trim verification", "",
             f"Every code of every trim cell on the Magic-extracted netlists, one ngspice session per "
             f"corner.  Delay cells: A to X at {V.SLEW} ns input slew, {V.LOAD * 1e3:g} fF per unit of "
             "drive; pass when the delay rises strictly with the code on both edges.  Pulse generators: "
             "CLK at the same slew, each into ten plat_1 latches plus its stated wire; pass when the width "
             "rises strictly with the code, every code whose pulse is at least "
             f"{V.BAND[0]} times the latch's minimum pulse width captures D = 1 and D = 0 in all ten latches "
             "(and so does the working code, the narrowest of those: the code a user sets at that corner), "
             "and at the working code the setup time to the rising CLK edge is negative and the latches "
             f"hold a 1 and a 0 through {V.HOLD_CYCLES} D toggles without a pulse.  LSB = range / (codes - 1); DNL and INL "
             "in LSB.  Made by `make verify`.", ""] + rows
    lines += ["", f"![by code](verify{tag}.png)", "", "result: " + ("pass" if ok else "FAIL")]
    if report:
        V.plot(results, Path(report).with_name(f"verify{tag}.png"))
        from ..files import write_text
        import json
        write_text(Path(out) / "char" / f"verify{tag}.json", json.dumps(results, indent=1, sort_keys=True))
    publish(lines, report)
    return ok
