"""Our cells beside their nearest sky130_fd_sc_hd cells, on one bench.

Both cells of every pair are extracted by Magic in the same way (ours from
our GDS, the kit's from the kit's GDS) and sit in the same test circuit, so
they see the same ramp, the same loads and the same ngspice session.
"""
from __future__ import annotations

import math
from pathlib import Path

from .. import kit, template as T
from .. import library as L
from ..reports import hd_sizes
from . import corners as C, pex
from .bench import LoopDeck

HD = "sky130_fd_sc_hd__"
# our cell -> (kit cell, its output pin)
PAIRS = {
    "inv_1": ("inv_1", "Y"), "inv_2": ("inv_2", "Y"), "inv_4": ("inv_4", "Y"), "inv_8": ("inv_8", "Y"),
    "buf_2": ("buf_2", "X"), "buf_4": ("buf_4", "X"),
    "tiehi_1": ("conb_1", "HI"), "tielo_1": ("conb_1", "LO"), "conb_1": ("conb_1", None),
    "decap_4": ("decap_4", None), "decap_8": ("decap_8", None),
}
# delay cells: each of ours at its code 0 and top code beside the kit's two delay cells
DELAY_PEERS = ("dlygate4sd1_1", "clkdlybuf4s25_1")
SLEW = 0.1                                                    # ns, 20-80 %, every step
LOADS = (0.001, 0.002, 0.005, 0.01, 0.02, 0.05, 0.1, 0.2)     # pF
FIXED = 0.02                                                  # pF: the fixed-load column
T1 = 0.5
TIE_LOAD = 10e3


def _name(cell: str, ours: bool) -> str:
    return f"{T.LIB}__{cell}" if ours else f"{HD}{cell}"


def negative(tag: str) -> bool:
    """Does the pair's function invert (from our cell's function)?"""
    from .. import logic
    ours = next(o for o in PAIRS if tag == f"o_{o}" or tag.startswith(f"k_{PAIRS[o][0]}_"))
    return next(logic.arcs(L.lookup(ours)))[2] == "negative_unate"


def delay_cells():
    return [n for n in L.names() if L.SPECS[n].family.startswith("dlytrim")]


def duts():
    """(tag, cell name, kind, output pin) for every cell on the bench."""
    yield from pair_duts()
    for n in delay_cells():
        yield f"o_{n.split('__')[1]}", n, "delay", "X"
    for k in DELAY_PEERS:
        yield f"k_{k}_x", f"{HD}{k}", "delay", "X"


def pair_duts():
    seen = set()
    for ours, (kit_cell, pin) in PAIRS.items():
        for mine, cell in ((True, ours), (False, kit_cell)):
            name = _name(cell, mine)
            tag = (("o_" if mine else "k_") + cell + ("" if mine else f"_{pin or ''}")).lower()
            if tag in seen:
                continue
            seen.add(tag)
            spec = L.lookup(ours)
            yield tag, name, spec.kind, pin


