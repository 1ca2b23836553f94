"""ngspice benches: many independent test circuits in one deck, one session
per deck, measurements read back by name."""
from __future__ import annotations

import re
from pathlib import Path

from .. import kit
from .corners import Corner

NUM = r"[-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?"


def subckt_ports(netlist: Path, cell: str) -> list[str]:
    text = Path(netlist).read_text()
    m = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+(.*?)$", text, re.M | re.I)
    if not m:
        raise kit.ToolError(f"{netlist} has no .subckt {cell}")
    return m.group(1).split()


class Deck:
    """A transient deck of independent test circuits sharing one run."""

    def __init__(self, corner: Corner, title: str = "redly bench"):
        self.corner = corner
        self.title = title
        self.includes: dict[str, Path] = {}
        self.lines: list[str] = []
        self.meas: list[str] = []
        self.n = 0

    @property
    def vdd(self) -> float:
        return self.corner.vdd

    def uid(self, prefix: str) -> str:
        self.n += 1
        return f"{prefix}{self.n}"

    def netlist(self, cell: str, path: Path):
        self.includes[cell] = Path(path)

    def dut(self, cell: str, conns: dict[str, str]) -> str:
        """Instantiate `cell` with pins mapped to nets (every port named)."""
        ports = subckt_ports(self.includes[cell], cell)
        missing = [p for p in ports if p not in conns]
        if missing:
            raise ValueError(f"{cell}: ports {missing} unconnected")
        name = self.uid("X")
        self.lines.append(f"{name} {' '.join(conns[p] for p in ports)} {cell}")
        return name

    def supply(self, net: str, volts: float | None = None) -> str:
        name = "V" + net
        self.lines.append(f"{name} {net} 0 {self.vdd if volts is None else volts}")
        return name

    def pwl(self, net: str, points: list[tuple[float, float]]) -> str:
        name = "V" + net
        pts = " ".join(f"{t * 1e-9:.6g} {v:.6g}" for t, v in points)
        self.lines.append(f"{name} {net} 0 PWL({pts})")
        return name

    def cap(self, net: str, farad: float):
        self.lines.append(f"{self.uid('C')} {net} 0 {farad:.6g}")

    def res(self, a: str, b: str, ohm: float):
        self.lines.append(f"{self.uid('R')} {a} {b} {ohm:.6g}")

    def measure(self, line: str):
        self.meas.append(line)

    def text(self, tstop_ns: float, tstep_ns: float = 0.01, tmax_ns: float = 0.02) -> str:
        c = self.corner
        out = [f"* {self.title} -- {c.name}",
               f".lib {kit.SPICE_LIB} {c.model}",
               f".temp {c.temp}",
               ".option method=gear"]
        out += [f".include {p}" for p in self.includes.values()]
        out += self.lines
        # the maximum step bounds the error of the interpolated crossings;
        # ngspice shortens steps on its own through every fast edge
        out += [f".tran {tstep_ns}n {tstop_ns}n 0 {tmax_ns}n"]
        out += self.meas
        out += [".control", "set noaskquit", "run", ".endc", ".end"]
        return "\n".join(out) + "\n"

    def run(self, deck: Path, tstop_ns: float) -> dict[str, float]:
        deck = Path(deck)
        deck.parent.mkdir(parents=True, exist_ok=True)
        deck.write_text(self.text(tstop_ns))
        out = kit.ngspice(deck)
        deck.with_suffix(".log").write_text(out)
        return parse_measures(out, self.meas, deck)


def parse_measures(out: str, meas: list[str], deck: Path) -> dict[str, float]:
    want = [m.split()[2].lower() for m in meas]
    got = {}
    for m in re.finditer(rf"^\s*(\w+)\s*=\s*({NUM})", out, re.M):
        got[m.group(1).lower()] = float(m.group(2))
    failed = [w for w in want if w not in got]
    if failed:
        raise kit.ToolError(f"ngspice could not measure {failed[:8]}{'...' if len(failed) > 8 else ''}"
                            f" ({len(failed)} of {len(want)}); see {deck.with_suffix('.log')}")
    return {w: got[w] for w in want}


