"""Where generated files go and how they are written: in one step, and only
when their text changed, so an unchanged file keeps its bytes and its time."""
from __future__ import annotations

from pathlib import Path

from . import template as T

ROOT = Path(__file__).resolve().parents[1]
LIBDIR = ROOT / "lib"


def write_text(path: Path, text: str):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    if path.exists() and path.read_text() == text:
        return
    tmp = path.with_name(path.name + ".tmp")
    tmp.write_text(text)
    tmp.replace(path)


def publish(lines: list[str], report: Path | None = None):
    """Print a check's report and, if asked, keep it as a file."""
    text = "\n".join(lines) + "\n"
    print(text)
    if report:
        write_text(report, text)


def liberty_path(corner, libdir: Path = LIBDIR) -> Path:
    """The Liberty file of a corner, named as the kit names its own."""
    return Path(libdir) / f"{T.LIB}__{corner.name}.lib"
