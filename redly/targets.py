"""The figures not yet met (`make targets`) and the release gate (`make release`).

targets.toml holds the figures; each is measured here from a report that
another make target writes, so the table can never say more than the last
measurement.  A report that is missing, or that does not hold the figure, is
an error naming the report and the make target that writes it."""
from __future__ import annotations

import datetime
import re
import subprocess
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
DATA = ROOT / "targets.toml"
RENDERED = ROOT / "TARGETS.md"
CORES = 2                                  # the CI machine the time figures are for


class ReportError(Exception):
    pass


@dataclass
class Measure:
    text: str          # what the table shows as the value now
    met: bool


def _report(reports: Path, name: str, make: str) -> str:
    path = Path(reports) / name
    if not path.exists():
        raise ReportError(f"{path} is missing: run `{make}`")
    return path.read_text()


def _row(text: str, first_cell: str, where: str) -> list[str]:
    """The cells of the Markdown table row whose first cell is `first_cell`."""
    for line in text.splitlines():
        cells = [c.strip() for c in line.strip().strip("|").split("|")]
        if line.startswith("|") and cells[0] == first_cell:
            return cells
    raise ReportError(f"{where} has no row {first_cell!r}")


def _ratio(reports, first_cell) -> float:
    cells = _row(_report(reports, "area.md", "make area"), first_cell, "reports/area.md")
    return float(cells[-1])


def pair_area(reports, lib, limit):
    cells = _row(_report(reports, "area.md", "make area"), "pulsed pair per bit (plat_1 + pulsegen_2 / 10)",
                 "reports/area.md")
    r = float(cells[-1])
    return Measure(f"{r:.2f}x ({float(cells[1]):.1f} vs {float(cells[3]):.1f} um^2)", r <= limit)


def latch_area(reports, lib, limit):
    # the cell table has a plat_1 row too (no kit peer there): read the storage table
    part = _section(_report(reports, "area.md", "make area"), "## Storage per bit", "reports/area.md")
    cells = _row(part, "plat_1", "reports/area.md (Storage per bit)")
    r = float(cells[-1])
    return Measure(f"{r:.2f}x ({float(cells[1]):.1f} vs {float(cells[3]):.1f} um^2)", r <= limit)


def tie_area(reports, lib, limit):
    r = _ratio(reports, "conb_1")
    return Measure(f"{r:.2f}x", r <= limit)


def family(reports, lib, limit):
    """The logic family's cells in the library against those the issue lists
    (each drawn cell passes DRC, LVS and the function check in make test)."""
    from . import library as L
    from .families import gates
    have = {n.split("__", 1)[1] for n in L.names()}
    want = gates.wanted()
    missing = [c for c in want if c not in have]
    if not missing:
        return Measure(f"all {len(want)}", True)
    held = [c for c in missing if c in gates.DEFERRED]
    rest = [c for c in missing if c not in held]
    text = f"{len(want) - len(missing)} of {len(want)}; not yet: {', '.join(rest)}"
    if held:
        text += f"; drawn, held out of the library (characterising them would take CI past its hour): {', '.join(held)}"
    return Measure(text, False)


def _logic_geomean(reports, pattern: str, what: str) -> list[float]:
    text = _report(reports, "compare_logic.md", "make compare-logic")
    found = [float(v) for v in re.findall(pattern, text, re.M)]
    if not found:
        raise ReportError(f"reports/compare_logic.md has no {what} line: run `make compare-logic`")
    return found


def logic_area(reports, lib, limit):
    r = _logic_geomean(reports, r"^- geomean area ratio: ([\d.]+)x", "geomean area")[0]
    return Measure(f"{r:.3f}x", r <= limit)


def logic_fo4(reports, lib, limit):
    rs = _logic_geomean(reports, r"^- geomean FO4 delay ratio at \S+: ([\d.]+)x", "geomean FO4 delay")
    return Measure(" and ".join(f"{r:.3f}x" for r in rs) + (" (tt, ss)" if len(rs) == 2 else ""),
                   max(rs) <= limit)


SYNTH_DESIGNS = ("adder8", "counter8", "gcd")


