"""ngspice benches: many independent test circuits in one deck, one session
per deck, measurements read back by name."""
from __future__ import annotations

import re
from pathlib import Path

from .. import kit
from .corners import Corner

NUM = r"[-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?"

# ngspice's step control judges its truncation error against chgtol (1e-14 C by
# default): an output into a few fF moves less charge than that, so its edge was
# taken in 20 ps steps and a 22 ps transition read as 30 ps.  At 1e-18 C the
# step control follows those edges (measured within 2 % of a 5 ps step bound).
# KLU factors the matrix of an extracted cell (hundreds of RC nodes) in about
# two thirds of Sparse's time; bypass skips re-evaluating a device whose
# terminal voltages have not moved.  Together a fifth less time for the trim
# and pulse cells, and the tables as close to a run bounded to 2 ps steps as
# without them (reports/char.md).
OPTIONS = ".option method=gear chgtol=1e-18 klu bypass=1"


# ngspice's absolute current tolerance (abstol, its default): a supply current
# below it is not resolved, and came out as noise of either sign (a tie cell's
# "leakage" of -27 fW).  Leakage under it is written as 0.
ABSTOL_A = 1e-12


def leakage_nw(supply_current_a: float, vdd: float) -> float:
    """Leakage power (nW) from the current into the supply source (negative
    when the cell draws it), 0 below the simulator's resolution."""
    return 0.0 if abs(supply_current_a) < ABSTOL_A else -supply_current_a * vdd * 1e9


def max_step_ps(tstop_ns: float) -> float:
    """The longest step of a transient: 20 ps, or 1/300 of a long run, whose
    quiet tail then costs no more than a short one (step control still
    shortens the steps through every edge).  The bound is an accuracy
    device too: a slow output edge is taken in steps as long as the bound
    allows, and its 20/80 % crossings are interpolated between them; at
    100 ps an inverter's 0.5 ns transitions read up to 27 ps off a run
    bounded to 2 ps, at 20 ps within 4 ps."""
    return max(20.0, tstop_ns * 1e3 / 300)


_SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
_LITERAL = re.compile(r"(?<![\w.])(\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)(meg|[fpnumkg])?(?![\w.])", re.I)


def spice_value(expr: str, params: dict[str, float]) -> float:
    """A deck's number or {expression} of parameters, as ngspice reads it."""
    text = _LITERAL.sub(lambda m: repr(float(m.group(1)) * _SCALE.get((m.group(2) or "").lower(), 1.0)),
                        expr.strip().strip("{}"))
    return float(eval(text, {"__builtins__": {}}, {"min": min, "max": max, **params}))


def pwl_faults(line: str, params: dict[str, float]) -> str | None:
    """Why a PWL source line's (or a behavioural source's pwl(time, ...))
    time points are not strictly increasing under `params`, or None.
    ngspice only warns and then draws another waveform (a step where the
    ramps overlap), so a bench must never pass it one."""
    m = (re.match(r"^(V\S+)\s.*?PWL\((.*)\)\s*$", line, re.I)
         or re.match(r"^(B\S+)\s.*?V\s*=\s*pwl\(\s*time\s*,(.*)\)\s*$", line, re.I))
    if not m:
        return None
    tokens = re.findall(r"\{[^}]*\}|[^\s,]+", m.group(2))
    times = [spice_value(t, params) for t in tokens[0::2]]
    for k in range(1, len(times)):
        if times[k] <= times[k - 1]:
            return (f"{m.group(1)}: time point {k} ({tokens[2 * k]} = {times[k]:.4g} s) is not after "
                    f"point {k - 1} ({tokens[2 * k - 2]} = {times[k - 1]:.4g} s)")
    return None


