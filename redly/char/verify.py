"""The trim verification (`make verify`): one ngspice session per corner on
the extracted netlists, holding every trim cell at once.

On the bench: every delay cell (A -> X, its own load) and every pulse
generator, each pulse generator feeding ten pulsed latches (plat_1) plus its
stated wire on P and PN.  Steps of the session:

1. each code on every trim pin: delay A -> X (both edges) of the delay cells,
   width and peak of P of the pulse generators;
2. at code 0, the narrowest pulse: D = 1 captured, then D = 0 captured, in
   all ten latches;
3. at code 0, the setup time of pulse generator plus latch referenced to the
   rising CLK edge, bisected in ngspice (negative: D may come after CLK);
4. a 20-cycle window in which D toggles and no pulse comes: the latches hold
   a 1, then a 0.

Pass: delays and widths rise strictly with the code (both edges of the
delay cells), the narrowest pulse captures both values, setup is negative,
the held values stay within 10 % of their rail.
"""
from __future__ import annotations

from pathlib import Path

from .. import library as L, template as T
from . import corners as C
from .bench import LoopDeck, pwl_source

SLEW = 0.05          # ns, 20-80 %
LOAD = 0.01          # pF per unit of drive on a delay cell
T1 = 0.5
WINDOW = 3.0         # ns after each edge of A / CLK
LATCH = f"{T.LIB}__plat_1"
N_LATCHES = 10
HOLD_CYCLES = 20
HOLD_PERIOD = 2.0    # ns per D toggle in the hold window
CAPTURE = 0.9        # within 10 % of the rail
BISECT = 12


def trim_specs(names=None):
    return [L.SPECS[n] for n in (names or L.names())
            if n in L.SPECS and L.SPECS[n].family.startswith(("dlytrim", "pulsegen"))]


def bits_of(spec) -> int:
    return sum(1 for p in spec.inputs if p.startswith("T"))