def synthesis(reports, lib, limit):
    """Designs Yosys maps onto redly alone, proven equal to their RTL."""
    text = _report(reports, "synth.md", "make synth")
    done, short = [], []
    for d in SYNTH_DESIGNS:
        cells = _row(text, d, "reports/synth.md")        # the first row of a design is redly's
        (done if cells[2].isdigit() and cells[-1].startswith("proven") else short).append(d)
    if not short:
        return Measure(f"all {len(done)}", True)
    return Measure(f"{', '.join(done) or 'none'}; not yet {', '.join(short)} (no flip-flop cell)", False)


def _section(text: str, heading: str, where: str) -> str:
    i = text.find(heading)
    if i < 0:
        raise ReportError(f"{where} has no section {heading!r}")
    return text[i:]


# the signoff triple the figure is set for
AUTHORITY_CORNERS = ("tt_025C_1v80", "ss_100C_1v60", "ff_n40C_1v95")


def trim_authority(reports, lib, limit):
    text = _section(_report(reports, "verify.md", "make verify"), "## Trim authority", "reports/verify.md")
    miss, seen = [], {}
    for line in text.splitlines():
        cells = [c.strip() for c in line.strip().strip("|").split("|")]
        if line.startswith("|") and cells[0] == "pulsegen_2":
            seen[cells[1]] = cells
    for c in AUTHORITY_CORNERS:
        if c not in seen:
            raise ReportError(f"reports/verify.md has no trim authority row for pulsegen_2 at {c}: run `make verify`")
        if seen[c][4] == "none":
            miss.append(f"{c.split('_')[0]} (code 0 {seen[c][3].split(' / ')[0]}x)")
    text = ("no code in the band at " + ", ".join(miss)) if miss else \
        "in band at " + ", ".join(f"{c.split('_')[0]} (code {seen[c][4]})" for c in AUTHORITY_CORNERS)
    return Measure(text, len(miss) <= limit)


def latch_writes(reports, lib, limit):
    text = _section(_report(reports, "verify.md", "make verify"), "## Latch writes at every kit corner",
                    "reports/verify.md")
    rows = [[c.strip() for c in l.strip().strip("|").split("|")] for l in text.splitlines()
            if l.startswith("| plat")]
    if not rows:
        raise ReportError("reports/verify.md has no latch write rows: run `make verify`")
    corners = {r[1] for r in rows}
    fails = sorted({r[1] for r in rows if r[4] != "yes"})
    text = (f"works at {len(corners) - len(fails)} of {len(corners)} kit corners; not at "
            + ", ".join(fails)) if fails else f"works at all {len(corners)} kit corners"
    return Measure(text, len(fails) <= limit and len(corners) >= len(kit_corners()))


def pair_hold(reports, lib, limit):
    # the pair at its working code at tt: the narrowest code in (or above) the band
    cells, code = _pair_row(reports, "tt_025C_1v80")
    hold = float(cells[4])
    return Measure(f"{hold:.0f} ps (code {code})", hold <= limit)


def _pair_row(reports, corner: str) -> tuple[list[str], str]:
    """The pulsed pair's row of the kit comparison at a corner, and its code."""
    text = _section(_report(reports, "compare.md", "make compare"), f"### {corner}", "reports/compare.md")
    row = re.search(r"^\| pulsegen_2 / 10 \+ plat_1 \(code (\d)\) \|", text, re.M)
    if not row:
        raise ReportError(f"reports/compare.md ({corner}) has no row of the pulsed pair: run `make compare`")
    return _row(text, f"pulsegen_2 / 10 + plat_1 (code {row.group(1)})", f"reports/compare.md ({corner})"), \
        row.group(1)


def pair_speed(reports, lib, limit):
    """Tcq + Tsu of the pair at tt and ss against the limits [tt, ss] (ps)."""
    got = [float(_pair_row(reports, c)[0][3]) for c in ("tt_025C_1v80", "ss_100C_1v60")]
    return Measure(f"{got[0]:.1f} and {got[1]:.1f} ps", all(g <= l for g, l in zip(got, limit)))


def kit_corners() -> list[str]:
    from . import kit
    libs = sorted((kit.HD / "lib").glob("sky130_fd_sc_hd__*.lib"))
    if not libs:
        raise ReportError(f"no Liberty files in {kit.HD / 'lib'}: is PDK_ROOT set?")
    # the ccsnoise files repeat a corner with noise data
    return [c for c in (p.stem.split("__", 1)[1] for p in libs) if re.fullmatch(r"[a-z]{2}_n?\d+C_\dv\d+", c)]


