"""Function checks on the extracted netlists, against the Verilog models.

Logic cells: every input combination, in Gray order and back, is applied in
ngspice and to the cell's own Verilog model in Icarus; the sampled outputs
must agree and reach full swing (within 10 % of the rails).  Cells without
logic get a stated test: a tie cell holds its level into 10 kOhm to the
other rail, a decap meets its stated capacitance and leakage, fill and tap
cells show no leakage path.
"""
from __future__ import annotations

import subprocess
from pathlib import Path

from .. import kit
from .. import library as L
from . import corners as C
from .bench import LoopDeck

PERIOD = {"tt": 4.0, "ss": 6.0, "ff": 4.0}      # ns per input vector
EDGE = 0.05                                     # ns
LOAD = 5e-15                                    # F on every output
SWING = 0.10                                    # fraction of VDD
TIE_LOAD = 10e3                                 # ohm to the other rail
DIODE_BIAS = 0.9        # V forward
DIODE_FORWARD = 1e-6     # A: the junction conducting at DIODE_BIAS forward
DIODE_REVERSE = 1e-9     # A: its leakage reverse biased at VDD (pA at 100 C)
NO_LEAK = 1e-12                                 # A: "no leakage path"


def gray(n: int) -> list[int]:
    seq = [i ^ (i >> 1) for i in range(2 ** n)]
    return seq + [0]


def vectors(spec) -> list[dict]:
    ins = list(spec.inputs)
    return [{p: (g >> k) & 1 for k, p in enumerate(ins)} for g in gray(len(ins))]


