"""The library: every family, every drive it offers, looked up by name."""
from __future__ import annotations

import sys
from functools import lru_cache

from . import template as T
from .cell import CellSpec
from .draw import DesignError, finish
from .families import inv, buf, tie, physical, dlytrim, plat, pulsegen, gates


def _all_specs():
    yield from inv.specs()
    yield from buf.specs()
    yield from tie.specs()
    yield from physical.specs()
    yield from physical.decap_specs()
    yield from physical.diode_specs()
    yield from dlytrim.specs()
    yield from plat.specs()
    yield from pulsegen.specs()
    yield from gates.specs()


SPECS: dict[str, CellSpec] = {s.name: s for s in _all_specs()}


class UnknownCell(DesignError):
    pass


def lookup(name: str) -> CellSpec:
    """A cell by full name (redly_sc7__inv_2) or short name (inv_2)."""
    full = name if name.startswith(T.LIB + "__") else f"{T.LIB}__{name}"
    if full in SPECS:
        return SPECS[full]
    short = full[len(T.LIB) + 2:]
    fam, _, drive = short.rpartition("_")
    drives = sorted(s.drive for s in SPECS.values() if s.family == fam)
    if drives:
        raise UnknownCell(f"{fam} has no drive {drive!r}; the family offers drives {drives}")
    fams = sorted({s.family for s in SPECS.values()})
    raise UnknownCell(f"no cell {name!r}; families: {', '.join(fams)}")


@lru_cache(maxsize=None)
def build(name: str):
    """Draw one cell; returns its finished Canvas."""
    spec = lookup(name)
    cv = spec.draw(spec)
    cv.spec = spec
    return finish(cv)


def _search_one(name: str) -> str:
    build(name)
    return name


def search(names, jobs: int = 2):
    """Draw the logic family's cells that the stage generator has not
    searched for yet (a few seconds each), `jobs` processes at a time, so
    that its cache (build/.cache) holds them before the views are written."""
    from concurrent.futures import ProcessPoolExecutor
    from .gates import cache
    todo = [n for n in names if SPECS[n].draw is gates.draw and cache.get(gates.cell(SPECS[n])) is None]
    if len(todo) > 1 and jobs > 1:
        with ProcessPoolExecutor(jobs) as ex:
            for n in ex.map(_search_one, todo):
                print(f"[search] {n}", file=sys.stderr, flush=True)


def names() -> list[str]:
    return list(SPECS)