def corners(reports, lib, limit):
    from . import template as T
    kit = kit_corners()
    ours = [c for c in kit if (Path(lib) / f"{T.LIB}__{c}.lib").exists()]
    verified = set()
    text = _report(reports, "verify.md", "make verify")
    for line in text.splitlines():
        cells = [c.strip() for c in line.strip().strip("|").split("|")]
        if line.startswith("|") and len(cells) > 1:
            verified.add(cells[1].split("_")[0])
    skew = [c for c in ("sf", "fs") if c not in verified]
    missing = [c for c in kit if c not in ours]
    text = f"{len(ours)} of {len(kit)} kit corners" + (f" (none at {', '.join(missing)})" if missing else "") + \
        (f"; {', '.join(skew)} not verified" if skew else "")
    return Measure(text, len(kit) - len(ours) + len(skew) <= limit)


def char_time(reports, lib, limit):
    text = _report(reports, "char.md", "make char")
    def field(name):
        m = re.search(rf"^- {name}: (\S+)", text, re.M)
        if not m:
            raise ReportError(f"reports/char.md has no '{name}' line: run `make char`")
        return m.group(1)
    cores, n_corners, wall = int(field("cores")), int(field("corners")), float(field("wall"))
    if cores != CORES:
        raise ReportError(f"reports/char.md was measured on {cores} cores; the figure is for {CORES} "
                          f"(taskset -c 0,1 make char)")
    total = len(kit_corners()) + 2
    mins = wall / 60
    return Measure(f"{mins:.1f} min for {n_corners} corners", mins <= limit and n_corners >= total)


def pair_optimism(reports, lib, limit):
    text = _report(reports, "pair.md", "make pair")
    m = re.search(r"^- worst optimism with the clock propagated: (-?[\d.]+) ps", text, re.M)
    if not m:
        raise ReportError("reports/pair.md has no optimism line: run `make pair`")
    v = float(m.group(1))
    return Measure(f"{v:.1f} ps", v <= limit)


def pair_slacks(reports, lib, limit):
    text = _report(reports, "pair.md", "make pair")
    m = re.search(r"^- worst slack difference: (-?[\d.]+) %", text, re.M)
    if not m:
        raise ReportError("reports/pair.md has no slack line: run `make pair`")
    v = float(m.group(1))
    return Measure(f"{v:.1f} %", v <= limit)


def ideal_clock(reports, lib, limit):
    text = _report(reports, "pair.md", "make pair")
    m = re.search(r"^- worst optimism with an ideal clock: (-?[\d.]+) ps", text, re.M)
    if not m:
        raise ReportError("reports/pair.md has no ideal-clock line: run `make pair`")
    v = float(m.group(1))
    return Measure(f"{v:.0f} ps optimistic (a pulse of no width)", v <= limit)


READERS = {f.__name__: f for f in (family, logic_area, logic_fo4, synthesis, pair_area, latch_area, trim_authority, latch_writes, pair_hold, pair_speed, tie_area,
                                   corners, char_time, ideal_clock, pair_optimism, pair_slacks)}


def load(path: Path = DATA) -> list[dict]:
    rows = tomllib.loads(Path(path).read_text())["figure"]
    for r in rows:
        if r["key"] not in READERS:
            raise ReportError(f"{path}: no reader for figure key {r['key']!r}; readers: {', '.join(READERS)}")
    return rows


def measure(rows: list[dict], reports: Path, lib: Path) -> list[Measure]:
    return [READERS[r["key"]](reports, lib, r["limit"]) for r in rows]


def _toml_value(v) -> str:
    if isinstance(v, str):
        return '"' + v.replace("\\", "\\\\").replace('"', '\\"') + '"'
    if isinstance(v, dict):
        return "{" + ", ".join(f"{k} = {_toml_value(x)}" for k, x in v.items()) + "}" if v else "{}"
    return repr(v)


def save(rows: list[dict], path: Path):
    """Rewrite the data file: its leading comment kept, the rows in order."""
    head = []
    for line in Path(path).read_text().splitlines():
        if line.startswith("[[figure]]"):
            break
        head.append(line)
    out = head[:]
    for r in rows:
        out.append("[[figure]]")
        out += [f"{k} = {_toml_value(v)}" for k, v in r.items()]
        out.append("")
    text = "\n".join(out).rstrip("\n") + "\n"
    tmp = Path(path).with_suffix(".tmp")
    tmp.write_text(text)
    tmp.replace(path)