def icarus(spec, model: Path, vecs: list[dict], period: float, work: Path) -> list[dict]:
    """Outputs of the cell's Verilog model, sampled at the end of each vector."""
    kit.need("iverilog")
    work = Path(work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    tb = work / f"tb_{spec.name}.v"
    regs = ", ".join(spec.inputs)
    outs = ", ".join(spec.outputs)
    conns = ", ".join(f".{p}({p})" for p in list(spec.inputs) + list(spec.outputs))
    body = []
    for i, v in enumerate(vecs):
        body += [f"    {' '.join(f'{p} = {b};' for p, b in v.items())}",
                 f"    #{period - 0.1:.3f} $display(\"@@ {i}{''.join(' %b' for _ in spec.outputs)}\", {outs});",
                 "    #0.1;"]
    tb.write_text("`timescale 1ns/1ps\nmodule tb;\n"
                  f"  reg {regs};\n  wire {outs};\n"
                  f"  {spec.name} dut ({conns});\n"
                  "  initial begin\n" + "\n".join(body) + "\n    $finish;\n  end\nendmodule\n")
    exe = work / f"tb_{spec.name}.vvp"
    kit.run(["iverilog", "-g2012", "-gspecify", "-o", str(exe), str(tb), str(Path(model).resolve())], work)
    out = kit.run(["vvp", "-n", str(exe)], work)
    got = [None] * len(vecs)
    for line in out.splitlines():
        if line.startswith("@@ "):
            f = line.split()
            got[int(f[1])] = {o: f[2 + k] for k, o in enumerate(spec.outputs)}
    if None in got:
        raise kit.ToolError(f"Icarus gave no output for some vectors of {spec.name}: {out[-500:]}")
    return got


def logic_check(spec, netlist: Path, model: Path, corner: C.Corner, work: Path) -> list[str]:
    """Problems found (empty: the cell does what its model says)."""
    vecs = vectors(spec)
    P = PERIOD[corner.model]
    want = icarus(spec, model, vecs, P, work / "icarus")
    deck = LoopDeck(corner, f"redly function check of {spec.name}")
    deck.netlist(spec.name, netlist)
    conns = {"VPWR": "vp", "VPB": "vp", "VGND": "0", "VNB": "0"}
    vdd = corner.vdd
    for p in spec.inputs:
        pts, level = [(0.0, vdd * vecs[0][p])], vecs[0][p]
        for i, v in enumerate(vecs[1:], 1):
            if v[p] != level:
                pts += [(i * P, vdd * level), (i * P + EDGE, vdd * v[p])]
                level = v[p]
        conns[p] = f"i_{p}"
        deck.line(f"V{p} i_{p} 0 PWL(" + " ".join(f"{t:.4f}n {x:.4g}" for t, x in pts) + ")")
    for o in spec.outputs:
        conns[o] = f"o_{o}"
        deck.line(f"C{o} o_{o} 0 {LOAD}")
    deck.dut(spec.name, conns)
    deck.line(f"Vvp vp 0 {vdd}")
    ms, keys = [], []
    for i in range(len(vecs)):
        for o in spec.outputs:
            k = f"v{i}_{o.lower()}"
            ms.append(f"meas tran {k} FIND v(o_{o}) AT={(i + 1) * P - 0.1:.4f}n")
            keys.append(k)
    deck.step({}, f"tran {len(vecs) * P}", ms, keys)
    res = deck.run(work / corner.name / f"func_{spec.name}.sp")[0]
    problems = []
    for i, v in enumerate(vecs):
        for o in spec.outputs:
            x = res[f"v{i}_{o.lower()}"]
            bit = "1" if x >= (1 - SWING) * vdd else "0" if x <= SWING * vdd else "x"
            if bit == "x":
                problems.append(f"{o}={x:.3f} V at {v}: not within {SWING:.0%} of a rail")
            elif bit != want[i][o]:
                problems.append(f"{o}={bit} at {v}, model says {want[i][o]}")
    return problems


def stated_check(spec, netlist: Path, corner: C.Corner, work: Path) -> tuple[list[str], str]:
    """Tie, decap, fill, tap and diode cells: (problems, what was measured)."""
    deck = LoopDeck(corner, f"redly stated test of {spec.name}")
    deck.netlist(spec.name, netlist)
    vdd = corner.vdd
    conns = {"VPWR": "vp", "VPB": "vp", "VGND": "0", "VNB": "0"}
    for o in spec.outputs:
        conns[o] = f"o_{o}"
    if spec.kind == "diode":
        conns[spec.inputs[0]] = "dio"
    deck.dut(spec.name, conns)
    deck.line(f"Vvp vp 0 DC {vdd} AC 1")
    if spec.kind == "diode":
        # reverse biased at VDD it draws next to nothing; DIODE_BIAS below VGND it conducts
        deck.params["vd"] = vdd
        deck.line("Vd dio 0 {vd}")
        deck.step({"vd": vdd}, "op", ["let ir = i(vd)"], ["ir"])
        deck.step({"vd": -DIODE_BIAS}, "op", ["let iff = i(vd)"], ["iff"])
        rev, fwd = (r[k] for r, k in zip(deck.run(work / corner.name / f"stated_{spec.name}.sp"), ("ir", "iff")))
        what = f"reverse {abs(rev):.3g} A at {vdd} V, forward {fwd:.3g} A at -{DIODE_BIAS} V"
        probs = [] if abs(rev) < DIODE_REVERSE and fwd > DIODE_FORWARD else [
            f"{what}: not a diode (limits {DIODE_REVERSE:g} A reverse, {DIODE_FORWARD:g} A forward)"]
        return probs, what
    if spec.kind == "tie":
        # every output loaded at once, each into TIE_LOAD to the rail it is not tied to
        high = {o: spec.function[o] == "1'b1" for o in spec.outputs}
        for o in spec.outputs:
            deck.line(f"Rload_{o} o_{o} {'0' if high[o] else 'vp'} {TIE_LOAD}")
        deck.step({}, "op", [f"let lvl_{o.lower()} = v(o_{o})" for o in spec.outputs],
                  [f"lvl_{o.lower()}" for o in spec.outputs])
        res = deck.run(work / corner.name / f"stated_{spec.name}.sp")[0]
        probs, whats = [], []
        for o in spec.outputs:
            lvl = res[f"lvl_{o.lower()}"]
            ok = lvl >= (1 - SWING) * vdd if high[o] else lvl <= SWING * vdd
            what = f"{o} = {lvl:.4f} V into {TIE_LOAD / 1e3:.0f} kOhm to {'VGND' if high[o] else 'VPWR'}"
            whats.append(what)
            if not ok:
                probs.append(f"{what}: not within {SWING:.0%} of its rail")
        return probs, "; ".join(whats)
    deck.step({}, "op", ["let lk = -i(vvp)"], ["lk"])
    if spec.kind == "decap":
        deck.step({}, "ac 1MEG", ["let cap = -imag(i(vvp))/(2*3.14159265*1e6)"], ["cap"])
    res = deck.run(work / corner.name / f"stated_{spec.name}.sp")
    leak = res[0]["lk"]
    if spec.kind == "decap":
        cap = res[1]["cap"]
        cmin, lmax = spec.params["c_min"], spec.params["leak_max"]
        what = f"C = {cap * 1e15:.2f} fF (stated >= {cmin * 1e15:.1f}), leakage {leak * vdd * 1e9:.3f} nW (stated <= {lmax * 1e9:.1f})"
        probs = []
        if cap < cmin:
            probs.append(f"capacitance {cap * 1e15:.2f} fF below the stated {cmin * 1e15:.1f} fF")
        if leak * vdd > lmax:
            probs.append(f"leakage {leak * vdd * 1e9:.3f} nW above the stated {lmax * 1e9:.1f} nW")
        return probs, what
    what = f"I(VPWR) = {leak:.3g} A at {vdd} V"
    return ([] if abs(leak) < NO_LEAK else [f"{what}: a leakage path (limit {NO_LEAK:g} A)"]), what