def bench(corner: C.Corner, nets: dict, work: Path) -> dict:
    deck = LoopDeck(corner, "redly beside sky130_fd_sc_hd")
    vdd = corner.vdd
    deck.params.update(slew=SLEW * 1e-9, cl=LOADS[0] * 1e-12, t1=T1 * 1e-9, t2=10e-9, lvl=0.0, sw=1.0,
                       rtie=1e15, tc=0.0)
    deck.line(f"Vtc tc 0 {{tc*{vdd}}}")
    deck.line("Vin in 0 PWL(0 {lvl} {t1-slew/1.2} {lvl} {t1+slew/1.2} {lvl+sw*%g} "
              "{t2-slew/1.2} {lvl+sw*%g} {t2+slew/1.2} {lvl})" % (vdd, vdd))
    logic = []
    for tag, name, kind, pin in duts():
        deck.netlist(name, nets[name])
        vp = f"vp_{tag}"
        conns = {"VPWR": vp, "VPB": vp, "VGND": "0", "VNB": "0"}
        if kind == "logic":
            conns["A"] = f"a_{tag}"
            conns[pin] = f"y_{tag}"
            # each cell has its own input source on the shared waveform, for its input charge
            deck.line(f"Ea_{tag} a_{tag} 0 in 0 1")
            deck.line(f"C_{tag} y_{tag} 0 {{cl}}")
            logic.append((tag, name, pin))
        elif kind == "delay":
            conns["A"] = f"a_{tag}"
            conns["X"] = f"y_{tag}"
            for p in deck.ports(name):
                if p.startswith("T") and p[1:].isdigit():
                    conns[p] = "tc"          # every trim bit together: code 0 or the top code
            deck.line(f"Ea_{tag} a_{tag} 0 in 0 1")
            deck.line(f"C_{tag} y_{tag} 0 {FIXED * 1e-12}")
        elif kind == "tie":
            for p in ("HI", "LO"):
                if p in deck.ports(name):
                    conns[p] = f"{p.lower()}_{tag}"
                    deck.line(f"Rt_{p}_{tag} {p.lower()}_{tag} {'0' if p == 'HI' else vp} {{rtie}}")
        for p in deck.ports(name):
            conns.setdefault(p, f"nc_{tag}_{p}")
        deck.dut(name, conns, name=f"X{tag}")
        deck.line(f"V{vp} {vp} 0 DC {vdd} AC {1 if kind == 'decap' else 0}")
    h = vdd / 2
    steps = []
    for load in LOADS:
        w = 2.0 + 150.0 * load * (1.8 / vdd) ** 2
        ms, keys = [], []
        for tag, name, pin in logic:
            neg = negative(tag)
            d1, d2 = ("FALL", "RISE") if neg else ("RISE", "FALL")
            for k, (tin, d, a, b) in enumerate((("RISE", d1, T1, T1 + w), ("FALL", d2, T1 + w, T1 + 2 * w)), 1):
                lo, hi = (0.2 * vdd, 0.8 * vdd) if d == "RISE" else (0.8 * vdd, 0.2 * vdd)
                ms += [f"meas tran d{k}{tag} TRIG v(in) VAL={h} {tin}=1 TARG v(y_{tag}) VAL={h} {d}=1",
                       f"meas tran s{k}{tag} TRIG v(y_{tag}) VAL={lo} {d}=1 TARG v(y_{tag}) VAL={hi} {d}=1",
                       f"meas tran e{k}{tag} INTEG i(vvp_{tag}) FROM={a - SLEW:.4g}n TO={b - SLEW:.4g}n"]
                keys += [f"d{k}{tag}", f"s{k}{tag}", f"e{k}{tag}"]
            # the gate charge the cell draws through its input (the E source's current)
            ms.append(f"meas tran q{tag} INTEG i(ea_{tag}) FROM={T1 - SLEW:.4g}n TO={T1 + w - SLEW:.4g}n")
            keys.append(f"q{tag}")
        deck.step({"cl": load * 1e-12, "t2": (T1 + w) * 1e-9, "lvl": 0.0, "sw": 1.0},
                  f"tran {T1 + 2 * w}", ms, keys)
        steps.append(("tran", load))
    for lvl in (0.0, vdd):
        ms = [f"let l{tag} = -i(vvp_{tag})" for tag, *_ in duts()]
        keys = [f"l{tag}" for tag, *_ in duts()]
        deck.step({"lvl": lvl, "sw": 0.0, "rtie": 1e15}, "op", ms, keys)
        steps.append(("op", lvl))
    ms, keys = [], []
    for tag, name, kind, pin in duts():
        if kind == "tie":
            for p in ("HI", "LO"):
                if p in deck.ports(name):
                    ms.append(f"let t{p.lower()}{tag} = v({p.lower()}_{tag})")
                    keys.append(f"t{p.lower()}{tag}")
    deck.step({"lvl": 0.0, "sw": 0.0, "rtie": TIE_LOAD}, "op", ms, keys)
    steps.append(("tie", None))
    caps = [tag for tag, name, kind, pin in duts() if kind == "decap"]
    deck.step({"lvl": 0.0}, "ac 1MEG",
              [f"let c{t} = -imag(i(vvp_{t}))/(2*3.14159265*1e6)" for t in caps], [f"c{t}" for t in caps])
    steps.append(("ac", None))
    w = 3.0
    for tc in (0.0, 1.0):
        ms, keys = [], []
        for tag, name, kind, pin in duts():
            if kind != "delay":
                continue
            for k, (tin, a, b) in enumerate((("RISE", T1, T1 + w), ("FALL", T1 + w, T1 + 2 * w)), 1):
                ms += [f"meas tran d{k}{tag} TRIG v(in) VAL={h} {tin}=1 TARG v(y_{tag}) VAL={h} {tin}=1",
                       f"meas tran e{k}{tag} INTEG i(vvp_{tag}) FROM={a - SLEW:.4g}n TO={b - SLEW:.4g}n"]
                keys += [f"d{k}{tag}", f"e{k}{tag}"]
        deck.step({"tc": tc, "lvl": 0.0, "sw": 1.0, "t2": (T1 + w) * 1e-9}, f"tran {T1 + 2 * w}", ms, keys)
        steps.append(("code", tc))
    res = deck.run(Path(work) / "compare" / f"compare_{corner.name}.sp")
    return {"steps": steps, "res": res, "vdd": vdd}