class Bench:
    """The verification circuit and its step builders."""

    def __init__(self, cells: list, nets: dict, corner: C.Corner, title="redly trim verification",
                 latch: str = LATCH):
        self.cells = cells
        self.corner = corner
        self.vdd = corner.vdd
        self.deck = d = LoopDeck(corner, title)
        self.delay = [(n, s) for n, s in cells if s.family.startswith("dlytrim")]
        self.pulse = [(n, s) for n, s in cells if s.family.startswith("pulsegen")]
        self.maxbits = max(bits_of(s) for _, s in cells)
        d.params.update(slew=SLEW * 1e-9, **{f"b{k}": 0.0 for k in range(self.maxbits)})
        d.line(f"Vvp vp 0 {self.vdd}")
        for k in range(self.maxbits):
            d.line(f"VT{k} t{k} 0 {{b{k}*{self.vdd}}}")
        # A of the delay cells and CLK of the pulse generators: one waveform, 4 edges
        pwl_source(d, "A", "a", 4, "ta", "slew", "0")
        # D of the latches: up to 2 * HOLD_CYCLES + 2 edges
        pwl_source(d, "DD", "dd", 2 * HOLD_CYCLES + 2, "tdd", "slew", "d0")
        for i, (name, spec) in enumerate(self.delay):
            d.netlist(name, nets[name])
            conns = {"VPWR": "vp", "VPB": "vp", "VGND": "0", "VNB": "0", "A": "a", "X": f"x{i}"}
            conns.update({f"T{k}": f"t{k}" for k in range(bits_of(spec))})
            d.dut(name, conns, name=f"XD{i}")
            d.line(f"CL{i} x{i} 0 {LOAD * spec.drive * 1e-12}")
        if self.pulse:
            d.netlist(latch, nets[latch])
        for j, (name, spec) in enumerate(self.pulse):
            d.netlist(name, nets[name])
            conns = {"VPWR": "vp", "VPB": "vp", "VGND": "0", "VNB": "0", "CLK": "a",
                     "P": f"p{j}", "PN": f"pn{j}"}
            conns.update({f"T{k}": f"t{k}" for k in range(bits_of(spec))})
            d.dut(name, conns, name=f"XP{j}")
            wire = spec.params["wire"]
            d.line(f"CWP{j} p{j} 0 {wire}")
            d.line(f"CWN{j} pn{j} 0 {wire}")
            for i in range(N_LATCHES):
                d.dut(latch, {"VPWR": "vp", "VPB": "vp", "VGND": "0", "VNB": "0", "D": "dd",
                              "P": f"p{j}", "PN": f"pn{j}", "Q": f"q{j}_{i}"}, name=f"XL{j}_{i}")
                d.line(f"CQ{j}_{i} q{j}_{i} 0 2f")

    def code(self, code: int) -> dict:
        return {f"b{k}": float((code >> k) & 1) for k in range(self.maxbits)}

    @staticmethod
    def edges(prefix: str, times_ns: list, n: int) -> dict:
        """Edge times in seconds; the unused edges far away, in order."""
        out = {f"{prefix}{k}": t * 1e-9 for k, t in enumerate(times_ns)}
        out.update({f"{prefix}{k}": 1e-6 * (k + 1) for k in range(len(times_ns), n)})
        return out

    def code_steps(self) -> list:
        """Step 1: every code; delays of the delay cells, pulses of the generators."""
        h = self.vdd / 2
        keys_by_code = []
        for code in range(2 ** self.maxbits):
            ms, keys = [], []
            for i, (name, spec) in enumerate(self.delay):
                if code < 2 ** bits_of(spec):
                    ms += [f"meas tran r{i} TRIG v(a) VAL={h} RISE=1 TARG v(x{i}) VAL={h} RISE=1",
                           f"meas tran f{i} TRIG v(a) VAL={h} FALL=1 TARG v(x{i}) VAL={h} FALL=1"]
                    keys += [f"r{i}", f"f{i}"]
            for j, (name, spec) in enumerate(self.pulse):
                if code < 2 ** bits_of(spec):
                    ms += [f"meas tran w{j} TRIG v(p{j}) VAL={h} RISE=1 TARG v(p{j}) VAL={h} FALL=1",
                           f"meas tran o{j} TRIG v(a) VAL={h} RISE=1 TARG v(p{j}) VAL={h} RISE=1",
                           f"meas tran k{j} MAX v(p{j}) FROM={T1}n TO={T1 + WINDOW}n",
                           f"meas tran n{j} MIN v(pn{j}) FROM={T1}n TO={T1 + WINDOW}n"]
                    keys += [f"w{j}", f"o{j}", f"k{j}", f"n{j}"]
            p = {**self.code(code), **self.edges("ta", [T1, T1 + WINDOW], 4),
                 **self.edges("tdd", [], 2 * HOLD_CYCLES + 2), "d0": 0.0}
            self.deck.step(p, f"tran {T1 + 2 * WINDOW}", ms, keys)
            keys_by_code.append(keys)
        return keys_by_code

    def capture_step(self):
        """Step 2: code 0; D = 1 and a pulse, then D = 0 and a pulse."""
        clk = [1.0, 2.5, 4.0, 5.5]
        data = [0.5, 3.0]                   # D rises, then falls, each before its CLK edge
        ms, keys = [], []
        for j, _ in enumerate(self.pulse):
            for i in range(N_LATCHES):
                for s, at in ((1, 2.9), (0, 5.9)):
                    k = f"c{s}_{j}_{i}"
                    ms.append(f"meas tran {k} FIND v(q{j}_{i}) AT={at}n")
                    keys.append(k)
        p = {**self.code(0), **self.edges("ta", clk, 4), **self.edges("tdd", data, 2 * HOLD_CYCLES + 2),
             "d0": 0.0}
        self.deck.step(p, "tran 6", ms, keys)
        return keys

    def setup_steps(self) -> list:
        """Step 3: code 0; latest D edge after the rising CLK edge that is still
        captured (latch 0), for D rising and D falling."""
        out = []
        vdd = self.vdd
        t_clk = 3.0          # CLK low for 1.5 ns before it: the delay chain has settled
        for j, _ in enumerate(self.pulse):
            for v in (1, 0):
                # store !v with a first pulse at 0.5 ns, then D -> v at t_clk + x
                base = {**self.code(0), **self.edges("ta", [0.5, 1.5, t_clk, t_clk + 1.0], 4),
                        **self.edges("tdd", [], 2 * HOLD_CYCLES + 2), "d0": float(1 - v)}
                ok = f"qe > {CAPTURE * vdd}" if v else f"qe < {(1 - CAPTURE) * vdd}"
                lines = ["let lo = -0.4", "let hi = 0.8", "let k = 0", f"while k < {BISECT}",
                         "let mid = (lo + hi) / 2", f"let tt = ({t_clk} + mid) * 1e-9", "alterparam tdd0 = $&tt"]
                lines += [f"alterparam {k} = {val:.6g}" for k, val in base.items() if k != "tdd0"]
                lines += ["reset", f"tran 10p {t_clk + 2.2}n 0 20p", f"meas tran qe FIND v(q{j}_0) AT={t_clk + 2.1}n",
                          f"if {ok}", "let lo = mid", "else", "let hi = mid", "end",
                          "destroy all", "let k = k + 1", "end", f"let s{j}_{v} = -lo"]
                self.deck.step({}, "none", lines, [f"s{j}_{v}"])
                out.append(f"s{j}_{v}")
        return out

    def hold_steps(self) -> list:
        """Step 4: a pulse stores v; then D toggles HOLD_CYCLES times, no pulse."""
        keys = []
        for v in (1, 0):
            toggles = [3.0 + HOLD_PERIOD * (c + 1) / 2 for c in range(2 * HOLD_CYCLES)]
            data = ([0.5] if v else []) + toggles
            p = {**self.code(0), **self.edges("ta", [1.0, 2.5], 4),
                 **self.edges("tdd", data, 2 * HOLD_CYCLES + 2), "d0": 0.0}
            end = 3.0 + HOLD_PERIOD * HOLD_CYCLES + 1.0
            ms, ks = [], []
            for j, _ in enumerate(self.pulse):
                for i in range(N_LATCHES):
                    k = f"h{v}_{j}_{i}"
                    ms.append(f"meas tran {k} {'MIN' if v else 'MAX'} v(q{j}_{i}) FROM=3n TO={end}n")
                    ks.append(k)
            self.deck.step(p, f"tran {end}", ms, ks)
            keys.append((v, ks))
        return keys


