"""`make char`: extract, simulate every corner, write the Liberty files."""
from __future__ import annotations

import sys
import time
from pathlib import Path

from .. import kit, template as T
from .. import library as L
from ..files import LIBDIR, liberty_path, write_text  # noqa: F401
from . import corners as C, latch, nldm, pex, pulse



def ours(out: Path, names=None, jobs: int = 1) -> dict[str, Path]:
    gds = Path(out) / "lib" / f"{T.LIB}.gds"
    if not gds.exists():
        raise kit.ToolError(f"{gds} is missing: run 'redly build' (make) first")
    return pex.extract(gds, names or L.names(), Path(out) / "char" / "pex", jobs=jobs)


def characterize_cell(spec, netlist: Path, corner: C.Corner, work: Path) -> dict:
    """One cell at one corner, in one ngspice session, by its kind's bench."""
    bench = {"latch": latch, "pulse": pulse}.get(spec.kind, nldm)
    return bench.characterize(spec, netlist, corner, Path(work))


def cost(spec) -> int:
    """A rough session length, so that the longest start first and the workers finish together."""
    from .. import logic
    return len(list(logic.arcs(spec))) + 40 * (spec.kind in ("latch", "pulse"))


def run(out: Path, corner_names=("shipped",), libdir: Path = LIBDIR, jobs: int = 2,
        report: Path | None = None) -> list[Path]:
    """Every cell at every corner: one ngspice session per cell and corner, `jobs`
    at a time over all corners at once (longest first), each corner's Liberty
    written as soon as its last cell is done.  Progress on stderr."""
    from concurrent.futures import ThreadPoolExecutor, as_completed
    from ..views import liberty
    out = Path(out)
    corners = C.expand(corner_names)
    t0 = time.time()
    print("[char] Magic parasitic extraction", file=sys.stderr, flush=True)
    nets = ours(out, jobs=jobs)
    t_pex = time.time() - t0
    specs = [L.lookup(n) for n in L.names()]
    cells = [L.build(n) for n in L.names()]
    todo = sorted(((c, s) for c in corners for s in specs), key=lambda cs: -cost(cs[1]))
    print(f"[char] {len(specs)} cells x {len(corners)} corners = {len(todo)} sessions, {jobs} at a time",
          file=sys.stderr, flush=True)
    seconds = {c.name: {} for c in corners}
    data = {c.name: {} for c in corners}
    written = []

    def one(corner, spec):
        t = time.time()
        try:
            d = characterize_cell(spec, nets[spec.name], corner, out / "char")
        except kit.ToolError as e:
            raise kit.ToolError(f"{spec.name} at {corner.name}: {e}") from None
        return corner, spec, d, time.time() - t

    with ThreadPoolExecutor(jobs) as ex:
        futures = [ex.submit(one, c, s) for c, s in todo]
        for k, f in enumerate(as_completed(futures), 1):
            try:
                corner, spec, d, dt = f.result()
            except Exception:
                # stop at the first failure: the sessions still queued would only hide it
                for g in futures:
                    g.cancel()
                raise
            data[corner.name][spec.name] = d
            seconds[corner.name][spec.name] = dt
            print(f"[char] {k}/{len(todo)} {corner.name} {spec.name.split('__')[1]} ({dt:.1f} s); "
                  f"{len(todo) - k} left, {time.time() - t0:.0f} s so far", file=sys.stderr, flush=True)
            if len(data[corner.name]) == len(specs):
                nldm.save(data[corner.name], out / "char" / f"{corner.name}.json")
                path = liberty_path(corner, libdir)
                write_text(path, liberty.text(corner, cells, data[corner.name]))
                written.append(path)
                print(f"[char] wrote {path}", file=sys.stderr, flush=True)
    if report:
        write_text(report, timing_report(seconds, t_pex, time.time() - t0, jobs))
    return written


def rewrite(out: Path, corner_names=("shipped",), libdir: Path = LIBDIR) -> list[Path]:
    """The Liberty files again from the data the last characterisation saved
    (build/char/<corner>.json), without simulating: for a change of the
    writer alone.  `make regen` still re-simulates everything."""
    import json
    from ..views import liberty
    cells = [L.build(n) for n in L.names()]
    written = []
    for corner in C.expand(corner_names):
        saved = Path(out) / "char" / f"{corner.name}.json"
        if not saved.exists():
            raise kit.ToolError(f"{saved} is missing: run 'make char' first")
        data = json.loads(saved.read_text())
        missing = [n for n in L.names() if n not in data]
        if missing:
            raise kit.ToolError(f"{saved} has no data for {missing[:3]}: run 'make char' again")
        path = liberty_path(corner, libdir)
        write_text(path, liberty.text(corner, cells, data))
        written.append(path)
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