def update(rows: list[dict], ms: list[Measure], today: str) -> list[str]:
    """Move met figures to the met section and regressed ones back; returns notes."""
    notes = []
    for r, m in zip(rows, ms):
        if m.met and not r.get("met"):
            r["met"] = {"date": today, "value": m.text}
            notes.append(f"MET: {r['figure']}: {m.text} (target {r['target']})")
        elif not m.met and r.get("met"):
            notes.append(f"REGRESSED: {r['figure']}: {m.text}, met on {r['met']['date']} with {r['met']['value']}")
            r["met"] = {}
    return notes


def render(rows: list[dict], ms: list[Measure]) -> str:
    unmet = [(r, m) for r, m in zip(rows, ms) if not r.get("met")]
    met = [(r, m) for r, m in zip(rows, ms) if r.get("met")]
    lines = ["# Figures not yet met", "",
             "Rendered by `make targets` from `targets.toml` and the reports the `measured by` targets write; "
             "edit the data file, never this table.  No release is cut while this list holds a row.", "",
             "| figure | target | now | measured by | issue |", "|---|---|---|---|---|"]
    lines += [f"| {r['figure']} | {r['target']} | {m.text} | `{r['measured_by']}` | #{r['issue']} |" for r, m in unmet]
    if not unmet:
        lines.append("| (none) | | | | |")
    lines += ["", "## Met", "", "| figure | target | value when met | met on | now | issue |", "|---|---|---|---|---|---|"]
    lines += [f"| {r['figure']} | {r['target']} | {r['met']['value']} | {r['met']['date']} | {m.text} | #{r['issue']} |"
              for r, m in met]
    if not met:
        lines.append("| (none yet) | | | | | |")
    return "\n".join(lines) + "\n"


def run(data: Path = DATA, rendered: Path = RENDERED, reports: Path = ROOT / "reports",
        lib: Path = ROOT / "lib", today: str | None = None) -> list[dict]:
    """Measure, move met rows, write the data and the table; returns the unmet rows."""
    rows = load(data)
    ms = measure(rows, reports, lib)
    notes = update(rows, ms, today or datetime.date.today().isoformat())
    save(rows, data)
    text = render(rows, ms)
    tmp = Path(rendered).with_suffix(".tmp")
    tmp.write_text(text)
    tmp.replace(rendered)
    print(text, end="")
    for n in notes:
        print(n)
    return [r for r in rows if not r.get("met")]


def release(data: Path = DATA, reports: Path = ROOT / "reports", lib: Path = ROOT / "lib",
            root: Path = ROOT) -> int:
    """Tag vX.Y.Z from VERSION when no figure is unmet and the tree is clean."""
    rows = load(data)
    ms = measure(rows, reports, lib)
    unmet = [(r, m) for r, m in zip(rows, ms) if not m.met]
    if unmet:
        print(f"redly release: refused: {len(unmet)} figure(s) not met:", file=sys.stderr)
        for r, m in unmet:
            print(f"  - {r['figure']}: {m.text} (target {r['target']}, issue #{r['issue']})", file=sys.stderr)
        return 1
    version = (Path(root) / "VERSION").read_text().strip()
    if not re.fullmatch(r"\d+\.\d+\.\d+", version):
        print(f"redly release: refused: VERSION {version!r} is not X.Y.Z", file=sys.stderr)
        return 1
    if f"## [{version}]" not in (Path(root) / "CHANGELOG.md").read_text():
        print(f"redly release: refused: CHANGELOG.md has no '## [{version}]' section", file=sys.stderr)
        return 1
    git = lambda *a: subprocess.run(["git", *a], cwd=root, capture_output=True, text=True)
    dirty = git("status", "--porcelain").stdout.strip()
    if dirty:
        print("redly release: refused: the tree is not clean:\n" + dirty, file=sys.stderr)
        return 1
    if git("rev-parse", "-q", "--verify", f"refs/tags/v{version}").returncode == 0:
        print(f"redly release: refused: v{version} is already tagged; raise VERSION", file=sys.stderr)
        return 1
    p = git("tag", "-a", f"v{version}", "-m", f"redly_sc7 {version}")
    if p.returncode:
        print(f"redly release: git tag failed: {p.stderr}", file=sys.stderr)
        return 1
    print(f"redly release: tagged v{version}")
    return 0
