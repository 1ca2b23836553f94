"""The trim verification (`make verify`): one ngspice session per corner on
the extracted netlists, holding every trim cell: the delay cells in one
circuit, the pulse generators with their latches in a second one that the
session loads once the first is done.

On the bench: every delay cell (A -> X, its own load) and every pulse
generator, each pulse generator feeding ten pulsed latches (plat_1) plus its
stated wire on P and PN.  Steps of the session:

1. each code on every trim pin: delay A -> X (both edges) of the delay cells,
   width and peak of P of the pulse generators;
2. at each code: D = 1 captured, then D = 0 captured, in all ten latches;
3. at the working code (the narrowest whose pulse is at least BAND[0] times
   the latch's minimum pulse width at that corner, the code a user would
   set there; the widest if none is), in a second session: the setup time
   of pulse generator plus latch referenced to the rising CLK edge,
   searched in ngspice with ten D arrival times per transient, one per
   latch (negative: D may come after CLK);
4. at the working code, a 20-cycle window in which D toggles and no pulse
   comes: half of the latches hold a 1, the other half a 0.

Pass: delays and widths rise strictly with the code (both edges of the
delay cells), every code whose pulse is at least BAND[0] times the latch's
minimum pulse width captures both values, and so does the working code;
setup is negative and the held values stay within 10 % of their rail.
The trim is there to set the narrowest pulse that captures with margin at
each corner, so a code below the band need not capture.
"""
from __future__ import annotations

from pathlib import Path

from .. import library as L, template as T
from . import corners as C
from .bench import LoopDeck, max_step_ps, pwl_source

SLEW = 0.05          # ns, 20-80 %
LOAD = 0.01          # pF per unit of drive on a delay cell
T1 = 0.5
WINDOW = 3.0         # ns after each edge of A / CLK (times Corner.stretch)
LATCH = f"{T.LIB}__plat_1"
N_LATCHES = 10
HOLD_CYCLES = 20
HOLD_PERIOD = 2.0    # ns per D toggle in the hold window
CAPTURE = 0.9        # within 10 % of the rail
SWEEP_ROUNDS = 2         # each round narrows the 1.2 ns window 11-fold: 10 ps, enough to show setup is negative (make pair measures the pair to 2 ps)
# trim authority: a code whose pulse is this many times the latch's own minimum
# pulse width captures with margin yet keeps the hold it costs small
BAND = (1.25, 1.5)
PAIR = f"{T.LIB}__pulsegen_2"      # the generator a plat_1 group is clocked by


def trim_specs(names=None):
    return [L.SPECS[n] for n in (names or L.names())
            if n in L.SPECS and L.SPECS[n].family.startswith(("dlytrim", "pulsegen"))]


def bits_of(spec) -> int:
    return sum(1 for p in spec.inputs if p.startswith("T"))


