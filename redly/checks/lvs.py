"""LVS: Magic extracts each cell from our GDS; netgen, with the kit's setup,
compares it with the hand-written reference netlist in tests/cases."""
from __future__ import annotations

import re
from pathlib import Path

from .. import kit, template as T
from ..files import publish

CASES = Path(__file__).resolve().parents[2] / "tests" / "cases"


def extract(gds: Path, names: list[str], workdir: Path) -> dict[str, Path]:
    """Magic extraction for LVS (no parasitics); returns the SPICE per cell."""
    workdir.mkdir(parents=True, exist_ok=True)
    lines = [f"gds read {Path(gds).resolve()}"]
    for n in names:
        lines += [f"load {n}", "extract all", "ext2spice lvs", f"ext2spice -o {n}.spice"]
    kit.magic("\n".join(lines), workdir, log=workdir / "magic_extract.log")
    out = {n: workdir / f"{n}.spice" for n in names}
    missing = [n for n, p in out.items() if not p.exists()]
    if missing:
        raise kit.ToolError(f"Magic wrote no netlist for {missing}; see {workdir}/magic_extract.log")
    return out


def compare(layout: Path, cell: str, ref: Path, ref_cell: str, out: Path) -> tuple[bool, str]:
    kit.netgen_lvs(layout, cell, ref, ref_cell, out)
    return verdict(Path(out).read_text())


def verdict(text: str) -> tuple[bool, str]:
    """netgen's last 'Final result', with property errors counted as failure."""
    final = re.findall(r"^Final result: (.*)$", text, re.M)
    match = bool(final) and final[-1].startswith("Circuits match uniquely")
    prop = "Property errors were found" in text
    ok = match and not prop
    why = final[-1] if final else "no result"
    if prop:
        why += "; property errors"
    return ok, why


# A cell without devices gives netgen nothing to compare, so tap and fill
# cells are checked beside an inverter: the tap must tie the inverter's wells
# to the rails, a fill must add no device and short nothing.
COMPANION = f"{T.LIB}__inv_1"


def wrappers(gds: Path, names: list[str], out: Path) -> tuple[Path, dict]:
    """Flat placements 'inv_1 | cell' for the deviceless cells; returns the
    GDS holding the library and them, and the cell to extract for each name."""
    import klayout.db as kdb
    from .. import library as L
    ly = kdb.Layout()
    ly.read(str(gds))
    which = {}
    for n in names:
        if n not in L.SPECS or L.SPECS[n].kind not in ("tap", "fill"):
            which[n] = n
            continue
        w = ly.create_cell(f"lvs_{n.split('__')[1]}")
        comp = ly.cell(COMPANION)
        w.insert(kdb.CellInstArray(comp.cell_index(), kdb.Trans()))
        x = comp.bbox_per_layer(ly.layer(235, 4)).right
        w.insert(kdb.CellInstArray(ly.cell(n).cell_index(), kdb.Trans(x, 0)))
        w.flatten(False)
        if L.SPECS[n].kind == "tap":
            # unlabel the wells: only the tap's ties can put them on the rails
            for lp in ((64, 16), (64, 5), (122, 16), (64, 59)):
                w.shapes(ly.layer(*lp)).clear()
        which[n] = w.name
    path = out / "lvs_cells.gds"
    opt = kdb.SaveLayoutOptions()
    opt.gds2_write_timestamps = False
    out.mkdir(parents=True, exist_ok=True)
    ly.write(str(path), opt)
    return path, which


def run(names: list[str], out: Path, report: Path | None = None, gds: Path | None = None,
        cases: Path = CASES, refs: dict | None = None) -> bool:
    """LVS of each cell; `refs` maps a cell to another cell's reference (for
    a damaged copy, the reference of the cell it was copied from)."""
    out = Path(out)
    work = out / "lvs"
    gds = gds or out / "lib" / f"{T.LIB}.gds"
    if not Path(gds).exists():
        raise kit.ToolError(f"{gds} is missing: run 'redly build' (make) first")
    gds, which = wrappers(Path(gds), names, work)
    tops = extract(gds, sorted(set(which.values())), work)
    nets = {n: (tops[which[n]], which[n]) for n in names}
    lines = ["# LVS: Magic extraction vs hand-written reference (tests/cases), netgen + kit setup", "",
             f"{'cell':28s} result"]
    ok = True
    for n in names:
        spice, top = nets[n]
        ref_cell = (refs or {}).get(n, top)
        ref = Path(cases) / f"{ref_cell}.cdl"
        if not ref.exists():
            res, why = False, f"no reference netlist {ref.name}"
        else:
            res, why = compare(spice, top, ref, ref_cell, work / f"{top}.lvs.txt")
            if top != n:
                why += f" beside {COMPANION.split('__')[1]}"
        ok &= res
        lines.append(f"{n:28s} {'match' if res else 'FAIL'}  ({why})")
    lines += ["", "result: " + ("all match" if ok else "MISMATCH")]
    publish(lines, report)
    return ok