def measure(corner: C.Corner, raw: dict) -> dict:
    """Per DUT tag: curves and figures."""
    vdd = raw["vdd"]
    out = {}
    trans = [(s, r) for s, r in zip(raw["steps"], raw["res"]) if s[0] == "tran"]
    ops = [r for s, r in zip(raw["steps"], raw["res"]) if s[0] == "op"]
    ac = next(r for s, r in zip(raw["steps"], raw["res"]) if s[0] == "ac")
    tie = next(r for s, r in zip(raw["steps"], raw["res"]) if s[0] == "tie")
    codes = [r for s, r in zip(raw["steps"], raw["res"]) if s[0] == "code"]
    for tag, name, kind, pin in duts():
        f = {"name": name, "kind": kind}
        if kind == "logic":
            loads = [s[1] for s, r in trans]
            neg = negative(tag)
            rise_k, fall_k = (2, 1) if neg else (1, 2)
            f["loads"] = loads
            f["rise"] = [r[f"d{rise_k}{tag}"] * 1e9 for s, r in trans]
            f["fall"] = [r[f"d{fall_k}{tag}"] * 1e9 for s, r in trans]
            f["tr_rise"] = [r[f"s{rise_k}{tag}"] * 1e9 for s, r in trans]
            f["tr_fall"] = [r[f"s{fall_k}{tag}"] * 1e9 for s, r in trans]
            e_r = [-r[f"e{rise_k}{tag}"] * vdd * 1e15 for s, r in trans]          # fJ
            e_f = [-r[f"e{fall_k}{tag}"] * vdd * 1e15 for s, r in trans]
            f["energy"] = [(a + b) / 2 for a, b in zip(e_r, e_f)]
            f["cin"] = abs(trans[0][1][f"q{tag}"]) / vdd * 1e12                      # pF
        if kind == "decap":
            f["cap_fF"] = ac[f"c{tag}"] * 1e15
        if kind == "delay":
            for label, r in zip(("code0", "top"), codes):
                f[label] = {"rise": r[f"d1{tag}"] * 1e9, "fall": r[f"d2{tag}"] * 1e9,
                            "energy": -(r[f"e1{tag}"] + r[f"e2{tag}"]) / 2 * vdd * 1e15}
        f["leak_nW"] = sum(r[f"l{tag}"] for r in ops) / len(ops) * vdd * 1e9
        for p in ("hi", "lo"):
            if f"t{p}{tag}" in tie:
                f[f"level_{p}"] = tie[f"t{p}{tag}"]
        out[tag] = f
    return out


def at(f: dict, key: str, load: float) -> float:
    """Linear interpolation of a curve at `load` (pF)."""
    xs, ys = f["loads"], f[key]
    for (x0, y0), (x1, y1) in zip(zip(xs, ys), zip(xs[1:], ys[1:])):
        if x0 <= load <= x1:
            return y0 + (y1 - y0) * (load - x0) / (x1 - x0)
    raise ValueError(f"load {load} pF outside the sweep {xs[0]}..{xs[-1]}")


