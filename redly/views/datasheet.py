"""A one-page datasheet per cell: Markdown with a KLayout picture."""
from __future__ import annotations

import re

from pathlib import Path

from .. import template as T
from ..draw import DEVICES
from . import netlist

DEVICE_RULE = (
    "Devices: pull-ups are sky130_fd_pr__pfet_01v8 and pull-downs "
    "sky130_fd_pr__nfet_01v8_lvt, both drawn at W >= 0.42 um, the smallest "
    "width their models bin.  areaid.standardc (81/4) covers every cell, so a "
    "standard-Vt nfet may go down to W 0.36 um; it extracts as "
    "sky130_fd_pr__special_nfet_01v8 (L 0.15-0.18 um, W 0.36-0.42 um) and is "
    "used only where a weak device serves (keepers, feedback).")


def text(cv, extra: str = "") -> str:
    spec = cv.spec
    area = cv.width * T.HEIGHT
    lines = [f"# {cv.name}", "", spec.description + ".", ""]
    if spec.behaviour:
        lines += ["Function: " + spec.behaviour, ""]
    elif spec.function:
        lines += ["Function: " + ", ".join(f"`{o} = {e}`" for o, e in spec.function.items()), ""]
    lines += [f"![layout]({cv.name}.png)", "",
              "| size | |", "|---|---|",
              f"| width | {cv.width:.2f} um ({cv.sites} sites of {T.SITE_W} um) |",
              f"| height | {T.HEIGHT:.2f} um |",
              f"| area | {area:.3f} um^2 |",
              f"| transistors | {len(cv.devices)} |"]
    if cv.resistors:
        lines.append(f"| poly resistors | {len(cv.resistors)} |")
    lines += ["",
              "| pin | direction | use | layer |", "|---|---|---|---|"]
    for name in netlist.ports(cv):
        p = cv.pins[name]
        layers = ", ".join(sorted({l for l, _ in p.rects}))
        lines.append(f"| {name} | {p.direction.lower()} | {p.use.lower()} | {layers} |")
    if cv.devices:
        lines += ["", "| device | model | D G S B | W (um) | L (um) |", "|---|---|---|---|---|"]
        for name, kind, d, g, s, b, w, l in cv.devices:
            lines.append(f"| {name} | {DEVICES[kind][1]} | {d} {g} {s} {b} | {w:.2f} | {l:.2f} |")
    if cv.resistors:
        lines += ["", "| device | model | terminals | W (um) | L (um) |", "|---|---|---|---|---|"]
        for name, a, b, w, l in cv.resistors:
            lines.append(f"| {name} | {netlist.RESISTOR} | {a} {b} | {w:.2f} | {l:.2f} |")
    if getattr(cv, "decap_area", None):
        lines += ["", f"Gate area {cv.decap_area:.3f} um^2; capacitance: see the characterisation report."]
    if spec.notes:
        lines += ["", spec.notes]
    # the device rule speaks of transistors: not on a page with none (tap, fill, conb_1)
    lines += ["", DEVICE_RULE, ""] if cv.devices else [""]
    if extra:
        lines += [extra, ""]
    return "\n".join(lines)


def write(cv, d: Path, picture: bool = True, extra: str = ""):
    from ..files import write_text
    d = Path(d)
    write_text(d / f"{cv.name}.md", text(cv, extra))
    if picture:
        from . import picture as pic
        pic.render(d / f"{cv.name}.gds", cv.name, d / f"{cv.name}.png")