class Bench:
    """The verification bench: two circuits simulated in one ngspice session,
    the delay cells (`ddeck`) and the pulse generators with their latches
    (`pdeck`), so that a step on the latches does not carry the delay cells."""

    def __init__(self, cells: list, nets: dict, corner: C.Corner, title="redly trim verification",
                 latch: str = LATCH):
        self.corner = corner
        self.vdd = corner.vdd
        self.window = WINDOW * corner.stretch
        self.delay = [(n, s) for n, s in cells if s.family.startswith("dlytrim")]
        self.pulse = [(n, s) for n, s in cells if s.family.startswith("pulsegen")]
        self.ddeck = self._deck(f"{title}: delay cells", self.delay)
        self.pdeck = self._deck(f"{title}: pulse generators into latches", self.pulse, shared_trim=False)
        d = self.ddeck
        pwl_source(d, "A", "a", 2, "ta", "slew", "0")
        for i, (name, spec) in enumerate(self.delay):
            d.netlist(name, nets[name])
            conns = {"VPWR": "vp", "VPB": "vp", "VGND": "0", "VNB": "0", "A": "a", "X": f"x{i}"}
            conns.update({f"T{k}": f"t{k}" for k in range(bits_of(spec))})
            d.dut(name, conns, name=f"XD{i}")
            d.line(f"CL{i} x{i} 0 {LOAD * spec.drive * 1e-12}")
        d = self.pdeck
        for j, (_, spec) in enumerate(self.pulse):
            # each generator has trim sources of its own: each is checked at its working code
            for k in range(bits_of(spec)):
                d.params[f"b{j}_{k}"] = 0.0
                d.line(f"VT{j}_{k} t{j}_{k} 0 {{b{j}_{k}*{self.vdd}}}")
        pwl_source(d, "CLK", "clk", 4, "tc", "slew", "0")
        if self.pulse:
            d.netlist(latch, nets[latch])
        for j, (name, spec) in enumerate(self.pulse):
            d.netlist(name, nets[name])
            conns = {"VPWR": "vp", "VPB": "vp", "VGND": "0", "VNB": "0", "CLK": "clk",
                     "P": f"p{j}", "PN": f"pn{j}"}
            conns.update({f"T{k}": f"t{j}_{k}" for k in range(bits_of(spec))})
            d.dut(name, conns, name=f"XP{j}")
            wire = spec.params["wire"]
            d.line(f"CWP{j} p{j} 0 {wire}")
            d.line(f"CWN{j} pn{j} 0 {wire}")
            # each latch has a D source of its own (up to 2 * HOLD_CYCLES + 2 edges):
            # one transient then tries ten D arrival times for the setup search,
            # and holds a 1 in half of the latches and a 0 in the other half
            for i in range(N_LATCHES):
                pwl_source(d, f"DD{j}_{i}", f"dd{j}_{i}", 2 * HOLD_CYCLES + 2, f"td{j}_{i}_", "slew", "d0")
                d.dut(latch, {"VPWR": "vp", "VPB": "vp", "VGND": "0", "VNB": "0", "D": f"dd{j}_{i}",
                              "P": f"p{j}", "PN": f"pn{j}", "Q": f"q{j}_{i}"}, name=f"XL{j}_{i}")
                d.line(f"CQ{j}_{i} q{j}_{i} 0 2f")

    def _deck(self, title: str, cells: list, shared_trim: bool = True) -> LoopDeck:
        d = LoopDeck(self.corner, title)
        d.params.update(slew=SLEW * 1e-9)
        d.line(f"Vvp vp 0 {self.vdd}")
        if shared_trim:
            for k in range(max((bits_of(s) for _, s in cells), default=0)):
                d.params[f"b{k}"] = 0.0
                d.line(f"VT{k} t{k} 0 {{b{k}*{self.vdd}}}")
        return d

    @staticmethod
    def code(code: int, bits: int) -> dict:
        return {f"b{k}": float((code >> k) & 1) for k in range(bits)}

    def pcode(self, codes) -> dict:
        """The trim parameters of the pulse generators: one code for all, or a
        code per generator (a list in bench order)."""
        if isinstance(codes, int):
            codes = [codes] * len(self.pulse)
        return {f"b{j}_{k}": float((c >> k) & 1) for j, ((_, spec), c) in enumerate(zip(self.pulse, codes))
                for k in range(bits_of(spec))}

    @staticmethod
    def edges(prefix: str, times_ns: list, n: int) -> dict:
        """Edge times in seconds; the unused edges far away, in order."""
        out = {f"{prefix}{k}": t * 1e-9 for k, t in enumerate(times_ns)}
        out.update({f"{prefix}{k}": 1e-6 * (k + 1) for k in range(len(times_ns), n)})
        return out

    def data(self, times_ns: list, latches=range(N_LATCHES)) -> dict:
        """The same D waveform on these latches of every generator."""
        out = {}
        for j, _ in enumerate(self.pulse):
            for i in latches:
                out.update(self.edges(f"td{j}_{i}_", times_ns, 2 * HOLD_CYCLES + 2))
        return out

    def pbits(self) -> int:
        return max(bits_of(s) for _, s in self.pulse)

    def delay_steps(self):
        """Step 1a: every code; delays of the delay cells, both edges."""
        h = self.vdd / 2
        bits = max(bits_of(s) for _, s in self.delay)
        for code in range(2 ** bits):
            ms, keys = [], []
            for i, (name, spec) in enumerate(self.delay):
                if code < 2 ** bits_of(spec):
                    ms += [f"meas tran r{i} TRIG v(a) VAL={h} RISE=1 TARG v(x{i}) VAL={h} RISE=1",
                           f"meas tran f{i} TRIG v(a) VAL={h} FALL=1 TARG v(x{i}) VAL={h} FALL=1"]
                    keys += [f"r{i}", f"f{i}"]
            w = self.window
            p = {**self.code(code, bits), **self.edges("ta", [T1, T1 + w], 2)}
            self.ddeck.step(p, f"tran {T1 + 2 * w}", ms, keys)

    def pulse_steps(self):
        """Step 1b: every code; width, opening delay, peak of P and low of PN."""
        h = self.vdd / 2
        bits = self.pbits()
        w = self.window
        for code in range(2 ** bits):
            ms, keys = [], []
            for j, (name, spec) in enumerate(self.pulse):
                if code < 2 ** bits_of(spec):
                    ms += [f"meas tran w{j} TRIG v(p{j}) VAL={h} RISE=1 TARG v(p{j}) VAL={h} FALL=1",
                           f"meas tran v{j} TRIG v(pn{j}) VAL={h} FALL=1 TARG v(pn{j}) VAL={h} RISE=1",
                           f"meas tran o{j} TRIG v(clk) VAL={h} RISE=1 TARG v(p{j}) VAL={h} RISE=1",
                           f"meas tran k{j} MAX v(p{j}) FROM={T1}n TO={T1 + w}n",
                           f"meas tran n{j} MIN v(pn{j}) FROM={T1}n TO={T1 + w}n"]
                    keys += [f"w{j}", f"v{j}", f"o{j}", f"k{j}", f"n{j}"]
            p = {**self.pcode(code), **self.edges("tc", [T1, T1 + w], 4), **self.data([]), "d0": 0.0}
            self.pdeck.step(p, f"tran {T1 + 2 * w}", ms, keys)

    def capture_step(self, code: int):
        """Step 2: one code; D = 1 and a pulse, then D = 0 and a pulse."""
        clk = [1.0, 2.5, 4.0, 5.5]
        data = [0.5, 3.0]                   # D rises, then falls, each before its CLK edge
        ms, keys = [], []
        for j, _ in enumerate(self.pulse):
            for i in range(N_LATCHES):
                for s, at in ((1, 2.9), (0, 5.9)):
                    k = f"c{s}_{j}_{i}"
                    ms.append(f"meas tran {k} FIND v(q{j}_{i}) AT={at}n")
                    keys.append(k)
        p = {**self.pcode(code), **self.edges("tc", clk, 4), **self.data(data), "d0": 0.0}
        self.pdeck.step(p, "tran 6", ms, keys)

    def setup_steps(self, codes: list):
        """Step 3: each generator at its code; latest D edge after the rising CLK edge that is still
        captured, for D rising and D falling.  Each round gives the ten latches
        of a generator ten D arrival times evenly inside the window [lo, hi]:
        the latest arrival still captured (with every earlier one) becomes lo,
        the next one hi.  D is sampled well after the pulse has closed."""
        vdd = self.vdd
        t_clk = 3.0          # CLK low for 1.5 ns before it: the delay chain has settled
        js = range(len(self.pulse))
        n = N_LATCHES
        for v in (1, 0):
            # store !v with a first pulse at 0.5 ns, then D -> v at t_clk + x
            base = {**self.pcode(codes), **self.edges("tc", [0.5, 1.5, t_clk, t_clk + 1.0], 4),
                    **self.data([]), "d0": float(1 - v)}
            lines = [f"alterparam {k} = {val:.6g}" for k, val in base.items()]
            lines += [f"let lo{j} = -0.4" for j in js] + [f"let hi{j} = 0.8" for j in js]
            lines += ["let r = 0", f"while r < {SWEEP_ROUNDS}"]
            for j in js:
                lines.append(f"let st{j} = (hi{j} - lo{j}) / {n + 1}")
                for i in range(n):
                    lines += [f"let tt = ({t_clk} + lo{j} + {i + 1} * st{j}) * 1e-9", f"alterparam td{j}_{i}_0 = $&tt"]
            lines += ["reset", f"tran 10p {t_clk + 2.2}n 0 {max_step_ps(t_clk + 2.2):.3g}p"]
            for j in js:
                # nlo/nhi: the new window; run: every earlier arrival was captured
                lines += [f"let nlo = lo{j}", f"let nhi = hi{j}", "let run = 1"]
                for i in range(n):
                    ok = f"qe > {CAPTURE * vdd}" if v else f"qe < {(1 - CAPTURE) * vdd}"
                    lines += [f"meas tran qe FIND v(q{j}_{i}) AT={t_clk + 2.1}n",
                              "if run = 1", f"if {ok}", f"let nlo = lo{j} + {i + 1} * st{j}", "else",
                              f"let nhi = lo{j} + {i + 1} * st{j}", "let run = 0", "end", "end"]
                lines += [f"let lo{j} = nlo", f"let hi{j} = nhi"]
            lines += ["destroy all", "let r = r + 1", "end"]
            lines += [f"let s{j}_{v} = -lo{j}" for j in js]
            self.pdeck.step({}, "none", lines, [f"s{j}_{v}" for j in js])

    def hold_step(self, codes: list):
        """Step 4: each generator at its code; a pulse stores 1 in the first half of the latches and 0 in the
        other half; then D toggles HOLD_CYCLES times and no pulse comes."""
        toggles = [3.0 + HOLD_PERIOD * (c + 1) / 2 for c in range(2 * HOLD_CYCLES)]
        half = N_LATCHES // 2
        p = {**self.pcode(codes), **self.edges("tc", [1.0, 2.5], 4),
             **self.data([0.5] + toggles, range(half)), **self.data(toggles, range(half, N_LATCHES)),
             "d0": 0.0}
        end = 3.0 + HOLD_PERIOD * HOLD_CYCLES + 1.0
        ms, ks = [], []
        for j, _ in enumerate(self.pulse):
            for i in range(N_LATCHES):
                v = int(i < half)
                k = f"h{v}_{j}_{i}"
                ms.append(f"meas tran {k} {'MIN' if v else 'MAX'} v(q{j}_{i}) FROM=3n TO={end}n")
                ks.append(k)
        self.pdeck.step(p, f"tran {end}", ms, ks)