def _r(a, b) -> str:
    return f"{a / b:.2f}" if b and not math.isnan(b) else "-"


def report(results: dict, out_md: Path, out_png: Path, extra: list[str] = ()) -> str:
    hd = hd_sizes()
    lines = ["# redly_sc7 beside sky130_fd_sc_hd", "",
             "Each pair on one bench: both cells extracted by Magic with parasitics (ours from our "
             "GDS, the kit's from `sky130_fd_sc_hd.gds`), in one test circuit per corner, same "
             f"{SLEW} ns (20-80 %) input ramp, same loads, one ngspice session per corner.  "
             "Delays 50-50 %, transitions 20-80 %; FO4 = four times the cell's own input "
             "capacitance, measured on the same bench.  Energy is the supply energy per output "
             "transition (mean of rise and fall) with the 20 fF load, load charge included.  "
             "Leakage is the mean over input states.  Ratios are ours / kit.", "",
             "Made by `make compare`.", ""]
    for cname, res in results.items():
        lines += [f"## {cname}", "",
                  "| ours | kit | area um^2 (ratio) | Cin fF | FO4 rise ns | FO4 fall ns | FO4 tr rise | FO4 tr fall |"
                  " 20fF rise ns | 20fF fall ns | 20fF tr rise | 20fF tr fall | energy fJ | leakage nW |",
                  "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
        for ours, (kc, pin) in PAIRS.items():
            spec = L.lookup(ours)
            o = res[f"o_{ours}".lower()]
            k = res[f"k_{kc}_{pin or ''}".lower()]
            a_o = L.build(ours).width * T.HEIGHT
            w, h = hd[kc]
            a_k = w * h
            row = [ours, kc, f"{a_o:.2f} / {a_k:.2f} ({_r(a_o, a_k)})"]
            if spec.kind == "logic":
                fo4 = {x: 4 * x_["cin"] for x, x_ in (("o", o), ("k", k))}
                row.append(f"{o['cin'] * 1e3:.2f} / {k['cin'] * 1e3:.2f} ({_r(o['cin'], k['cin'])})")
                for load_o, load_k in ((fo4["o"], fo4["k"]), (FIXED, FIXED)):
                    for key in ("rise", "fall", "tr_rise", "tr_fall"):
                        a, b = at(o, key, load_o), at(k, key, load_k)
                        row.append(f"{a:.4f} / {b:.4f} ({_r(a, b)})")
                a, b = at(o, "energy", FIXED), at(k, "energy", FIXED)
                row.append(f"{a:.2f} / {b:.2f} ({_r(a, b)})")
            elif spec.kind == "tie":
                row.append("-")
                row += ["; ".join(f"{p} into 10 kOhm: {o['level_' + p.lower()]:.3f} / {k['level_' + p.lower()]:.3f} V"
                                  for p in spec.outputs)] + ["-"] * 8
                row.append("-")
            else:
                row.append("-")
                row += [f"C {o['cap_fF']:.2f} / {k['cap_fF']:.2f} fF ({_r(o['cap_fF'], k['cap_fF'])}); "
                        f"per um^2 {o['cap_fF'] / a_o:.2f} / {k['cap_fF'] / a_k:.2f}"] + ["-"] * 8
                row.append("-")
            lo_, lk_ = o["leak_nW"], k["leak_nW"]
            tiny = 1e-3      # nW: below this a ratio says nothing
            row.append(f"{lo_:.4f} / {lk_:.4f}" + (f" ({_r(lo_, lk_)})" if min(abs(lo_), abs(lk_)) > tiny else ""))
            lines.append("| " + " | ".join(row) + " |")
        lines.append("")
        lines += [f"### delay cells at {cname}", "",
                  f"A to X with {FIXED * 1e3:g} fF, all trim bits low (code 0) or high (top code); "
                  "energy per transition (mean of rise and fall, load charge included).  The kit's "
                  "delay cells have one delay; ratios are to sky130_fd_sc_hd__dlygate4sd1_1.", "",
                  "| cell | area um^2 | rise ns code 0 / top | fall ns code 0 / top | energy fJ code 0 / top | "
                  "delay ratio to dlygate4sd1_1 (code 0 / top) |",
                  "|---|---|---|---|---|---|"]
        ref = res[f"k_{DELAY_PEERS[0]}_x"]["code0"]
        refd = (ref["rise"] + ref["fall"]) / 2
        for tag, name, kind, pin in duts():
            if kind != "delay":
                continue
            f = res[tag]
            short = name.split("__", 1)[1]
            if tag.startswith("o_"):
                area = L.build(name).width * T.HEIGHT
                a, b = f["code0"], f["top"]
                lines.append(f"| {short} | {area:.2f} | {a['rise']:.4f} / {b['rise']:.4f} | "
                             f"{a['fall']:.4f} / {b['fall']:.4f} | {a['energy']:.2f} / {b['energy']:.2f} | "
                             f"{(a['rise'] + a['fall']) / 2 / refd:.2f} / {(b['rise'] + b['fall']) / 2 / refd:.2f} |")
            else:
                w, h = hd[short]
                a = f["code0"]
                lines.append(f"| {short} (kit) | {w * h:.2f} | {a['rise']:.4f} | {a['fall']:.4f} | "
                             f"{a['energy']:.2f} | {(a['rise'] + a['fall']) / 2 / refd:.2f} |")
        lines.append("")
    lines += [f"![delay versus load]({out_png.name})", ""]
    lines += list(extra)
    text = "\n".join(lines)
    from ..files import write_text
    write_text(out_md, text)
    plot(results, out_png)
    return text


def plot(results: dict, png: Path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    pairs = [(o, kc, pin) for o, (kc, pin) in PAIRS.items() if L.lookup(o).kind == "logic"]
    fig, axes = plt.subplots(2, (len(pairs) + 1) // 2, figsize=(4 * ((len(pairs) + 1) // 2), 7.5))
    style = {0: "-", 1: "--"}
    for ax, (o, kc, pin) in zip(axes.flat, pairs):
        for ci, (cname, res) in enumerate(results.items()):
            for who, tag, col in (("redly", f"o_{o}", "tab:red"), ("hd", f"k_{kc}_{pin}", "tab:blue")):
                f = res[tag.lower()]
                x = [v * 1e3 for v in f["loads"]]
                ax.plot(x, [(a + b) / 2 for a, b in zip(f["rise"], f["fall"])], style[ci % 2],
                        color=col, label=f"{who} {cname.split('_')[0]}")
        ax.set_title(f"{o} vs hd {kc}")
        ax.set_xscale("log")
        ax.set_xlabel("load (fF)")
        ax.set_ylabel("delay, mean of rise and fall (ns)")
        ax.grid(True, which="both", alpha=0.3)
        ax.legend(fontsize=7)
    for ax in list(axes.flat)[len(pairs):]:
        ax.axis("off")
    fig.tight_layout()
    tmp = Path(png).with_suffix(".tmp.png")
    fig.savefig(tmp, dpi=80, metadata={"Software": None})
    Path(tmp).replace(png)
    plt.close(fig)


def run(out: Path, corner_names=("tt", "ss"), report_dir: Path = Path("reports")) -> str:
    from concurrent.futures import ThreadPoolExecutor
    from .run import ours as extract_ours
    out = Path(out)
    names = sorted({n for tag, n, kind, pin in duts()})
    mine = extract_ours(out, [n for n in names if n.startswith(T.LIB)])
    theirs = pex.extract(kit.HD_GDS, [n for n in names if n.startswith(HD)], out / "char" / "pex_hd", tag="hd")
    for p in theirs.values():
        p.write_text(pex.poly_resistors_as_r(p.read_text()))
    nets = {**mine, **theirs}
    corners = [C.get(c) for c in corner_names]
    with ThreadPoolExecutor(len(corners)) as ex:
        raws = list(ex.map(lambda c: bench(c, nets, out / "char"), corners))
    results = {c.name: measure(c, r) for c, r in zip(corners, raws)}
    from . import compare_seq
    seq = compare_seq.run(out, corner_names)
    return report(results, Path(report_dir) / "compare.md", Path(report_dir) / "compare_delay.png", extra=seq)
