"""DRC with both kit decks: Magic drc(full) and KLayout sky130A_mr.drc, on
each cell between taps and on the abutment array."""
from __future__ import annotations

import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from .. import kit, template as T
from ..files import publish
from . import arrays

MAGIC_COUNT = r"""
proc count_drc {top} {
    load $top
    select top cell
    drc style drc(full)
    drc check
    drc catchup
    set n 0
    foreach {why boxes} [drc listall why] {
        incr n [llength $boxes]
        puts "WHY $top [llength $boxes] $why"
    }
    puts "COUNT $top $n"
}
"""


def magic_drc(gds: Path, tops: list[str], workdir: Path) -> tuple[dict, list]:
    script = [f"gds read {Path(gds).resolve()}", MAGIC_COUNT]
    script += [f"count_drc {t}" for t in tops]
    out = kit.magic("\n".join(script), workdir, log=workdir / "magic_drc.log")
    counts = {m.group(1): int(m.group(2)) for m in re.finditer(r"^COUNT (\S+) (\d+)", out, re.M)}
    whys = re.findall(r"^WHY (\S+) (\d+) (.*)$", out, re.M)
    missing = [t for t in tops if t not in counts]
    if missing:
        raise kit.ToolError(f"Magic reported no DRC count for {missing}; see {workdir}/magic_drc.log")
    return counts, whys


def klayout_items(report: Path, with_cell: bool = False) -> list[tuple]:
    """(category, x, y[, cell]) of each violation in a KLayout report database."""
    text = Path(report).read_text()
    items = []
    for m in re.finditer(r"<item>.*?<category>'?([^<']*)'?</category>.*?<cell>([^<]*)</cell>"
                         r".*?<value>([^<]*)</value>", text, re.S):
        nums = [float(v) for v in re.findall(r"-?\d+\.?\d*", m.group(3).split(":", 1)[-1])[:2]]
        items.append((m.group(1), nums[0], nums[1]) + ((m.group(2),) if with_cell else ()))
    return items


def check(gds: Path, names: list[str], work: Path, array: bool = True, threads: int = 2):
    """Count violations of both decks per placement: {placement: (magic, klayout)};
    also the messages of each deck and what arrays.build says of the array."""
    work.mkdir(parents=True, exist_ok=True)
    gds, boxes, arr = arrays.build(gds, names, work / "drc_arrays.gds", array=array)
    keys = names + (["array"] if array else [])
    tops = {k: ("drc_array" if k == "array" else f"drc_{k.split('__', 1)[1]}") for k in keys}
    rep = work / "klayout.lyrdb"
    with ThreadPoolExecutor(2) as ex:
        fk = ex.submit(kit.klayout_drc, gds, "drc_all", rep, threads)
        fm = ex.submit(magic_drc, gds, list(tops.values()), work)
        mcounts, whys = fm.result()
        fk.result()
    kcounts = {k: 0 for k in keys}
    kwhy = []
    by_top = {t: k for k, t in tops.items()}
    for cat, x, y, cell in klayout_items(rep, with_cell=True):
        # the deck reports each violation in the cell it lies in: a placement's
        # own cell, or the top (coordinates then tell the placement)
        where = by_top.get(cell) or next((k for k, (x0, y0, x1, y1) in boxes.items()
                                         if x0 - 1 <= x <= x1 + 1 and y0 - 1 <= y <= y1 + 1), "elsewhere")
        kcounts[where] = kcounts.get(where, 0) + 1
        kwhy.append((where, cat))
    counts = {k: (mcounts[tops[k]], kcounts.get(k, 0)) for k in keys}
    if kcounts.get("elsewhere"):
        counts["elsewhere"] = (0, kcounts["elsewhere"])
    return counts, whys, sorted(set(kwhy)), arr


def run(names: list[str], out: Path, report: Path | None = None, threads: int = 2) -> bool:
    out = Path(out)
    lib_gds = out / "lib" / f"{T.LIB}.gds"
    if not lib_gds.exists():
        raise kit.ToolError(f"{lib_gds} is missing: run 'redly build' (make) first")
    counts, whys, kwhy, arr = check(lib_gds, names, out / "drc", threads=threads)
    lines = ["# DRC: Magic drc(full) and the KLayout sky130A_mr deck (feol, beol, offgrid)",
             "# each cell between two tap cells, and the abutment array", "",
             f"{'placement':38s} {'magic':>6s} {'klayout':>8s}"]
    for k, (m, kk) in counts.items():
        if k == "array":
            label = f"abutment array ({arr['cells']} cells x 4 rows)"
        elif k == "elsewhere":
            label = "(outside any placement)"
        else:
            label = f"tap | {k.split('__')[1]} | tap"
        lines.append(f"{label:38s} {m:6d} {kk:8d}")
    lines += _classes(arr, len(names))
    ok = all(m == 0 and kk == 0 for m, kk in counts.values())
    if not ok:
        lines += ["", "violations:"]
        lines += [f"  magic   {t}: {c} x {w}" for t, c, w in whys]
        lines += [f"  klayout {w}: {c}" for w, c in kwhy]
    lines += ["", "result: " + ("clean" if ok else "VIOLATIONS")]
    publish(lines, report)
    return ok


def _classes(arr, n: int) -> list[str]:
    """What the array holds: its edge classes, those of more than one cell by name."""
    name = lambda k: "/".join(map(str, k)) if isinstance(k, tuple) else str(k)
    depths = ", ".join(f"{name(k)} {h:g}" for k, h in arr["strip"].items())
    lines = ["", f"abutment array: the {n} cells in {len(set(arr['left'].values()))} left-edge and "
                 f"{len(set(arr['right'].values()))} right-edge classes, a class the cells with the same",
             f"shapes in a strip along that edge (um deep by GDS layer: {depths},",
             f"others {arrays.HALF_ANY:g}); every cell stands before a cell of every left class, after one",
             "of every right class and beside itself, in each of the four rows"]
    for side in ("left", "right"):
        members = {}
        for c, k in arr[side].items():
            members.setdefault(k, []).append(c.split("__", 1)[1])
        lines += [f"  {side:5s} edges alike: {' '.join(m)}" for m in members.values() if len(m) > 1]
    return lines
