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

    @property
    def stretch(self) -> float:
        """How much longer than at the corners they were sized for the
        sequential benches' fixed windows are here (1 or more): see PACE."""
        return max(1.0, PACE.get(self.name, 1.0))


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
# Every corner characterises (make char --corners all), but CI regenerates the
# committed Liberty byte for byte on two cores, and all eighteen took it past
# its hour (a fresh-clone run of all eighteen: make test 4119 s, regen 4021 s;
# every file equal to the committed one).  Until characterisation
# is faster (issue 13) the library ships the corners below and TARGETS.md holds
# the other four cold ss ones.
NOT_SHIPPED = ("ss_n40C_1v28", "ss_n40C_1v35", "ss_n40C_1v40", "ss_n40C_1v44")
SHIPPED = tuple(c for c in ALL if c not in NOT_SHIPPED)

# A corner's pace: inv_1's slower edge (input 0.2 ns, 20 fF, the NLDM bench)
# over its edge at ss_100C_1v40, the slowest corner the sequential benches'
# fixed windows were first sized for (the pulse generator's CLK high and low
# times, the latch's recording and storing pulse).  Cold and at low supply the
# pfet slows most: there those windows ended short of the answers (the CLK
# low-time search at ss_n40C_1v28, the minimum pulse width's storing pulse
# at 1v35), and Corner.stretch lengthens them by the pace.  Measured by
# tests/test_corners.py, which holds this table to within 3 %.
PACE = {
    "ff_100C_1v65": 0.60, "ff_100C_1v95": 0.52, "ff_n40C_1v56": 0.80, "ff_n40C_1v65": 0.73,
    "ff_n40C_1v76": 0.67, "ff_n40C_1v95": 0.60, "ss_100C_1v40": 1.00, "ss_100C_1v60": 0.86,
    "ss_n40C_1v28": 2.01, "ss_n40C_1v35": 1.66, "ss_n40C_1v40": 1.48, "ss_n40C_1v44": 1.37,
    "ss_n40C_1v60": 1.06, "ss_n40C_1v76": 0.89, "tt_025C_1v80": 0.68, "tt_100C_1v80": 0.65,
    "sf_025C_1v80": 0.78, "fs_025C_1v80": 0.70,
}

# short names: the signoff triple the checks and the block use
CORNERS = {c.model: c for c in map(parse, ("tt_025C_1v80", "ss_100C_1v60", "ff_n40C_1v95", *SKEW))}
# the trim verification: the five process corners and the temperature extremes of ss and ff,
# each pair at one supply (ss at 1.60 V, ff at 1.95 V), so that temperature is the only change
VERIFY = ("tt_025C_1v80", "ss_100C_1v60", "ss_n40C_1v60", "ff_n40C_1v95", "ff_100C_1v95",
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
