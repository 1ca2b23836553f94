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


def run(out: Path, corner_names=("tt", "ss", "ff"), libdir: Path = LIBDIR, jobs: int = 2) -> list[Path]:
    from ..views import liberty
    out = Path(out)
    t0 = time.time()
    print("[char] Magic parasitic extraction", file=sys.stderr, flush=True)
    nets = ours(out)
    specs = [L.lookup(n) for n in L.names()]
    cells = [L.build(n) for n in L.names()]
    written = []
    for cn in corner_names:
        corner = C.get(cn)
        print(f"[char] {corner.name}: {len(specs)} cells, {jobs} ngspice sessions at a time",
              file=sys.stderr, flush=True)
        data = nldm.characterize(specs, nets, corner, out / "char", jobs=jobs)
        nldm.save(data, out / "char" / f"{corner.name}.json")
        path = liberty_path(corner, libdir)
        from ..build import write_text
        write_text(path, liberty.text(corner, cells, data))
        written.append(path)
        print(f"[char] wrote {path} ({time.time() - t0:.0f} s)", file=sys.stderr, flush=True)
    return written