def subckt_ports(netlist: Path, cell: str) -> list[str]:
    text = Path(netlist).read_text()
    m = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+(.*?)$", text, re.M | re.I)
    if not m:
        raise kit.ToolError(f"{netlist} has no .subckt {cell}")
    return m.group(1).split()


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
        self.models: Path | None = None      # the kit's models pruned to our devices (run sets it)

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

    def use_models(self, folder: Path):
        """Simulate with the kit's model section pruned to the devices of our
        netlists (kit.spice_models): the same model text, read in a tenth of
        a second instead of three."""
        if self.corner.model.endswith("_mm") or self.corner.model == "mc":
            # AGAUSS draws in the order the library's parameters are read: a pruned
            # text would draw other (equally likely) devices; keep the kit's draws
            self.models = None
            return
        self.models = kit.spice_models(self.corner.model, kit.devices_in(self.includes.values()), folder)

    def circuit(self) -> list[str]:
        c = self.corner
        models = f".include {self.models}" if self.models else f".lib {kit.SPICE_LIB} {c.model}"
        out = [f"* {self.title} -- {c.name}", models, f".temp {c.temp}", OPTIONS]
        out += [f".include {p}" for p in self.includes.values()]
        out.append(".param " + " ".join(f"{k}={v:.6g}" for k, v in sorted(self.params.items())))
        return out + self.lines

    def control(self, first: int = 0) -> list[str]:
        """The steps as ngspice commands, numbered from `first`."""
        out = []
        values = dict(self.params)
        for i, (params, analysis, measures, keys) in enumerate(self.steps, first):
            # alterparam holds until changed: a step runs with all the values set before it
            values.update(params)
            for line in self.lines:
                fault = pwl_faults(line, values)
                if fault:
                    raise kit.ToolError(f"{self.title}, step {i}: {fault}")
            out += [f"alterparam {k}={v:.6g}" for k, v in params.items()]
            out.append("reset")
            if analysis.startswith("tran"):
                # 'tran <tstop ns> [<longest edge window ns>]': the step bound is that of the window
                words = analysis.split()
                tstop = float(words[1])
                window = float(words[2]) if len(words) > 2 else tstop
                out.append(f"tran 10p {tstop:.4g}n 0 {max_step_ps(window):.3g}p")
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
        return out

    def text(self, prelude: list[str] = (), then: list[tuple[Path, "LoopDeck"]] = ()) -> str:
        """The deck; `then`: further circuits (each in its own file) whose steps
        follow in the same session, each loaded by `source` once the ones
        before are done, so a step simulates only the circuit it needs."""
        out = self.circuit() + [".control", "set noaskquit"] + list(prelude) + self.control()
        first = len(self.steps)
        for path, other in then:
            out += [f"source {Path(path).resolve()}"] + other.control(first)
            first += len(other.steps)
        out += [".endc", ".end"]
        return "\n".join(out) + "\n"

    def run(self, deck: Path, prelude: list[str] = (), then: list["LoopDeck"] = ()) -> list[dict[str, float]]:
        """Run the deck (and the decks of `then` after it, in the same ngspice
        session); the measurements of every step, in order."""
        deck = Path(deck)
        deck.parent.mkdir(parents=True, exist_ok=True)
        chained = [(deck.with_name(f"{deck.stem}_{k + 1}.cir"), d) for k, d in enumerate(then)]
        for d in (self, *then):
            d.use_models(deck.parent.resolve())
        for path, d in chained:
            path.write_text("\n".join(d.circuit() + [".end"]) + "\n")
        deck.write_text(self.text(prelude, chained))
        out = kit.ngspice(deck)
        deck.with_suffix(".log").write_text(out)
        # the static check in control() cannot see times a search sets inside ngspice
        overlap = re.search(r"voltage source (\S+) has non-increasing PWL time points", out)
        if overlap:
            raise kit.ToolError(f"ngspice: the edges of {overlap.group(1)} overlap in some step of "
                                f"{deck}; see {deck.with_suffix('.log')}")
        steps = self.steps + [s for d in then for s in d.steps]
        results: list[dict] = [{} for _ in steps]
        for m in re.finditer(r"^@@ (\d+) (.*)$", out, re.M):
            for kv in m.group(2).split():
                k, _, v = kv.partition("=")
                if re.fullmatch(NUM, v):
                    results[int(m.group(1))][k] = float(v)
        bad = [(i, k) for i, (p, a, ms, keys) in enumerate(steps) for k in keys if k not in results[i]]
        if bad:
            raise kit.ToolError(f"ngspice could not measure {bad[:6]} ({len(bad)} in all); "
                                f"see {deck.with_suffix('.log')}")
        return results


def pwl_source(deck: LoopDeck, name: str, net: str, edges: int, prefix: str, slew: str, level: str,
               offset: str = ""):
    """A PWL source starting at {level} x VDD whose k-th edge, at parameter
    {prefix}k (plus `offset`, an expression), toggles it with the ramp
    {slew} (20-80 %); edge times default to far away, in order.  Two edges
    closer than their ramps meet half way, in a pulse that does not reach
    the rail (as a slew-limited driver makes it), never in ramps that
    overlap (ngspice would draw a step)."""
    vdd = deck.vdd
    r = f"({slew}/1.2)"
    t = [f"({prefix}{k}{offset})" for k in range(edges)]
    pts = [("0", f"{{{level}*{vdd}}}")]
    a = f"({level}*{vdd})"
    for k in range(edges):
        b = f"({vdd}-{a})"
        start = f"{t[k]}-{r}" if k == 0 else f"max({t[k]}-{r},({t[k - 1]}+{t[k]})/2+1e-13)"
        end = f"{t[k]}+{r}" if k == edges - 1 else f"min({t[k]}+{r},({t[k]}+{t[k + 1]})/2)"
        for x in (start, end):
            pts.append((f"{{{x}}}", f"{{{a}+({b}-{a})*(({x})-({t[k]}-{r}))/(2*{r})}}"))
        a = b
        deck.params[f"{prefix}{k}"] = 1e-6 * (k + 1)
    for ident in re.findall(r"[A-Za-z_]\w*", level):
        deck.params.setdefault(ident, 0.0)
    deck.line(f"V{name} {net} 0 PWL(" + " ".join(f"{a} {b}" for a, b in pts) + ")")
