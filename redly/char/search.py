"""Bisection inside ngspice: the setup, hold and pulse-width searches of the
sequential benches, each a loop of transients in one session.

A search looks for the boundary x at which a pass condition starts to hold:
it passes at hi and fails at lo.  Each transient tries the middle of the
window.  An answer beyond the window shows as an end that never moved; the
window then grows four times on that side (two more halvings keep the
resolution), up to `widen` times and never past the bench's limits.  An
answer still on a window's end is not a measurement: the search sets its
bound flag, and the bench that reads it refuses the value."""
from __future__ import annotations


def lines(name: str, lo: str, hi: str, halvings: int, probe: list[str], ok: str,
          limits: tuple[float, float], widen: int = 3) -> list[str]:
    """ngspice control lines that leave the answer in `{name}` and 1 in
    `bound_{name}` if it sits on a window end.  `lo`, `hi`: expressions of
    the first window; `probe`: lines that set up, run and measure one
    transient at x = `mid`; `ok`: the pass condition on its measures."""
    lmin, lmax = limits
    # the search's vectors live in the const plot, which `destroy all` keeps
    out = ["setplot const", f"let lo = {lo}", f"let hi = {hi}",
           f"if lo < {lmin}", f"let lo = {lmin}", "end", f"if hi > {lmax}", f"let hi = {lmax}", "end",
           f"let n = {halvings}", "let tries = 0", "let again = 1", f"let bound_{name} = 0",
           "while again > 0",
           "let lo0 = lo", "let hi0 = hi", "let k = 0",
           "while k < n",
           "let mid = (lo + hi) / 2", *probe,
           f"if {ok}", "let hi = mid", "else", "let lo = mid", "end",
           "destroy all", "let k = k + 1",
           "end",
           "let again = 0", "let w = hi0 - lo0",
           # every try passed: the boundary lies below the window
           "if lo = lo0",
           "let again = 1", "let lo = lo0 - 4 * w",
           f"if lo < {lmin}", f"let lo = {lmin}", "end",
           "if lo = lo0", "let again = 0", "end",
           "end",
           # every try failed: above
           "if hi = hi0",
           "let again = 1", "let hi = hi0 + 4 * w",
           f"if hi > {lmax}", f"let hi = {lmax}", "end",
           "if hi = hi0", "let again = 0", "end",
           "end",
           "if again > 0",
           "let tries = tries + 1", "let n = n + 2",
           f"if tries > {widen}", "let again = 0", "end",
           "end",
           "end",
           "if lo = lo0", f"let bound_{name} = 1", "end",
           "if hi = hi0", f"let bound_{name} = 1", "end",
           f"let {name} = hi"]
    return out