def working_code(ratio: list) -> int:
    """The code a user would set: the narrowest whose pulse is at least
    BAND[0] times the latch's minimum pulse width; the widest if none is."""
    return next((c for c, x in enumerate(ratio) if x >= BAND[0]), len(ratio) - 1)


def session(cells: list, nets: dict, corner: C.Corner, work: Path, tag: str = "", latch: str = LATCH,
            full: bool = True) -> dict:
    """Run the whole verification at one corner; returns the measured figures
    (without setup and hold unless `full`: the widths, captures and working
    code alone)."""
    b = Bench(cells, nets, corner, latch=latch)
    if b.delay:
        b.delay_steps()
    if b.pulse:
        b.pulse_steps()
        for code in range(2 ** b.pbits()):
            b.capture_step(code)
    decks = [d for d in (b.ddeck, b.pdeck) if d.steps]
    res = decks[0].run(Path(work) / "verify" / f"verify{tag}_{corner.name}.sp", then=decks[1:])
    dres, pres = res[:len(b.ddeck.steps)], res[len(b.ddeck.steps):]
    out = {"delay": {}, "pulse": {}}
    for i, (name, spec) in enumerate(b.delay):
        n = 2 ** bits_of(spec)
        out["delay"][name] = {"rise": [dres[c][f"r{i}"] * 1e9 for c in range(n)],
                              "fall": [dres[c][f"f{i}"] * 1e9 for c in range(n)]}
    if not b.pulse:
        return out
    r = 2 ** b.pbits()
    caps = pres[r:2 * r]
    vdd = corner.vdd
    mpw = latch_mpw(corner)
    got = lambda cap, j: (min(cap[f"c1_{j}_{i}"] for i in range(N_LATCHES)) / vdd,
                          max(cap[f"c0_{j}_{i}"] for i in range(N_LATCHES)) / vdd)
    for j, (name, spec) in enumerate(b.pulse):
        n = 2 ** bits_of(spec)
        width = [pres[c][f"w{j}"] * 1e9 for c in range(n)]
        width_pn = [pres[c][f"v{j}"] * 1e9 for c in range(n)]
        ratio = [min(wp / mpw["high"], wn / mpw["low"]) for wp, wn in zip(width, width_pn)]
        worst = [got(caps[c], j) for c in range(n)]
        out["pulse"][name] = {
            "width": width, "width_pn": width_pn, "mpw": mpw, "ratio": ratio, "work_code": working_code(ratio),
            "open": [pres[c][f"o{j}"] * 1e9 for c in range(n)],
            "peak": [pres[c][f"k{j}"] / vdd for c in range(n)],
            "pn_low": [pres[c][f"n{j}"] / vdd for c in range(n)],
            "capture_by_code": [q1 >= CAPTURE and q0 <= 1 - CAPTURE for q1, q0 in worst],
            "capture_worst_by_code": worst}
    if not full:
        return out
    # steps 3 and 4, each generator at its working code: a second session
    b2 = Bench(b.pulse, nets, corner, latch=latch)
    codes = [out["pulse"][name]["work_code"] for name, _ in b.pulse]
    b2.setup_steps(codes)
    b2.hold_step(codes)
    res2 = b2.pdeck.run(Path(work) / "verify" / f"verify{tag}_{corner.name}_work.sp")
    setups, hold = res2[:2], res2[2]
    half = N_LATCHES // 2
    for j, (name, _) in enumerate(b.pulse):
        out["pulse"][name].update({
            "setup": max(setups[0][f"s{j}_1"], setups[1][f"s{j}_0"]),
            "hold": (all(hold[f"h1_{j}_{i}"] >= CAPTURE * vdd for i in range(half))
                     and all(hold[f"h0_{j}_{i}"] <= (1 - CAPTURE) * vdd for i in range(half, N_LATCHES))),
            "hold_worst": (min(hold[f"h1_{j}_{i}"] for i in range(half)) / vdd,
                           max(hold[f"h0_{j}_{i}"] for i in range(half, N_LATCHES)) / vdd)})
    return out


