"""Process corners: kit model section, temperature, supply; names as the kit's."""
from dataclasses import dataclass


@dataclass(frozen=True)
class Corner:
    name: str          # kit-style suffix, e.g. tt_025C_1v80
    model: str         # section of libs.tech/combined/sky130.lib.spice
    temp: float
    vdd: float


CORNERS = {
    "tt": Corner("tt_025C_1v80", "tt", 25.0, 1.80),
    "ss": Corner("ss_100C_1v60", "ss", 100.0, 1.60),
    "ff": Corner("ff_n40C_1v95", "ff", -40.0, 1.95),
}


def get(name: str) -> Corner:
    try:
        return CORNERS[name]
    except KeyError:
        raise ValueError(f"no corner {name!r}; corners: {', '.join(CORNERS)}") from None
