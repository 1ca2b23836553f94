"""Damaged copies of real cells, each planted to show that a check catches
what it exists for.  The copies are drawn by the real family function and
then broken, so they differ from the library cell by the planted fault only."""
from __future__ import annotations

import dataclasses
from pathlib import Path

from .. import template as T
from .. import library as L
from ..draw import Rect, finish


def copy(name: str, tag: str, **params):
    """A fresh, unfinished canvas of cell `name`, renamed '<name>__<tag>'."""
    spec = L.lookup(name)
    spec = dataclasses.replace(spec, alias=f"{spec.name}__{tag}", params={**spec.params, **params})
    cv = spec.draw(spec)
    cv.spec = spec
    return cv


def li_spacing(name: str = "inv_2", space: float = 0.10):
    """Widen the input pad's li1 towards the output column until the space
    between them is `space` (below li.3's 0.17 um)."""
    cv = copy(name, "li_space")
    pad = next(r for layer, r in cv.pins["A"].rects)
    k, (layer, net, r) = next((i, s) for i, s in enumerate(cv.shapes) if s[0] == "li" and s[2] == pad)
    right = min(o.l for ly, n, o in cv.shapes if ly == "li" and n not in ("A",) and o.l > r.r
                and o.b < r.t and o.t > r.b)
    cv.shapes[k] = (layer, net, Rect.make(r.l, r.b, right - space, r.t))
    return finish(cv)


def no_contact(name: str = "inv_2", net: str = "A"):
    """Remove the only poly contact of the input: the gate floats."""
    cv = copy(name, "no_contact")
    ct = [i for i, (ly, n, r) in enumerate(cv.shapes) if ly == "licon" and n == net]
    assert len(ct) == 1, f"{name}: {net} has {len(ct)} contacts, want the only one"
    del cv.shapes[ct[0]]
    return finish(cv)


def write(cvs, path: Path, with_lib: bool = True) -> Path:
    """GDS of the damaged copies, with the library cells the checks place beside them."""
    from ..views import gds
    lib = [L.build(n) for n in L.names()] if with_lib else []
    gds.write(lib + list(cvs), path)
    return Path(path)


def keeper_cut(name: str = "plat_1"):
    """The keeper's input cut: the poly contact that carries Y (the forward
    inverter's output) onto the clocked keeper's gates is gone; they float."""
    from .. import template as T
    cv = copy(name, "keeper_cut")
    hits = [i for i, (ly, n, r) in enumerate(cv.shapes)
            if ly == "licon" and n == "Y" and r.b >= T.POLYCT_BOT - 1e-9 and r.t <= T.POLYCT_TOP + 1e-9]
    assert len(hits) == 1, f"{name}: {len(hits)} poly contacts on Y, want the one"
    del cv.shapes[hits[0]]
    return finish(cv)


def swapped_bits(name: str = "dlytrim3_1"):
    """Pins T0 and T1 wired to each other's weights: T0 drives the two-unit
    capacitors, T1 the one-unit ones."""
    cv = copy(name, "swap01", wiring={0: 1, 1: 0})
    return finish(cv)


def swapped_inputs(name: str = "dlytrim1_1", a: str = "A", b: str = "T0"):
    """Two inputs of an asymmetric cell swapped: the pin shapes (and labels)
    of `a` and `b` trade places, so the pin called A lands on the trim gate."""
    cv = copy(name, "swap_in")
    cv.pins[a].rects, cv.pins[b].rects = cv.pins[b].rects, cv.pins[a].rects
    return finish(cv)


def inner_cut(name: str = "buf_2", net: str = "Ab"):
    """An inner node cut: the li1 bridge that carries the first stage's output
    to the second stage's gate contact is gone; that gate floats."""
    cv = copy(name, "inner_cut")
    bridge = [i for i, (ly, n, r) in enumerate(cv.shapes)
              if ly == "li" and n == net and r.t - r.b < 0.2 and r.r - r.l > 0.5]
    assert len(bridge) == 1, f"{name}: {len(bridge)} li1 bridges on {net}, want the one"
    del cv.shapes[bridge[0]]
    return finish(cv)