def code_at(name: str, nets: dict, corner: C.Corner, work: Path, tag: str) -> int:
    """A pulse generator's working code at a corner, from this bench's widths
    (for the checks and reports that use the code a user would set)."""
    spec = L.SPECS[name]
    return session([(name, spec)], nets, corner, work, tag=tag, full=False)["pulse"][name]["work_code"]


def must_capture(p: dict) -> list[int]:
    """The codes that must capture: those at or above the band's floor, and the working code."""
    return sorted({c for c, x in enumerate(p["ratio"]) if x >= BAND[0]} | {p["work_code"]})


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


def latch_mpw(corner: C.Corner, latch: str = LATCH) -> dict:
    """The latch's minimum pulse widths (ns) in our Liberty for the corner:
    P high (to write a 1) and PN low (to write a 0)."""
    import re
    from ..files import liberty_path
    path = liberty_path(corner)
    if not path.exists():
        raise FileNotFoundError(f"{path} is missing: the trim authority needs the latch's minimum "
                                f"pulse width at {corner.name} (make char)")
    text = path.read_text()
    cell = text[text.index(f"cell ({latch})"):]
    cell = cell[:cell.index("\n  cell (") if "\n  cell (" in cell else len(cell)]
    found = {k: [float(x) for x in re.findall(rf"min_pulse_width_{k} : ([\d.]+);", cell)] for k in ("high", "low")}
    if not (found["high"] and found["low"]):
        raise ValueError(f"{path} gives {latch} no minimum pulse width on P (high) and PN (low)")
    return {k: max(v) for k, v in found.items()}


