"""Originality: a KLayout XOR of diffusion, poly and met1 of every redly cell
against every sky130_fd_sc_hd cell.  A cell counts as equal to a kit cell
when all three layers XOR to nothing, compared both from the cell origins
and with the layers' own bounding boxes brought together (so a kit layout
moved onto our grid is still found)."""
from __future__ import annotations

from pathlib import Path

from .. import kit
from ..files import publish

LAYERS = {"diff": (65, 20), "poly": (66, 20), "met1": (68, 20)}


def signatures(gds: Path, names: list[str] | None = None, prefix: str = "") -> dict:
    """{cell: {layer: merged Region, flattened}} for the cells of a GDS."""
    import klayout.db as kdb
    ly = kdb.Layout()
    ly.read(str(gds))
    idx = {k: ly.find_layer(*lp) for k, lp in LAYERS.items()}
    sig = {}
    for c in ly.each_cell():
        if names is not None and c.name not in names:
            continue
        if prefix and not c.name.startswith(prefix):
            continue
        regs = {}
        for k, li in idx.items():
            r = kdb.Region(c.begin_shapes_rec(li)) if li is not None else kdb.Region()
            regs[k] = r.merged()
        if all(r.is_empty() for r in regs.values()):
            continue  # nothing on these layers (fill cells): nothing to copy
        sig[c.name] = regs
    return sig


def _equal(a: dict, b: dict, shift: bool) -> bool:
    import klayout.db as kdb
    for k in LAYERS:
        ra, rb = a[k], b[k]
        if ra.is_empty() != rb.is_empty():
            return False
        if ra.is_empty():
            continue
        if ra.area() != rb.area() or ra.count() != rb.count():
            return False
        if shift:
            pa, pb = ra.bbox().p1, rb.bbox().p1
            rb = rb.moved(kdb.Vector(pa.x - pb.x, pa.y - pb.y))
        if not (ra ^ rb).is_empty():
            return False
    return True


def compare(ours: dict, kit_sig: dict) -> list[tuple[str, str, str]]:
    """Every (our cell, kit cell, alignment) whose three layers XOR empty."""
    hits = []
    for n, a in ours.items():
        for m, b in kit_sig.items():
            for shift in (False, True):
                if _equal(a, b, shift):
                    hits.append((n, m, "bbox-aligned" if shift else "origin"))
                    break
    return hits


def run(names: list[str], out: Path, report: Path | None = None, gds: Path | None = None) -> bool:
    kit.need_kit()
    gds = Path(gds or Path(out) / "lib" / "redly_sc7.gds")
    if not gds.exists():
        raise kit.ToolError(f"{gds} is missing: run 'make' first")
    ours = signatures(gds, names)
    hd = signatures(kit.HD_GDS, prefix="sky130_fd_sc_hd__")
    hits = compare(ours, hd)
    lines = [f"# KLayout XOR of diff {LAYERS['diff']}, poly {LAYERS['poly']}, met1 {LAYERS['met1']}: "
             f"{len(ours)} redly cells x {len(hd)} sky130_fd_sc_hd cells "
             f"({len(ours) * len(hd)} pairs, origin and bbox alignment)", ""]
    skipped = sorted(set(names) - set(ours))
    if skipped:
        lines.append(f"no shapes on these layers (nothing to compare): {' '.join(skipped)}")
    lines += [f"EQUAL: {n} == {m} ({how})" for n, m, how in hits]
    lines += ["", f"result: {'no cell equal to a kit cell' if not hits else f'{len(hits)} EQUAL CELLS'}"]
    publish(lines, report)
    return not hits
