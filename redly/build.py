"""Write every view of the requested cells: the one command that makes the library.

Each file is written to a temporary name and renamed, and all requests are
checked before anything is written, so a bad request leaves nothing behind.
"""
from __future__ import annotations

import sys
from pathlib import Path

from . import kit, template as T
from . import library as L
from .files import write_text, publish  # noqa: F401  (the writers' home; kept importable here)
from .views import gds, lef, netlist, datasheet


def progress(i: int, n: int, what: str):
    print(f"[{i:>3}/{n}] {what}", file=sys.stderr, flush=True)


def resolve(names) -> list[str]:
    """Full names for the request; raises before anything is written."""
    if not names:
        return L.names()
    return [L.lookup(n).name for n in names]


def timing() -> dict:
    """The committed tt Liberty, summarised, or nothing before the first characterisation."""
    from .char.corners import get
    from .files import liberty_path
    from .views import liberty
    path = liberty_path(get("tt"))
    return liberty.summary(path) if path.exists() else {}


def build(names, out: Path, pictures: bool = True) -> list:
    names = resolve(names)
    out = Path(out)
    L.search(names)
    cvs = [L.build(n) for n in names]
    tim = timing()
    n = len(cvs) + 2
    for i, cv in enumerate(cvs, 1):
        progress(i, n, f"{cv.name}: gds lef v cdl")
        d = out / "cells" / cv.name
        d.mkdir(parents=True, exist_ok=True)
        gds.write([cv], d / f"{cv.name}.gds")
        write_text(d / f"{cv.name}.lef", lef.single(cv))
        write_text(d / f"{cv.name}.v", netlist.verilog(cv, **netlist.timing_args(tim.get(cv.name, {}))))
        write_text(d / f"{cv.name}.cdl", netlist.cdl(cv))
    progress(n - 1, n, "library: gds lef v cdl, Magic .mag")
    lib = out / "lib"
    lib.mkdir(parents=True, exist_ok=True)
    gds.write(cvs, lib / f"{T.LIB}.gds")
    write_text(lib / f"{T.LIB}.lef", lef.library(cvs))
    write_text(lib / f"{T.LIB}.v", netlist.verilog_library(cvs, tim))
    write_text(lib / f"{T.LIB}.cdl", netlist.cdl_library(cvs))
    write_mag(lib / f"{T.LIB}.gds", [cv.name for cv in cvs], out / "cells")
    progress(n, n, "datasheets" + (" with pictures" if pictures else ""))
    chars = datasheet.characterised()
    for cv in cvs:
        datasheet.write(cv, out / "cells" / cv.name, picture=pictures, extra=chars.get(cv.name, ""))
    return cvs


def write_mag(gds_path: Path, names: list[str], cells_dir: Path):
    """Magic's own database for each cell, read back from our GDS."""
    lines = [f"gds read {Path(gds_path).resolve()}"]
    for name in names:
        d = (Path(cells_dir) / name).resolve()
        lines += [f"load {name}", f"save {d / name}"]
    kit.magic("\n".join(lines), Path(cells_dir), log=Path(cells_dir) / "magic_mag.log")
