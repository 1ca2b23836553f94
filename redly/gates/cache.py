"""Where the stage generator keeps the outcome of its search for each cell
(build/.cache/gates/<source hash>/<cell>.json), so that a cell is searched
once per change of the generator, not once per process that draws it."""
from __future__ import annotations

import hashlib
import json
import os
from pathlib import Path

from ..files import ROOT

SOURCES = ["redly/gates/layout.py", "redly/gates/route.py", "redly/gates/geometry.py", "redly/gates/network.py",
           "redly/draw.py", "redly/template.py"]


def _dir() -> Path:
    h = hashlib.sha256()
    for src in SOURCES:
        h.update((ROOT / src).read_bytes())
    return Path(os.environ.get("REDLY_CACHE", ROOT / "build" / ".cache")) / "gates" / h.hexdigest()[:16]


def _key(cell) -> str:
    stages = [(st.out, st.pull_down, st.pull_up, st.fingers, st.wn, st.wp, st.l) for st in cell.stages]
    return hashlib.sha256(repr((cell.name, stages, cell.inputs, cell.outputs)).encode()).hexdigest()[:16]


def get(cell):
    path = _dir() / f"{cell.name}.json"
    try:
        data = json.loads(path.read_text())
    except (OSError, ValueError):
        return None
    return data["found"] if data.get("key") == _key(cell) else None


def put(cell, found):
    d = _dir()
    d.mkdir(parents=True, exist_ok=True)
    tmp = d / f".{cell.name}.{os.getpid()}.tmp"
    tmp.write_text(json.dumps({"key": _key(cell), "found": found}))
    tmp.replace(d / f"{cell.name}.json")
