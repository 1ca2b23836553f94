"""`make synth`: small designs through Yosys onto a Liberty file, their
cells and area beside sky130_fd_sc_hd, and each mapped netlist proved
equivalent to its RTL.

Mapping is two Yosys runs: `synth -flatten` to generic gates (which tells
whether the design has flip-flops), then `dfflibmap` (only then), `abc
-liberty`, `opt_clean` and `stat -liberty`.  A mapping that leaves Yosys
cells ($_DFFE_PN0P_, ...) raises Unmapped naming them: the library lacks
that kind of cell.  If dfflibmap itself refuses, the logic is mapped
without it, so that the error still shows what the logic alone comes to.

Equivalence is formal, not simulated: Yosys equiv_make / equiv_simple /
equiv_induct / equiv_status of the RTL (gold) against the mapped netlist
(gate) flattened over the cells' own models -- for redly the library's
behavioural Verilog (build/lib/redly_sc7.v), written apart from the
Liberty functions ABC mapped with, so a cell whose Liberty and Verilog
disagree fails here too; for the kit its Liberty functions, since its
Verilog models are UDPs Yosys does not read.  async2sync turns
asynchronous resets into logic the SAT solver can reason about; every
output bit must be matched and proven, for all input values, not a sample.
"""
from __future__ import annotations

import json
import re
from dataclasses import dataclass, field
from pathlib import Path

from .. import kit, template as T
from ..char import corners as C
from ..files import liberty_path, publish

CASES = Path(__file__).resolve().parents[2] / "tests" / "cases" / "synth"
HD_LIB = kit.HD / "lib" / "sky130_fd_sc_hd__tt_025C_1v80.lib"
# cells a logic mapper must not pick: for the kit ORFS's sky130hd list (probe
# and lpflow cells); for redly the delay cells (trimmed and fixed), whose
# function is a buffer's: they are for timing, placed by the flow
DONT_USE = {"sky130_fd_sc_hd": ("*probe*", "*lpflow*"), T.LIB: (f"{T.LIB}__dlytrim*", f"{T.LIB}__dly_*")}
# Yosys's own gate-level storage cells, left behind when no library cell takes them
STORAGE = re.compile(r"^\$_(\w*DFF\w*|DLATCH\w*|SR_\w+)$")


def designs() -> list[tuple[str, list[Path]]]:
    """(top, RTL files) of the report's designs: ours, then ORFS's gcd."""
    return [("adder8", [CASES / "adder8.v"]), ("counter8", [CASES / "counter8.v"]),
            ("gcd", [kit.FLOW_HOME / "designs" / "src" / "gcd" / "gcd.v"])]


@dataclass
class Mapped:
    top: str
    liberty: Path
    netlist: Path
    cells: dict[str, int]
    area: float
    sequential_area: float = 0.0
    internal: dict[str, int] = field(default_factory=dict)   # Yosys cells left unmapped

    @property
    def count(self) -> int:
        return sum(self.cells.values())


class Unmapped(kit.ToolError):
    """A mapping that left Yosys cells; `partial` is what it came to."""
    def __init__(self, msg: str, partial: Mapped):
        super().__init__(msg)
        self.partial = partial


class NotEquivalent(kit.ToolError):
    pass


def _family(liberty: Path) -> str:
    return next((k for k in DONT_USE if Path(liberty).name.startswith(k + "__")), "")


def _yosys(script: list[str], work: Path, name: str, what: str) -> str:
    """Run a Yosys script; a failure names the pass that failed and its error."""
    kit.need("yosys")
    ys = work / f"{name}.ys"
    ys.write_text("\n".join(script) + "\n")
    log = work / f"{name}.log"
    try:
        return kit.run(["yosys", "-s", ys.name], work, log=log)
    except kit.ToolError:
        text = log.read_text()
        passes = re.findall(r"^[\d.]+ Executing (\w+) pass", text, re.M)
        err = re.findall(r"^ERROR: (.*)$", text, re.M)
        step = passes[-1] if passes else ""
        hint = "; ABC found no cover of the logic in the library's gates" if step == "ABC" else ""
        raise kit.ToolError(f"{what}: Yosys {step} failed: {err[-1] if err else text[-1500:]} "
                            f"(log {log}){hint}") from None


def _stat(path: Path) -> tuple[dict[str, int], float, float]:
    d = json.loads(path.read_text())["design"]
    return d["num_cells_by_type"], d.get("area", 0.0), d.get("sequential_area", 0.0)


