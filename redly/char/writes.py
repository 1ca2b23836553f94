"""Do the pulsed latches write at every corner the kit ships, and with how
wide a pulse?  The narrowest P pulse (PN its ideal complement) that writes a
1 over a stored 0 and a 0 over a stored 1, bisected up to LONGEST ns after a
storing pulse of that length: a corner where no pulse that long writes is a
corner the latch does not work at (reported, and held in TARGETS.md)."""
from __future__ import annotations

from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import corners as C, latch
from .bench import LoopDeck
from .nldm import LOADS_X1

LONGEST = 10.0          # ns
LIMIT = 1.0             # ns: a pulse the generators make at every corner they verify at


def session(spec, netlist: Path, corner: C.Corner, work: Path) -> dict:
    deck = LoopDeck(corner, f"redly corner writes of {spec.name}")
    deck.netlist(spec.name, netlist)
    latch.circuit(deck, spec.name)
    for edge in ("rise", "fall"):
        latch.width_step(deck, edge, 0.05, LOADS_X1[2] * spec.drive, store=LONGEST, hi=LONGEST)
    res = deck.run(Path(work) / corner.name / f"writes_{spec.name}.sp")
    return {edge: r["res"] for edge, r in zip(("rise", "fall"), res)}


def measure(specs, nets: dict, corners, work: Path, jobs: int = 2) -> dict:
    """{(cell, corner name): {"rise": ns, "fall": ns}} (LONGEST: no write)."""
    jobs_ = [(s, c) for c in corners for s in specs]
    with ThreadPoolExecutor(jobs) as ex:
        res = list(ex.map(lambda sc: session(sc[0], nets[sc[0].name], sc[1], work), jobs_))
    return {(s.name, c.name): r for (s, c), r in zip(jobs_, res)}


def report(found: dict) -> list[str]:
    lines = ["", f"## Latch writes at every kit corner", "",
             f"The narrowest P pulse (ns, PN its ideal complement) that writes a 1 and a 0, bisected up to "
             f"{LONGEST:g} ns after a storing pulse of {LONGEST:g} ns; 'none' where no pulse that long writes.  "
             f"A latch works at a corner when both are under {LIMIT:g} ns.", "",
             "| cell | corner | writes 1 (ns) | writes 0 (ns) | works |", "|---|---|---|---|---|"]
    for (cell, corner), r in found.items():
        def fmt(v):
            return "none" if v >= LONGEST * 0.999 else f"{v:.3f}"
        ok = max(r.values()) < LIMIT
        lines.append(f"| {cell.split('__')[1]} | {corner} | {fmt(r['rise'])} | {fmt(r['fall'])} | "
                     f"{'yes' if ok else 'NO'} |")
    return lines