def characterised() -> dict[str, str]:
    """Per cell, the datasheet's table of characterised figures from the
    committed Liberty files (tt and ss), or nothing before characterisation."""
    from ..char.corners import get
    from ..files import liberty_path
    from . import liberty
    sums = {}
    for c in ("tt", "ss", "ff"):
        p = liberty_path(get(c))
        if p.exists():
            sums[get(c).name] = liberty.summary(p)
    if not sums:
        return {}
    out = {}
    for cell in next(iter(sums.values())):
        lines = ["Characterised (Liberty, from ngspice on the extracted layout; figures at the "
                 "middle-slow table point: slew and load as given):", "",
                 "| corner | input cap (fF) | max cap (fF) | leakage (nW) |", "|---|---|---|---|"]
        for corner, s in sums.items():
            d = s.get(cell)
            if d is None:
                continue
            caps = ", ".join(f"{p} {c * 1e3:.2f}" for p, c in d["caps"].items()) or "-"
            mc = ", ".join(f"{p} {c * 1e3:.1f}" for p, c in d["max_cap"].items()) or "-"
            leak = f"{float(d['leakage']):.4f}" if d["leakage"] is not None else "-"
            lines.append(f"| {corner} | {caps} | {mc} | {leak} |")
        arcs = [(corner, a) for corner, s in sums.items() for a in s.get(cell, {}).get("arcs", [])]
        if arcs:
            lines += ["", "| corner | arc | delay rise / fall (ns) | transition rise / fall (ns) |",
                      "|---|---|---|---|"]
            f = lambda a, k: f"{a[k]:.4f}" if k in a else "-"
            for corner, a in arcs:
                name = f"{a['from']}->{a['to']}" + (f" when {a['when']}" if a["when"] else "")
                lines.append(f"| {corner} | {name} (slew {a['slew']} ns, load {a['load'] * 1e3:g} fF) | "
                             f"{f(a, 'cell_rise')} / {f(a, 'cell_fall')} | "
                             f"{f(a, 'rise_transition')} / {f(a, 'fall_transition')} |")
        checks = [(corner, c) for corner, s in sums.items() for c in s.get(cell, {}).get("checks", [])]
        mpw = [(corner, k, v) for corner, s in sums.items() for k, v in s.get(cell, {}).get("mpw", {}).items()]
        if checks or mpw:
            lines += ["", "| corner | constraint | value (ns) |", "|---|---|---|"]
            lines += [f"| {corner} | {c['kind'].replace('_', ' ')}: D {c['edge']} to {c['related']} | {c['value']:.4f} |"
                      for corner, c in checks]
            lines += [f"| {corner} | minimum pulse width: {pin} {lvl} | {v:.4f} |" for corner, (pin, lvl), v in mpw]
        energy = [(corner, e) for corner, s in sums.items() for e in s.get(cell, {}).get("energy", [])]
        if energy:
            lines += ["", "| corner | switching energy (pJ) | rise / fall |", "|---|---|---|"]
            for corner, e in energy:
                name = f"{e['related']}->{e['pin']}" if e["related"] != e["pin"] else e["pin"]
                name += f" when {e['when']}" if e["when"] else ""
                r, fl = e.get("rise_power"), e.get("fall_power")
                lines.append(f"| {corner} | {name} | {r if r is None else f'{r:.4f}'} / "
                             f"{fl if fl is None else f'{fl:.4f}'} |")
        coded = _codes(sums, cell)
        if coded:
            lines += ["", "Trim (from the per-code arcs above; delay cells: mean of rise and fall; pulse "
                      "generators: P's width at the nominal load):", "",
                      "| corner | code 0 (ns) | LSB (ps) | range (ps) |", "|---|---|---|---|"]
            lines += coded
        out[cell] = "\n".join(lines)
    return out


def _codes(sums: dict, cell: str) -> list[str]:
    """Base, LSB and range of a trim cell from its per-code arcs: the delay
    (mean of rise and fall) of a delay cell, the width of P (closing less
    opening) of a pulse generator."""
    rows = []
    for corner, s in sums.items():
        # the trim cells' arcs are per code (when: T0&!T1 ...); a gate's
        # per-state arcs are not codes
        arcs = [a for a in s.get(cell, {}).get("arcs", [])
                if a["when"] and all(re.fullmatch(r"!?T\d+", t) for t in a["when"].split("&"))]
        if not arcs:
            return []
        by_code = {}
        for a in arcs:
            code = sum(1 << int(t.lstrip("!")[1:]) for t in a["when"].split("&") if not t.startswith("!"))
            if a["from"] == "CLK":
                if a["to"] == "P":
                    by_code[code] = a["cell_fall"] - a["cell_rise"]
                continue
            by_code[code] = (a["cell_rise"] + a["cell_fall"]) / 2
        d = [by_code[c] for c in sorted(by_code)]
        rng = d[-1] - d[0]
        rows.append(f"| {corner} | {d[0]:.4f} | {rng / (len(d) - 1) * 1e3:.2f} | {rng * 1e3:.1f} |")
    return rows