def synthesize(rtl: list[Path], top: str, liberty: Path, work: Path) -> Mapped:
    """Map `top` onto the cells of `liberty`; the netlist is work/<top>.v."""
    liberty, work = Path(liberty).resolve(), Path(work).resolve()
    if not liberty.exists():
        raise kit.ToolError(f"{liberty} is missing")
    work.mkdir(parents=True, exist_ok=True)
    what = f"{top} on {liberty.name}"
    dont = " ".join(f"-dont_use {p}" for p in DONT_USE.get(_family(liberty), ()))
    head = [f"read_liberty -lib {liberty}"]
    # $scopeinfo cells only record the flattened hierarchy: not logic
    _yosys(head + [f"read_verilog {' '.join(str(Path(f).resolve()) for f in rtl)}",
                   f"synth -flatten -top {top}", "delete t:$scopeinfo",
                   "tee -q -o generic.json stat -json", "write_rtlil generic.il"], work, "generic", what)
    generic, _, _ = _stat(work / "generic.json")
    storage = {t: n for t, n in generic.items() if STORAGE.match(t)}
    tail = [f"abc -liberty {liberty} {dont}", "opt_clean",
            f"tee -q -o mapped.json stat -json -liberty {liberty}", f"write_verilog -noattr {top}.v"]
    generic_in, refused = head + ["read_rtlil generic.il"], ""
    try:
        flops = [f"dfflibmap -liberty {liberty} {dont}"] if storage else []
        _yosys(generic_in + flops + tail, work, "map", what)
    except kit.ToolError as e:
        if not storage or not re.search(r"Yosys DFF(LIBMAP|LEGALIZE) failed", str(e)):
            raise
        refused = "; dfflibmap: " + re.sub(r"^.*?failed: | \(log .*$", "", str(e))
        _yosys(generic_in + tail, work, "map", what)
    cells, area, seq = _stat(work / "mapped.json")
    internal = {t: n for t, n in cells.items() if t.startswith("$")}
    m = Mapped(top, liberty, work / f"{top}.v", {t: n for t, n in cells.items() if t not in internal},
               area, seq, internal)
    if internal:
        raise Unmapped(f"{what}: Yosys cells left unmapped: {_short(internal)}; the library has no "
                       f"{_kind(internal)} for them{refused}", m)
    return m


def equivalent(rtl: list[Path], top: str, netlist: Path, models: Path, work: Path) -> str:
    """Prove the mapped netlist equal to the RTL over the cells' `models`
    (Verilog, or a Liberty file's functions); returns the proof's summary
    and raises NotEquivalent naming the signals it could not prove."""
    work, models = Path(work).resolve(), Path(models).resolve()
    work.mkdir(parents=True, exist_ok=True)
    if not models.exists():
        raise kit.ToolError(f"cell models {models} are missing (the library's Verilog: make lib)")
    read = (f"read_liberty -ignore_miss_func {models}" if models.suffix == ".lib"
            else f"read_verilog {models}")
    script = [f"read_verilog {' '.join(str(Path(f).resolve()) for f in rtl)}",
              f"prep -flatten -top {top}", "async2sync", f"rename {top} gold", "design -stash gold",
              read, f"read_verilog {Path(netlist).resolve()}",
              f"prep -flatten -top {top}", "async2sync", f"rename {top} gate", "design -stash gate",
              "design -copy-from gold -as gold gold", "design -copy-from gate -as gate gate",
              # equiv_make refuses a port of either side that the other lacks, so
              # no output can go unchecked; inner nets are matched by name
              "equiv_make gold gate equiv", "hierarchy -top equiv",
              "equiv_simple -seq 5", "equiv_induct -seq 5", "tee -q -o status.txt equiv_status"]
    _yosys(script, work, "equiv", f"equivalence of {top}")
    status = (work / "status.txt").read_text()
    found = re.search(r"Found (\d+) \$equiv cells", status)
    proven = re.search(r"(\d+) are proven and (\d+) are unproven", status)
    total = int(found.group(1)) if found else 0
    ok, bad = map(int, proven.groups()) if proven else (0, 0)
    if bad or total == 0 or ok != total:
        names = [n + i.replace(" ", "") for n, i in
                 re.findall(r"Unproven \$equiv \S+ \\?(\S+?)_gold( \[\d+\])?", status)]
        raise NotEquivalent(f"{top}: {bad} of {total} signals NOT proven equivalent to the RTL"
                            f"{': ' if names else ''}{', '.join(sorted(names)[:12])} "
                            f"(log {work / 'equiv.log'})")
    return f"proven ({ok} of {total} signals)"


def _short(cells: dict[str, int]) -> str:
    return ", ".join(f"{t.split('__')[-1]} x{n}" for t, n in sorted(cells.items()))


