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
# At ss below 1.76 V and -40 C the pulsed latch writes a 0 only slowly: its
# long keeper fights the series pfets (with L 2.0 keepers 0.54 ns at 1v44 and
# 2.4 ns at 1v28; with L 1.0 no write within 5 ns below 1v60).  Until the
# latch is redrawn (issue 12) the library ships the other corners, and
# TARGETS.md holds these with the widths `make verify` measures.
LATCH_FAILS = ("ss_n40C_1v28", "ss_n40C_1v35", "ss_n40C_1v40", "ss_n40C_1v44", "ss_n40C_1v60")
SHIPPED = tuple(c for c in ALL if c not in LATCH_FAILS)

# short names: the signoff triple the checks and the block use
CORNERS = {c.model: c for c in map(parse, ("tt_025C_1v80", "ss_100C_1v60", "ff_n40C_1v95", *SKEW))}
# the trim verification: the five process corners and the temperature extremes of ss and ff
# (ss at -40 C: the coldest ss corner the latch writes at, see LATCH_FAILS)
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
