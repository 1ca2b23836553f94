"""The trim verification: every code of every trim cell, one ngspice session
per corner, on the extracted netlists.

All trim cells sit in one test circuit, each with its own load, driven by
the same ramp; each step of the session sets one code on every cell's trim
pins and measures every cell's rising and falling delay.  Pass: the delay
rises strictly with the code, on both edges, at every corner run.
"""
from __future__ import annotations

from pathlib import Path

from .. import library as L
from . import corners as C
from .bench import LoopDeck

SLEW = 0.05          # ns, 20-80 %
LOAD = 0.01          # pF per unit of drive
T1 = 0.5
WINDOW = 3.0         # ns after each edge of A


def trim_specs(names=None):
    return [L.SPECS[n] if n in L.SPECS else None for n in (names or L.names())
            if n in L.SPECS and L.SPECS[n].family.startswith("dlytrim")]


def code_pins(bits: int, code: int) -> dict:
    return {f"T{k}": (code >> k) & 1 for k in range(bits)}


def session(cells: list, nets: dict, corner: C.Corner, work: Path, tag: str = "") -> dict:
    """cells: [(name, spec)]; returns {name: {"rise": [...], "fall": [...]}} in ns, by code."""
    deck = LoopDeck(corner, "redly trim verification")
    vdd = corner.vdd
    maxbits = max(spec.params["bits"] for _, spec in cells)
    deck.params.update(slew=SLEW * 1e-9, t1=T1 * 1e-9, t2=(T1 + WINDOW) * 1e-9,
                       **{f"b{k}": 0.0 for k in range(maxbits)})
    deck.line("VA a 0 PWL(0 0 {t1-slew/1.2} 0 {t1+slew/1.2} %g {t2-slew/1.2} %g {t2+slew/1.2} 0)" % (vdd, vdd))
    deck.line(f"Vvp vp 0 {vdd}")
    for k in range(maxbits):
        deck.line(f"VT{k} t{k} 0 {{b{k}*{vdd}}}")
    for i, (name, spec) in enumerate(cells):
        deck.netlist(name, nets[name])
        conns = {"VPWR": "vp", "VPB": "vp", "VGND": "0", "VNB": "0", "A": "a", "X": f"x{i}"}
        for k in range(spec.params["bits"]):
            conns[f"T{k}"] = f"t{k}"
        deck.dut(name, conns, name=f"X{i}")
        deck.line(f"CL{i} x{i} 0 {LOAD * spec.drive * 1e-12}")
    h = vdd / 2
    for code in range(2 ** maxbits):
        ms, keys = [], []
        for i, (name, spec) in enumerate(cells):
            if code >= 2 ** spec.params["bits"]:
                continue
            ms += [f"meas tran r{i} TRIG v(a) VAL={h} RISE=1 TARG v(x{i}) VAL={h} RISE=1",
                   f"meas tran f{i} TRIG v(a) VAL={h} FALL=1 TARG v(x{i}) VAL={h} FALL=1"]
            keys += [f"r{i}", f"f{i}"]
        deck.step({f"b{k}": float((code >> k) & 1) for k in range(maxbits)},
                  f"tran {T1 + 2 * WINDOW}", ms, keys)
    res = deck.run(Path(work) / "trim" / f"trim{tag}_{corner.name}.sp")
    out = {}
    for i, (name, spec) in enumerate(cells):
        n = 2 ** spec.params["bits"]
        out[name] = {"rise": [res[c][f"r{i}"] * 1e9 for c in range(n)],
                     "fall": [res[c][f"f{i}"] * 1e9 for c in range(n)]}
    return out


def metrics(d: list[float]) -> dict:
    """LSB, range, DNL and INL (in LSB) of delay d by code; monotonic if every step is positive."""
    n = len(d)
    rng = d[-1] - d[0]
    lsb = rng / (n - 1)
    steps = [b - a for a, b in zip(d, d[1:])]
    dnl = [s / lsb - 1 for s in steps] if lsb else [float("nan")]
    inl = [(x - d[0]) / lsb - k for k, x in enumerate(d)] if lsb else [float("nan")]
    return {"base": d[0], "lsb": lsb, "range": rng, "dnl": max(abs(v) for v in dnl),
            "inl": max(abs(v) for v in inl), "monotonic": all(s > 0 for s in steps),
            "min_step": min(steps)}


def report_rows(results: dict) -> tuple[list[str], bool]:
    lines = ["| cell | corner | edge | base (ns) | LSB (ps) | range (ps) | max abs DNL (LSB) | max abs INL (LSB) | smallest step (ps) | monotonic |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    ok = True
    for cname, cells in results.items():
        for name, d in cells.items():
            for edge in ("rise", "fall"):
                m = metrics(d[edge])
                ok &= m["monotonic"]
                lines.append(f"| {name.split('__', 1)[1]} | {cname} | {edge} | {m['base']:.4f} | {m['lsb'] * 1e3:.2f} | "
                             f"{m['range'] * 1e3:.1f} | {m['dnl']:.3f} | {m['inl']:.3f} | {m['min_step'] * 1e3:.2f} | "
                             f"{'yes' if m['monotonic'] else 'NO'} |")
    return lines, ok


def plot(results: dict, png: Path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    names = list(next(iter(results.values())))
    cols = 3
    rows = -(-len(names) // cols)
    fig, axes = plt.subplots(rows, cols, figsize=(4.2 * cols, 3.2 * rows), squeeze=False)
    for ax, name in zip(axes.flat, names):
        for ci, (cname, cells) in enumerate(results.items()):
            d = cells[name]
            for edge, col in (("rise", "tab:red"), ("fall", "tab:blue")):
                ax.plot(range(len(d[edge])), [v * 1e3 for v in d[edge]], "-o" if ci == 0 else "--s",
                        color=col, ms=3, label=f"{edge} {cname.split('_')[0]}")
        ax.set_title(name.split("__", 1)[1])
        ax.set_xlabel("code")
        ax.set_ylabel("delay A to X (ps)")
        ax.grid(True, alpha=0.3)
        ax.legend(fontsize=7)
    for ax in list(axes.flat)[len(names):]:
        ax.axis("off")
    fig.tight_layout()
    tmp = Path(png).with_suffix(".tmp.png")
    fig.savefig(tmp, dpi=80, metadata={"Software": None})
    tmp.replace(png)
    plt.close(fig)