def authority(results: dict) -> list[str]:
    """Per corner and code of each generator: the pulse over the latch's minimum
    pulse width, and the narrowest code inside BAND."""
    lines = ["", f"## Trim authority: codes whose pulse is {BAND[0]}x to {BAND[1]}x the latch's minimum pulse width", "",
             "The pulse over the latch's minimum pulse width is the smaller of P's high width over plat_1's "
             "`min_pulse_width_high` (writing a 1) and PN's low width over its `min_pulse_width_low` (writing "
             "a 0), both at 50 % into ten latches, the minimum widths from our Liberty at that corner: "
             "the two checks OpenSTA makes on the latch's pins.", "",
             "| cell | corner | plat_1 min pulse width, P high / PN low (ps) | pulse / min pulse width by code | in-band code |",
             "|---|---|---|---|---|"]
    for cname, r in results.items():
        for name, p in r["pulse"].items():
            band = [c for c, x in enumerate(p["ratio"]) if BAND[0] <= x <= BAND[1]]
            lines.append(f"| {name.split('__', 1)[1]} | {cname} | {p['mpw']['high'] * 1e3:.0f} / "
                         f"{p['mpw']['low'] * 1e3:.0f} | {' / '.join(f'{x:.2f}' for x in p['ratio'])} | "
                         f"{band[0] if band else 'none'} |")
    return lines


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
                  f"Captures: D = 1 then D = 0 written into all ten latches, by code; every code at or above "
                  f"{BAND[0]}x the latch's minimum pulse width must capture (marked *), and the working code "
                  f"(the narrowest of those, or the widest if none is: the code a user sets at that corner), at "
                  f"which setup and the 20-cycle hold are taken.", "",
                  "| cell | corner | width by code (ps) | LSB (ps) | DNL | monotonic | P peak / PN low (code 0, of VDD) "
                  "| captures 1 and 0, by code | working code | setup to CLK (ps) | 20-cycle hold |",
                  "|---|---|---|---|---|---|---|---|---|---|---|"]
        for cname, r in results.items():
            for name, p in r["pulse"].items():
                m = metrics(p["width"])
                neg = p["setup"] < 0
                need = must_capture(p)
                cap = all(p["capture_by_code"][c] for c in need)
                ok &= m["monotonic"] and cap and neg and p["hold"]
                k = p["work_code"]
                marks = " / ".join(("yes" if x else ("NO" if c in need else "no")) + ("*" if c in need else "")
                                   for c, x in enumerate(p["capture_by_code"]))
                q1, q0 = p["capture_worst_by_code"][k]
                lines.append(
                    f"| {name.split('__', 1)[1]} | {cname} | {' / '.join(f'{w * 1e3:.0f}' for w in p['width'])} | "
                    f"{m['lsb'] * 1e3:.1f} | {m['dnl']:.3f} | {'yes' if m['monotonic'] else 'NO'} | "
                    f"{p['peak'][0]:.3f} / {p['pn_low'][0]:.3f} | {marks} | {k} (Q {q1:.3f} / {q0:.3f}) | "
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