def _kind(internal: dict[str, int]) -> str:
    return ("flip-flop" if all("DFF" in t for t in internal) else
            "storage cell" if all(STORAGE.match(t) for t in internal) else "cell")


def _one(rtl, top, liberty, models, work) -> dict:
    """One design on one library as a report row: its mapping (or what was
    left unmapped) and the equivalence of what was mapped."""
    row = {"lib": Path(liberty).name.split("__")[0], "m": None, "note": "", "ok": False}
    try:
        row["m"] = synthesize(rtl, top, liberty, work)
    except Unmapped as e:
        row["m"], row["note"] = e.partial, str(e)
    except kit.ToolError as e:
        row["eq"], row["note"] = "-", str(e)
        return row
    try:
        row["eq"] = equivalent(rtl, top, row["m"].netlist, models, work / "equiv")
        if row["m"].internal:
            row["eq"] = f"logic alone {row['eq']}, {_kind(row['m'].internal)}s left as Yosys cells"
        # a library short of storage cells is the state of the library, not a failed check
        row["ok"] = all(STORAGE.match(t) for t in row["m"].internal)
    except kit.ToolError as e:
        row["eq"] = "FAILED"
        row["note"] = (row["note"] + "; " if row["note"] else "") + str(e)
    return row


def run(out: Path, report: Path | None = None, liberty: Path | None = None) -> bool:
    """Every design on redly (`liberty`, default the committed tt file) and on
    sky130_fd_sc_hd at tt; the table in `report`.  False if a mapping failed
    for any reason but missing flip-flops, or an equivalence failed."""
    out, committed = Path(out).resolve(), liberty_path(C.get("tt")).resolve()
    liberty = Path(liberty or committed).resolve()
    # a Liberty file other than the committed one is named by its path: same name, other numbers
    source = liberty.name if liberty == committed else str(liberty)
    models = {T.LIB: out / "lib" / f"{T.LIB}.v", "sky130_fd_sc_hd": HD_LIB}
    rows = []
    for top, rtl in designs():
        for lib in (liberty, HD_LIB):
            fam = _family(lib) or T.LIB
            rows.append((top, _one(rtl, top, lib, models[fam], out / "synth" / top / fam)))
    lines = ["# Synthesis onto redly_sc7 beside sky130_fd_sc_hd", "",
             f"Yosys `synth -flatten`, `dfflibmap` (designs with flip-flops), `abc -liberty`, `opt_clean`, "
             f"`stat -liberty` on {source} and {HD_LIB.name}; cells and area are stat's "
             "(Liberty areas, no tie, tap or fill cells).  Equivalence: Yosys equiv_make, equiv_simple, "
             "equiv_induct of the mapped netlist against the RTL, over the library's Verilog models "
             f"({T.LIB}.v) and the kit's Liberty functions.", "",
             "| design | library | cells | area (um^2) | redly / hd | equivalence |", "|---|---|---|---|---|---|"]
    hd = {top: r["m"] for top, r in rows if r["lib"] != T.LIB}
    for top, r in rows:
        m = r["m"]
        if m is None:
            cells, area, ratio = "NOT MAPPED", "-", "-"
        elif m.internal:
            cells = (f"NOT MAPPED: {sum(m.internal.values())} {_kind(m.internal)}s "
                     f"({', '.join(sorted(m.internal))}), no {r['lib']} cell for them")
            area, ratio = "-", "-"
        else:
            cells, area = str(m.count), f"{m.area:.1f}"
            ratio = f"{m.area / hd[top].area:.2f}" if r["lib"] == T.LIB and hd.get(top) else ""
        lines.append(f"| {top} | {r['lib']} | {cells} | {area} | {ratio} | {r['eq']} |")
    lines += ["", "## Cells", ""] + [
        f"- {top} on {r['lib']}: {_short(r['m'].cells)}"
        + (f"; left to Yosys: {_short(r['m'].internal)}" if r["m"].internal else "")
        for top, r in rows if r["m"] is not None]
    notes = [(top, r) for top, r in rows if r["note"]]
    if notes:
        lines += ["", "## Not mapped or not proven", ""]
    for top, r in notes:
        m, extra = r["m"], ""
        if m is not None and m.internal and hd.get(top):
            extra = (f" The logic alone maps to {m.count} cells, {m.area:.1f} um^2 "
                     f"(sky130_fd_sc_hd's logic alone: {hd[top].area - hd[top].sequential_area:.1f} um^2).")
        # the work folder's logs are named on the command line, not in a committed report
        lines.append(f"- {re.sub(r' [(]log [^)]*[)]', '', r['note'])}.{extra}")
    publish(lines, report)
    return all(r["ok"] for _, r in rows)
