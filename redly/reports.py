"""Short reports committed with the library."""
from __future__ import annotations

import re
from pathlib import Path

from . import kit, template as T
from . import library as L

# our cell -> the kit cell a user would compare it with
HD_PEER = {
    "inv_1": "inv_1", "inv_2": "inv_2", "inv_4": "inv_4", "inv_8": "inv_8",
    "buf_2": "buf_2", "buf_4": "buf_4", "tiehi_1": "conb_1", "tielo_1": "conb_1", "conb_1": "conb_1",
    "tap_2": "tapvpwrvgnd_1", "fill_1": "fill_1", "fill_2": "fill_2", "fill_4": "fill_4",
    "decap_4": "decap_4", "decap_8": "decap_8", "diode_2": "diode_2",
}


def hd_sizes() -> dict[str, tuple[float, float]]:
    return lef_sizes(kit.HD_LEF)


def lef_sizes(lef: Path) -> dict[str, tuple[float, float]]:
    """Width and height (um) of every macro of a LEF, by its name after the library's '__'."""
    text = Path(lef).read_text()
    sizes = {}
    for m in re.finditer(r"^MACRO (\S+)\s.*?^\s+SIZE ([\d.]+) BY ([\d.]+) ;", text, re.M | re.S):
        sizes[m.group(1).split("__")[1]] = (float(m.group(2)), float(m.group(3)))
    return sizes


def area() -> str:
    hd = hd_sizes()
    lines = ["# Cell areas beside sky130_fd_sc_hd", "",
             f"From the generator and the kit's LEF ({kit.HD_LEF.name}); "
             f"redly_sc7 rows are {T.HEIGHT} um high, sky130_fd_sc_hd rows 2.72 um.", "",
             "| redly_sc7 | W x H (um) | area (um^2) | sky130_fd_sc_hd | W x H (um) | area (um^2) | ratio |",
             "|---|---|---|---|---|---|---|"]
    for name in L.names():
        short = name.split("__")[1]
        cv = L.build(name)
        a = cv.width * T.HEIGHT
        peer = HD_PEER.get(short)
        if peer and peer in hd:
            w, h = hd[peer]
            lines.append(f"| {short} | {cv.width:.2f} x {T.HEIGHT:.2f} | {a:.3f} | {peer} | "
                         f"{w:.2f} x {h:.2f} | {w * h:.3f} | {a / (w * h):.2f} |")
        else:
            lines.append(f"| {short} | {cv.width:.2f} x {T.HEIGHT:.2f} | {a:.3f} | - | - | - | - |")
    lines += ["", "conb_1 gives both constants, as the kit's conb_1 does; tiehi_1 and tielo_1 each give one "
                  "and stand beside the same kit cell.", ""]
    lines += sequential(hd)
    return "\n".join(lines) + "\n"


# a pulsed flip-flop is one latch plus its share of a generator that clocks ten
PAIR_GROUP = 10


def sequential(hd: dict) -> list[str]:
    """The storage cells per bit beside the kit's: the pulsed pair against the
    master-slave flop it replaces, the latch against the kit's latch."""
    def a(short):
        return L.build(f"{T.LIB}__{short}").width * T.HEIGHT
    dff, dlx = (hd[c][0] * hd[c][1] for c in ("dfxtp_1", "dlxtp_1"))
    pair = a("plat_1") + a("pulsegen_2") / PAIR_GROUP
    rows = [("pulsed pair per bit (plat_1 + pulsegen_2 / 10)", pair, "dfxtp_1", dff),
            ("plat_1", a("plat_1"), "dlxtp_1", dlx)]
    lines = ["## Storage per bit", "",
             "| redly_sc7 | area (um^2) | sky130_fd_sc_hd | area (um^2) | ratio |", "|---|---|---|---|---|"]
    for ours, ao, kits, ak in rows:
        lines.append(f"| {ours} | {ao:.3f} | {kits} | {ak:.3f} | {ao / ak:.2f} |")
    return lines