class LoopDeck:
    """One test circuit, simulated again and again in one ngspice session:
    each step sets parameters (alterparam), re-reads the circuit (reset),
    runs a transient or an operating point and echoes its measurements."""

    def __init__(self, corner: Corner, title: str = "redly bench"):
        self.corner = corner
        self.title = title
        self.includes: dict[str, Path] = {}
        self.params: dict[str, float] = {}
        self.lines: list[str] = []
        self.steps: list[tuple[dict, str, list[str], list[str]]] = []

    @property
    def vdd(self) -> float:
        return self.corner.vdd

    def netlist(self, cell: str, path: Path):
        self.includes[cell] = Path(path)

    def ports(self, cell: str) -> list[str]:
        return subckt_ports(self.includes[cell], cell)

    def dut(self, cell: str, conns: dict[str, str], name: str = "XDUT"):
        ports = self.ports(cell)
        missing = [p for p in ports if p not in conns]
        if missing:
            raise ValueError(f"{cell}: ports {missing} unconnected")
        self.lines.append(f"{name} {' '.join(conns[p] for p in ports)} {cell}")

    def line(self, text: str):
        self.lines.append(text)

    def step(self, params: dict, analysis: str, measures: list[str], keys: list[str]):
        """`analysis`: 'op', 'ac <freq>' or 'tran <tstop_ns>'; `measures`: ngspice meas
        commands naming `keys`, echoed back."""
        self.steps.append((params, analysis, measures, keys))

    def text(self, prelude: list[str] = ()) -> str:
        c = self.corner
        out = [f"* {self.title} -- {c.name}", f".lib {kit.SPICE_LIB} {c.model}",
               f".temp {c.temp}", ".option method=gear"]
        out += [f".include {p}" for p in self.includes.values()]
        out.append(".param " + " ".join(f"{k}={v:.6g}" for k, v in sorted(self.params.items())))
        out += self.lines
        out += [".control", "set noaskquit"] + list(prelude)
        for i, (params, analysis, measures, keys) in enumerate(self.steps):
            out += [f"alterparam {k}={v:.6g}" for k, v in params.items()]
            out.append("reset")
            if analysis.startswith("tran"):
                tstop = float(analysis.split()[1])
                out.append(f"tran 10p {tstop:.4g}n 0 20p")
            elif analysis.startswith("ac"):
                f = analysis.split()[1]
                out.append(f"ac lin 1 {f} {f}")
            elif analysis == "op":
                out.append("op")
            # "none": the measures run their own analyses (a bisection loop)
            out += measures
            out.append(f"echo \"@@ {i} " + " ".join(f"{k}=$&{k}" for k in keys) + "\"")
            if analysis != "op":
                out.append("destroy all")
        out += [".endc", ".end"]
        return "\n".join(out) + "\n"

    def run(self, deck: Path, prelude: list[str] = ()) -> list[dict[str, float]]:
        deck = Path(deck)
        deck.parent.mkdir(parents=True, exist_ok=True)
        deck.write_text(self.text(prelude))
        out = kit.ngspice(deck)
        deck.with_suffix(".log").write_text(out)
        results: list[dict] = [{} for _ in self.steps]
        for m in re.finditer(r"^@@ (\d+) (.*)$", out, re.M):
            for kv in m.group(2).split():
                k, _, v = kv.partition("=")
                if re.fullmatch(NUM, v):
                    results[int(m.group(1))][k] = float(v)
        bad = [(i, k) for i, (p, a, ms, keys) in enumerate(self.steps) for k in keys if k not in results[i]]
        if bad:
            raise kit.ToolError(f"ngspice could not measure {bad[:6]} ({len(bad)} in all); "
                                f"see {deck.with_suffix('.log')}")
        return results


def pwl_source(deck: LoopDeck, name: str, net: str, edges: int, prefix: str, slew: str, level: str):
    """A PWL source starting at {level} x VDD whose k-th edge, at parameter
    {prefix}k, toggles it with the ramp {slew} (20-80 %); edge times default
    to far away, in order."""
    vdd = deck.vdd
    pts = [("0", f"{{{level}*{vdd}}}")]
    cur = f"{level}*{vdd}"
    for k in range(edges):
        nxt = f"({vdd}-{cur})"
        t = f"{prefix}{k}"
        pts += [(f"{{{t}-{slew}/1.2}}", f"{{{cur}}}"), (f"{{{t}+{slew}/1.2}}", f"{{{nxt}}}")]
        cur = nxt
        deck.params[t] = 1e-6 * (k + 1)
    if not level.replace(".", "").isdigit():
        deck.params.setdefault(level, 0.0)
    deck.line(f"V{name} {net} 0 PWL(" + " ".join(f"{a} {b}" for a, b in pts) + ")")
