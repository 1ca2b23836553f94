"""Process corners: kit model section, temperature, supply; named as the kit's
Liberty files name them (tt_025C_1v80, ss_n40C_1v28 ...)."""
from __future__ import annotations

import re
from dataclasses import dataclass


@dataclass(frozen=True)
class Corner:
    name: str          # kit-style suffix, e.g. tt_025C_1v80
    model: str         # section of libs.tech/combined/sky130.lib.spice
    temp: float
    vdd: float


NAME = re.compile(r"(tt|ss|ff|sf|fs)_(n?)(\d+)C_(\d)v(\d\d)")


def parse(name: str) -> Corner:
    m = NAME.fullmatch(name)
    if not m:
        raise ValueError(f"corner {name!r} is not <tt|ss|ff|sf|fs>_<[n]TTT>C_<V>v<VV>, e.g. ss_n40C_1v60")
    proc, neg, t, v, vv = m.groups()
    return Corner(name, proc, -float(t) if neg else float(t), float(f"{v}.{vv}"))


# the corners sky130_fd_sc_hd ships Liberty for (its lib/ folder), and the n/p skew
# corners that no kit Liberty covers but the trim and pulse cells depend on
KIT = ("ff_100C_1v65", "ff_100C_1v95", "ff_n40C_1v56", "ff_n40C_1v65", "ff_n40C_1v76", "ff_n40C_1v95",
       "ss_100C_1v40", "ss_100C_1v60", "ss_n40C_1v28", "ss_n40C_1v35", "ss_n40C_1v40", "ss_n40C_1v44",
       "ss_n40C_1v60", "ss_n40C_1v76", "tt_025C_1v80", "tt_100C_1v80")
SKEW = ("sf_025C_1v80", "fs_025C_1v80")
ALL = KIT + SKEW
# At ss below 1.76 V and -40 C the clocked-keeper latch writes (0.55 ns or less
# at 1v28), but the characterisation benches end short of the slowest answers
# there (the minimum pulse width search's storing pulse, plat_2's constraint
# windows, pulsegen_4's CLK low-time window).  Until they are widened (issue
# 13) the library ships the other corners, and TARGETS.md holds these.
BENCH_FAILS = ("ss_n40C_1v28", "ss_n40C_1v35", "ss_n40C_1v40", "ss_n40C_1v44", "ss_n40C_1v60")
SHIPPED = tuple(c for c in ALL if c not in BENCH_FAILS)

# short names: the signoff triple the checks and the block use
CORNERS = {c.model: c for c in map(parse, ("tt_025C_1v80", "ss_100C_1v60", "ff_n40C_1v95", *SKEW))}
# the trim verification: the five process corners and the temperature extremes of ss and ff
# (ss at -40 C: the coldest ss corner the library ships, see BENCH_FAILS)
VERIFY = ("tt_025C_1v80", "ss_100C_1v60", "ss_n40C_1v76", "ff_n40C_1v95", "ff_100C_1v95",
          "sf_025C_1v80", "fs_025C_1v80")


def get(name: str) -> Corner:
    """A corner by short name (tt, ss, ff, sf, fs) or full name (ss_n40C_1v28)."""
    if name in CORNERS:
        return CORNERS[name]
    try:
        return parse(name)
    except ValueError:
        raise ValueError(f"no corner {name!r}; short names: {', '.join(CORNERS)}; or a full name "
                         f"such as {ALL[0]} (all: {', '.join(ALL)})") from None


def expand(names) -> list[Corner]:
    """Corner arguments with `all` (every corner), `kit` (the kit's sixteen) and
    `shipped` (those the library's Liberty covers) expanded."""
    out = []
    for n in names:
        out += [get(c) for c in {"all": ALL, "kit": KIT, "shipped": SHIPPED}.get(n, (n,))]
    return list(dict.fromkeys(out))
