"""`make char`: extract, simulate every corner, write the Liberty files."""
from __future__ import annotations

import sys
import time
from pathlib import Path

from .. import kit, template as T
from .. import library as L
from . import corners as C, nldm, pex

ROOT = Path(__file__).resolve().parents[2]
LIBDIR = ROOT / "lib"


def liberty_path(corner: C.Corner, libdir: Path = LIBDIR) -> Path:
    return Path(libdir) / f"{T.LIB}__{corner.name}.lib"


def ours(out: Path, names=None) -> dict[str, Path]:
    gds = Path(out) / "lib" / f"{T.LIB}.gds"
    if not gds.exists():
        raise kit.ToolError(f"{gds} is missing: run 'redly build' (make) first")
    return pex.extract(gds, names or L.names(), Path(out) / "char" / "pex")


def run(out: Path, corner_names=("tt", "ss", "ff"), libdir: Path = LIBDIR, jobs: int = 2,
        report: Path | None = None) -> list[Path]:
    from ..views import liberty
    out = Path(out)
    t0 = time.time()
    print("[char] Magic parasitic extraction", file=sys.stderr, flush=True)
    nets = ours(out)
    t_pex = time.time() - t0
    seconds = {}
    specs = [L.lookup(n) for n in L.names()]
    cells = [L.build(n) for n in L.names()]
    written = []
    for cn in corner_names:
        corner = C.get(cn)
        print(f"[char] {corner.name}: {len(specs)} cells, {jobs} ngspice sessions at a time",
              file=sys.stderr, flush=True)
        seconds[corner.name] = {}
        data = nldm.characterize(specs, nets, corner, out / "char", jobs=jobs, seconds=seconds[corner.name])
        nldm.save(data, out / "char" / f"{corner.name}.json")
        path = liberty_path(corner, libdir)
        from ..build import write_text
        write_text(path, liberty.text(corner, cells, data))
        written.append(path)
        print(f"[char] wrote {path} ({time.time() - t0:.0f} s)", file=sys.stderr, flush=True)
    if report:
        from ..build import write_text
        write_text(report, timing_report(seconds, t_pex, time.time() - t0, jobs))
    return written


def timing_report(seconds: dict, t_pex: float, wall: float, jobs: int) -> str:
    """Where characterisation time goes: the wall time of the whole run on the
    cores it had, and the core-seconds of one cell at one corner by cell kind."""
    import os
    cores = len(os.sched_getaffinity(0))
    corners = list(seconds)
    cells = sorted({c for per in seconds.values() for c in per})
    kinds: dict[str, list[float]] = {}
    for per in seconds.values():
        for c, t in per.items():
            kinds.setdefault(L.lookup(c).family, []).append(t)
    lines = ["# Characterisation time", "",
             "Made by `make char` (and by `make regen` into its own folder): extraction and every cell at every "
             "corner below, ngspice sessions `jobs` at a time, each on one core.", "",
             f"- cores: {cores}", f"- jobs: {jobs}", f"- corners: {len(corners)} ({', '.join(corners)})",
             f"- cells: {len(cells)}", f"- extraction: {t_pex:.0f} s",
             f"- wall: {wall:.0f} s ({wall / 60:.1f} min)", "",
             "| cell family | cell-corners | core-seconds per cell-corner (mean) | max | total core-seconds |",
             "|---|---:|---:|---:|---:|"]
    for k, ts in sorted(kinds.items()):
        lines.append(f"| {k} | {len(ts)} | {sum(ts) / len(ts):.1f} | {max(ts):.1f} | {sum(ts):.0f} |")
    return "\n".join(lines) + "\n"
