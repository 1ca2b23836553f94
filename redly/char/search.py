"""Bisection inside ngspice: the setup, hold and pulse-width searches of the
sequential benches, each a loop of transients in one session.

A search looks for the boundary x at which a pass condition starts to hold:
it passes at hi and fails at lo.  Each transient tries the middle of the
window, until the window is as narrow as the first window's width over
2**halvings.  A window whose probes all passed (or all failed) has not
shown that its lower end fails (its upper end passes): that end is tried
once more, and if the boundary lies beyond it the search goes on in the
next window out, four widths wide, from the end just tried.  The answer is
always a point that passed, with a point that failed within the
resolution below it.  A boundary beyond the bench's limits (or more than
`widen` windows out) is not a measurement: the search sets its bound flag,
and the bench that reads it refuses the value."""
from __future__ import annotations


def _clip(var: str, lmin: float, lmax: float) -> list[str]:
    return [f"if {var} < {lmin}", f"let {var} = {lmin}", "end", f"if {var} > {lmax}", f"let {var} = {lmax}", "end"]


def lines(name: str, lo: str, hi: str, halvings: int, probe: list[str], ok: str,
          limits: tuple[float, float], widen: int = 6) -> list[str]:
    """ngspice control lines that leave the answer in `{name}` and 1 in
    `bound_{name}` if it is not a measurement.  `lo`, `hi`: expressions of
    the first window; `probe`: lines that set up, run and measure one
    transient at x = `mid`; `ok`: the pass condition on its measures."""
    lmin, lmax = limits

    def attempt(at: str, flag: str) -> list[str]:
        # one transient at `at`; `flag` is 1 if it passed
        return [f"let mid = {at}", *probe, f"let {flag} = 0", f"if {ok}", f"let {flag} = 1", "end", "destroy all"]

    # the search's vectors live in the const plot, which `destroy all` keeps
    out = ["setplot const", f"let lo = {lo}", f"let hi = {hi}", *_clip("lo", lmin, lmax), *_clip("hi", lmin, lmax),
           "let res = hi - lo", "let k = 0", f"while k < {halvings}", "let res = res / 2", "let k = k + 1", "end",
           # made here, in the const plot: a vector first made while a transient's plot
           # is current would go with it at `destroy all`
           f"let bound_{name} = 0", "let tries = 0", "let again = 1", "let pass = 0", "let w = 0",
           "let lo0 = lo", "let hi0 = hi", "let mid = lo",
           "while again > 0",
           "let again = 0", "let lo0 = lo", "let hi0 = hi",
           # (a half-width margin: the widths are halvings of the first, up to rounding)
           "while hi - lo > 1.5 * res",
           *attempt("(lo + hi) / 2", "pass"),
           "if pass > 0", "let hi = mid", "else", "let lo = mid", "end",
           "end",
           "let w = hi0 - lo0",
           # nothing passed: the upper end must
           "if hi = hi0",
           *attempt("hi0", "pass"),
           "if pass < 1",
           f"if hi0 >= {lmax}", f"let bound_{name} = 1", "else",
           "let again = 1", "let lo = hi0", "let hi = hi0 + 4 * w", *_clip("hi", lmin, lmax), "end",
           "end",
           "end",
           # nothing failed: the lower end must
           "if lo = lo0",
           *attempt("lo0", "pass"),
           "if pass > 0",
           f"if lo0 <= {lmin}", f"let bound_{name} = 1", "else",
           "let again = 1", "let hi = lo0", "let lo = lo0 - 4 * w", *_clip("lo", lmin, lmax), "end",
           "end",
           "end",
           "let tries = tries + 1",
           f"if tries > {widen}", f"let bound_{name} = 1", "let again = 0", "end",
           "end",
           f"let {name} = hi"]
    return out