def session(cells: list, nets: dict, corner: C.Corner, work: Path, tag: str = "", latch: str = LATCH) -> dict:
    """Run the whole verification at one corner; returns the measured figures."""
    b = Bench(cells, nets, corner, latch=latch)
    b.code_steps()
    if b.pulse:
        b.capture_step()
        b.setup_steps()
        b.hold_steps()
    res = b.deck.run(Path(work) / "verify" / f"verify{tag}_{corner.name}.sp")
    out = {"delay": {}, "pulse": {}}
    ncodes = 2 ** b.maxbits
    for i, (name, spec) in enumerate(b.delay):
        n = 2 ** bits_of(spec)
        out["delay"][name] = {"rise": [res[c][f"r{i}"] * 1e9 for c in range(n)],
                              "fall": [res[c][f"f{i}"] * 1e9 for c in range(n)]}
    r = ncodes
    if b.pulse:
        cap, setups = res[r], res[r + 1: r + 1 + 2 * len(b.pulse)]
        holds = res[r + 1 + 2 * len(b.pulse):]
        vdd = corner.vdd
        for j, (name, spec) in enumerate(b.pulse):
            n = 2 ** bits_of(spec)
            out["pulse"][name] = {
                "width": [res[c][f"w{j}"] * 1e9 for c in range(n)],
                "open": [res[c][f"o{j}"] * 1e9 for c in range(n)],
                "peak": [res[c][f"k{j}"] / vdd for c in range(n)],
                "pn_low": [res[c][f"n{j}"] / vdd for c in range(n)],
                "capture": all(cap[f"c1_{j}_{i}"] >= CAPTURE * vdd and cap[f"c0_{j}_{i}"] <= (1 - CAPTURE) * vdd
                               for i in range(N_LATCHES)),
                "capture_worst": (min(cap[f"c1_{j}_{i}"] for i in range(N_LATCHES)) / vdd,
                                  max(cap[f"c0_{j}_{i}"] for i in range(N_LATCHES)) / vdd),
                "setup": max(setups[2 * j][f"s{j}_1"], setups[2 * j + 1][f"s{j}_0"]),
                "hold": all(holds[0][f"h1_{j}_{i}"] >= CAPTURE * vdd and holds[1][f"h0_{j}_{i}"] <= (1 - CAPTURE) * vdd
                            for i in range(N_LATCHES)),
                "hold_worst": (min(holds[0][f"h1_{j}_{i}"] for i in range(N_LATCHES)) / vdd,
                               max(holds[1][f"h0_{j}_{i}"] for i in range(N_LATCHES)) / vdd),
            }
    return out


