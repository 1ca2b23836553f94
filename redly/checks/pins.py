"""LEF against layout: what a router is told must be what is drawn.  For every
macro of the library LEF, its SIZE is the cell's boundary in the GDS, and
every PIN rectangle lies wholly on the drawn layer, on a shape that carries
that pin's label and no other pin's; every label in the layout has its pin
in the LEF; the pins and the OBS together cover the drawn li1 and met1 and
no more; every signal and clock pin states its antenna area and holds a
landing on the pin grid."""
from __future__ import annotations

import re
from pathlib import Path

from .. import kit
from ..files import publish

# LEF layer -> (GDS layer holding the shapes, GDS layer of the label text)
LAYERS = {"li1": ((67, 20), (67, 5)), "met1": ((68, 20), (68, 5)),
          "nwell": ((64, 20), (64, 5)), "pwell": ((122, 16), (64, 59))}
BOUNDARY = (235, 4)


def parse_lef(path: Path) -> dict:
    """{macro: {"size": (w, h), "pins": {pin: [(layer, (l, b, r, t))]}, "use": {pin: USE},
    "antenna": {pin: bool}, "obs": [(layer, (l, b, r, t))]}}."""
    macros, cur, pin, layer, in_obs, pname = {}, None, None, None, False, None
    for raw in Path(path).read_text().splitlines():
        f = raw.split()
        if not f:
            continue
        if f[0] == "MACRO":
            cur = macros.setdefault(f[1], {"size": None, "pins": {}, "use": {}, "antenna": {}, "obs": []})
            in_obs = False
        elif cur is None:
            continue
        elif f[0] == "SIZE":
            cur["size"] = (float(f[1]), float(f[3]))
        elif f[0] == "PIN":
            pname = f[1]
            pin = cur["pins"].setdefault(f[1], [])
            cur["antenna"][pname] = False
        elif f[0] == "USE" and pin is not None:
            cur["use"][pname] = f[1]
        elif f[0] in ("ANTENNAGATEAREA", "ANTENNADIFFAREA") and pin is not None:
            cur["antenna"][pname] = True
        elif f[0] == "OBS":
            pin, in_obs = None, True
        elif f[0] == "LAYER":
            layer = f[1]
        elif f[0] == "RECT" and pin is not None:
            pin.append((layer, tuple(float(v) for v in f[1:5])))
        elif f[0] == "RECT" and in_obs:
            cur["obs"].append((layer, tuple(float(v) for v in f[1:5])))
        elif f[0] == "END" and len(f) > 1 and cur is not None and f[1] in cur["pins"]:
            pin = None
        elif f[0] == "END" and len(f) == 1 and in_obs:
            in_obs = False
    return macros


def check(lef: Path, gds: Path, names: list[str] | None = None) -> dict[str, list[str]]:
    """{macro: [problems]} for every macro (empty list when it agrees)."""
    import klayout.db as kdb
    ly = kdb.Layout()
    ly.read(str(gds))
    dbu = ly.dbu
    macros = parse_lef(lef)
    out = {}
    for name, m in sorted(macros.items()):
        if names is not None and name not in names:
            continue
        probs = out.setdefault(name, [])
        cell = ly.cell(name)
        if cell is None:
            probs.append("in the LEF, not in the GDS")
            continue
        bl = ly.find_layer(*BOUNDARY)
        bb = cell.bbox_per_layer(bl) if bl is not None else kdb.Box()
        if m["size"] is None or abs(bb.width() * dbu - m["size"][0]) > 1e-6 or abs(bb.height() * dbu - m["size"][1]) > 1e-6:
            probs.append(f"SIZE {m['size']} but boundary {bb.width() * dbu:.3f} x {bb.height() * dbu:.3f}")
        shapes, labels = {}, {}
        for lef_layer, (dl, tl) in LAYERS.items():
            li = ly.find_layer(*dl)
            shapes[lef_layer] = (kdb.Region(cell.begin_shapes_rec(li)).merged() if li is not None else kdb.Region())
            ti = ly.find_layer(*tl)
            labels[lef_layer] = []
            if ti is not None:
                it = cell.begin_shapes_rec(ti)
                while not it.at_end():
                    s = it.shape()
                    if s.is_text():
                        labels[lef_layer].append((s.text.string, it.trans() * kdb.Point(s.text.trans.disp)))
                    it.next()
        for pin, rects in m["pins"].items():
            if not rects:
                probs.append(f"pin {pin}: no shape")
            for lef_layer, (l, b, r, t) in rects:
                if lef_layer not in LAYERS:
                    probs.append(f"pin {pin}: layer {lef_layer} unknown to this check")
                    continue
                box = kdb.Region(kdb.Box(round(l / dbu), round(b / dbu), round(r / dbu), round(t / dbu)))
                if not (box - shapes[lef_layer]).is_empty():
                    probs.append(f"pin {pin}: RECT {l} {b} {r} {t} on {lef_layer} is not wholly on drawn {lef_layer}")
                    continue
                polys = shapes[lef_layer].interacting(box)
                names_on = {s for s, p in labels[lef_layer] if polys.interacting(kdb.Region(kdb.Box(p, p).enlarged(1, 1))).count()}
                if pin not in names_on:
                    probs.append(f"pin {pin}: RECT {l} {b} {r} {t} lies on a {lef_layer} shape without label {pin}")
                if names_on - {pin}:
                    probs.append(f"pin {pin}: its {lef_layer} shape carries the labels {sorted(names_on - {pin})} too")
        for lef_layer, labs in labels.items():
            for s, _ in labs:
                if s not in m["pins"]:
                    probs.append(f"label {s} on {lef_layer} has no LEF pin")
        probs += _obs_and_pins(m, shapes, dbu)
    return out


