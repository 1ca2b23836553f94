"""Parasitic extraction with Magic: R and C, for every simulation."""
from __future__ import annotations

from pathlib import Path

from .. import kit

PEX = """load {cell}
extract do resistance
extract all
ext2sim labels on
ext2sim
extresist tolerance 10
extresist all
ext2spice lvs
ext2spice cthresh 0
ext2spice extresist on
ext2spice -o {out}
"""


def extract(gds: Path, cells: list[str], outdir: Path, tag: str = "pex") -> dict[str, Path]:
    """Extract `cells` from `gds`; returns the netlist of each.  Magic's
    side files (.ext, .sim, .res.ext) stay in outdir/work."""
    outdir = Path(outdir).resolve()
    work = outdir / "work"
    work.mkdir(parents=True, exist_ok=True)
    script = [f"gds read {Path(gds).resolve()}"]
    paths = {}
    for c in cells:
        paths[c] = outdir / f"{c}.spice"
        script.append(PEX.format(cell=c, out=paths[c]))
    kit.magic("\n".join(script), work, log=work / f"magic_{tag}.log")
    missing = [c for c, p in paths.items() if not p.exists()]
    if missing:
        raise kit.ToolError(f"Magic wrote no parasitic netlist for {missing}; see {work}")
    return paths