def metrics(d: list[float]) -> dict:
    """LSB, range, DNL and INL (in LSB) of a figure by code; monotonic if every step is positive."""
    n = len(d)
    rng = d[-1] - d[0]
    lsb = rng / (n - 1)
    steps = [b - a for a, b in zip(d, d[1:])]
    dnl = [s / lsb - 1 for s in steps] if lsb else [float("nan")]
    inl = [(x - d[0]) / lsb - k for k, x in enumerate(d)] if lsb else [float("nan")]
    return {"base": d[0], "lsb": lsb, "range": rng, "dnl": max(abs(v) for v in dnl),
            "inl": max(abs(v) for v in inl), "monotonic": all(s > 0 for s in steps),
            "min_step": min(steps)}


def report(results: dict) -> tuple[list[str], bool]:
    ok = True
    lines = ["## Delay cells", "",
             "| cell | corner | edge | base (ns) | LSB (ps) | range (ps) | max abs DNL (LSB) | max abs INL (LSB) | smallest step (ps) | monotonic |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    for cname, r in results.items():
        for name, d in r["delay"].items():
            for edge in ("rise", "fall"):
                m = metrics(d[edge])
                ok &= m["monotonic"]
                lines.append(f"| {name.split('__', 1)[1]} | {cname} | {edge} | {m['base']:.4f} | {m['lsb'] * 1e3:.2f} | "
                             f"{m['range'] * 1e3:.1f} | {m['dnl']:.3f} | {m['inl']:.3f} | {m['min_step'] * 1e3:.2f} | "
                             f"{'yes' if m['monotonic'] else 'NO'} |")
    if any(r["pulse"] for r in results.values()):
        lines += ["", "## Pulse generators, each into ten plat_1 latches plus its stated wire", "",
                  "| cell | corner | width by code (ps) | LSB (ps) | DNL | monotonic | P peak / PN low (code 0, of VDD) "
                  "| narrowest pulse captures 1 and 0 | setup to CLK (ps) | 20-cycle hold |",
                  "|---|---|---|---|---|---|---|---|---|---|"]
        for cname, r in results.items():
            for name, p in r["pulse"].items():
                m = metrics(p["width"])
                neg = p["setup"] < 0
                ok &= m["monotonic"] and p["capture"] and neg and p["hold"]
                lines.append(
                    f"| {name.split('__', 1)[1]} | {cname} | {' / '.join(f'{w * 1e3:.0f}' for w in p['width'])} | "
                    f"{m['lsb'] * 1e3:.1f} | {m['dnl']:.3f} | {'yes' if m['monotonic'] else 'NO'} | "
                    f"{p['peak'][0]:.3f} / {p['pn_low'][0]:.3f} | "
                    f"{'yes' if p['capture'] else 'NO'} (Q {p['capture_worst'][0]:.3f} / {p['capture_worst'][1]:.3f}) | "
                    f"{p['setup'] * 1e3:.0f} {'(negative)' if neg else '(NOT negative)'} | "
                    f"{'holds' if p['hold'] else 'LOST'} (Q {p['hold_worst'][0]:.3f} / {p['hold_worst'][1]:.3f}) |")
    return lines, ok


def plot(results: dict, png: Path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    first = next(iter(results.values()))
    panels = [(n, "delay") for n in first["delay"]] + [(n, "pulse") for n in first["pulse"]]
    cols = 4
    rows = -(-len(panels) // cols)
    fig, axes = plt.subplots(rows, cols, figsize=(4.0 * cols, 3.0 * rows), squeeze=False)
    for ax, (name, kind) in zip(axes.flat, panels):
        for ci, (cname, r) in enumerate(results.items()):
            style = "-o" if ci == 0 else "--s"
            if kind == "delay":
                d = r["delay"][name]
                for edge, col in (("rise", "tab:red"), ("fall", "tab:blue")):
                    ax.plot(range(len(d[edge])), [v * 1e3 for v in d[edge]], style, color=col, ms=3,
                            label=f"{edge} {cname.split('_')[0]}")
                ax.set_ylabel("delay A to X (ps)")
            else:
                w = r["pulse"][name]["width"]
                ax.plot(range(len(w)), [v * 1e3 for v in w], style, color="tab:green", ms=3,
                        label=f"P width {cname.split('_')[0]}")
                ax.set_ylabel("pulse width (ps)")
        ax.set_title(name.split("__", 1)[1])
        ax.set_xlabel("code")
        ax.grid(True, alpha=0.3)
        ax.legend(fontsize=7)
    for ax in list(axes.flat)[len(panels):]:
        ax.axis("off")
    fig.tight_layout()
    tmp = Path(png).with_suffix(".tmp.png")
    fig.savefig(tmp, dpi=80, metadata={"Software": None})
    tmp.replace(png)
    plt.close(fig)