def _region(rects, layer, dbu):
    import klayout.db as kdb
    reg = kdb.Region()
    for ly, (l, b, r, t) in rects:
        if ly == layer:
            reg.insert(kdb.Box(round(l / dbu), round(b / dbu), round(r / dbu), round(t / dbu)))
    return reg.merged()


def _obs_and_pins(m: dict, shapes: dict, dbu: float) -> list[str]:
    """The router's view is complete and honest: drawn li1/met1 is pin or OBS,
    OBS is drawn; signal and clock pins carry antenna data and a grid landing."""
    from ..draw import Rect, landing
    probs = []
    for layer in ("li1", "met1"):
        pins = _region([pr for rects in m["pins"].values() for pr in rects], layer, dbu)
        obs = _region(m["obs"], layer, dbu)
        bare = shapes[layer] - pins - obs
        if not bare.is_empty():
            b = bare.bbox()
            probs.append(f"drawn {layer} neither pin nor OBS ({bare.count()} pieces, first near "
                         f"{b.left * dbu:.3f} {b.bottom * dbu:.3f})")
        if not (obs - shapes[layer]).is_empty():
            probs.append(f"OBS on {layer} where nothing is drawn")
    for pin, use in m["use"].items():
        if use not in ("SIGNAL", "CLOCK"):
            continue
        if not m["antenna"].get(pin):
            probs.append(f"pin {pin}: no ANTENNAGATEAREA or ANTENNADIFFAREA")
        if not any(landing(Rect(*r)) for ly, r in m["pins"][pin] if ly == "li1"):
            probs.append(f"pin {pin}: no li1 landing on the pin grid")
    return probs


def run(names: list[str], out: Path, report: Path | None = None, lef: Path | None = None,
        gds: Path | None = None) -> bool:
    lef = Path(lef or Path(out) / "lib" / "redly_sc7.lef")
    gds = Path(gds or Path(out) / "lib" / "redly_sc7.gds")
    for p in (lef, gds):
        if not p.exists():
            raise kit.ToolError(f"{p} is missing: run 'make' first")
    res = check(lef, gds, names)
    missing = sorted(set(names) - set(res))
    lines = [f"# LEF against layout: {lef.name} vs {gds.name}, every PIN RECT on its drawn, labelled shape", ""]
    for name, probs in res.items():
        n_pins = len(parse_lef(lef)[name]["pins"])
        lines.append(f"{name.split('__', 1)[1]:16s} {n_pins} pins  {'agree' if not probs else 'DISAGREE'}")
        lines += [f"    {p}" for p in probs]
    lines += [f"{n.split('__', 1)[1]:16s} NOT IN THE LEF" for n in missing]
    ok = not missing and all(not p for p in res.values())
    lines += ["", "result: " + ("LEF and layout agree" if ok else "FAILURES")]
    publish(lines, report)
    return ok
