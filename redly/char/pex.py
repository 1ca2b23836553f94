"""Parasitic extraction with Magic: R and C, for every simulation."""
from __future__ import annotations

import hashlib
import os
import shutil
from pathlib import Path

from .. import kit
from ..files import ROOT

CACHE = Path(os.environ.get("REDLY_CACHE", ROOT / "build" / ".cache")) / "pex"

PEX = """load {cell}
extract do resistance
extract all
ext2sim labels on
ext2sim
extresist tolerance 10
extresist all
ext2spice lvs
ext2spice cthresh 0
ext2spice extresist on
ext2spice -o {out}
"""


def extract(gds: Path, cells: list[str], outdir: Path, tag: str = "pex", jobs: int = 1) -> dict[str, Path]:
    """Extract `cells` from `gds`; returns the netlist of each.

    Each cell gets a Magic session and a folder of its own: in one session
    `extresist` leaves state behind, so a cell's network came out different
    depending on which cells were extracted before it (pulsegen_2: 303 or 344
    resistors), and the Liberty would depend on what else was asked for.
    Sessions run `jobs` at a time (each its own process).  Each finished
    netlist replaces the old one in one step, and is kept (build/.cache/pex)
    under a hash of the GDS file, the cell's name and this module's code."""
    import tempfile
    from concurrent.futures import ThreadPoolExecutor
    outdir = Path(outdir).resolve()
    outdir.mkdir(parents=True, exist_ok=True)

    gds_bytes = Path(gds).read_bytes()
    code = Path(__file__).read_bytes()

    def one(c):
        # one GDS, one cell, this extraction code: one netlist, whichever
        # check asks first (a CI run extracts the library for char, func and
        # resim alike)
        key = hashlib.sha256(gds_bytes + c.encode() + code).hexdigest()[:20]
        kept = CACHE / f"{c}.{key}.spice"
        path = outdir / f"{c}.spice"
        if kept.exists():
            shutil.copyfile(kept, path)
            return c, path
        work = Path(tempfile.mkdtemp(prefix=f"work_{c}_", dir=outdir))
        raw = work / f"{c}.spice"
        kit.magic(f"gds read {Path(gds).resolve()}\n" + PEX.format(cell=c, out=raw), work,
                  log=work / f"magic_{tag}.log")
        if not raw.exists():
            raise kit.ToolError(f"Magic wrote no parasitic netlist for {c}; see {work}")
        done = work / f"{c}.canonical"
        done.write_text(reduced(canonical(diodes_in_model_units(raw.read_text()))))
        CACHE.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(done, work / "kept")
        os.replace(work / "kept", kept)
        os.replace(done, path)
        shutil.rmtree(work)
        return c, path

    with ThreadPoolExecutor(max(1, jobs)) as ex:
        return dict(ex.map(one, cells))


def quantised(kind: str, value: str) -> str:
    """A parasitic value on a fixed quantum: 0.1 aF, or 4 significant digits of
    a resistance.  Magic sums a net's fragments in memory order, so the last
    printed digit of a value can change between two extractions of one layout
    (0.0391f against 0.03911f), far below anything the value means."""
    if kind == "C":
        num = float(value[:-1]) if value.endswith("f") else float(value) * 1e15
        return f"{round(num, 4):g}f"
    return f"{float(value):.4g}"


def canonical(text: str) -> str:
    """The same parasitic netlist whatever order Magic wrote it in.

    Magic numbers the pieces of a net (A.t3, Y.n1 ...) and orders elements
    by memory address, so two extractions of one layout differ in names and
    order, and ngspice's sums round differently.  Here every internal node
    is named by its net and its place in the network (colour refinement
    from the ports and net names), and the elements are sorted, so equal
    layouts give equal netlists and equal simulations.
    """
    import hashlib
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.strip())
    head = next(i for i, l in enumerate(lines) if l.lower().startswith(".subckt"))
    sub = lines[head].split()
    cell, ports = sub[1], sub[2:]
    elems = []
    for l in lines[head + 1:]:
        if not l or l.startswith("*") or l.lower().startswith(".ends"):
            continue
        f = l.split()
        kind = f[0][0].upper()
        if kind == "X":
            # terminals run up to the model name, the word before the first parameter
            k = next((i for i, w in enumerate(f) if "=" in w), len(f)) - 1
            nets = f[1:k]
            rest = " ".join(f[k:])
        elif kind in "RC":
            nets = f[1:3]
            rest = quantised(kind, " ".join(f[3:]))
        else:
            raise ValueError(f"unexpected element in extracted netlist: {l}")
        elems.append((kind, nets, rest))
    nodes = sorted({n for _, ns, _ in elems for n in ns} | set(ports))
    label = {n: (n if n in ports else "int:" + n.split(".")[0]) for n in nodes}
    touching = {n: [] for n in nodes}
    for e in elems:
        for i, n in enumerate(e[1]):
            touching[n].append((e, i))

    def h(s: str) -> str:
        return hashlib.sha1(s.encode()).hexdigest()[:16]

    def refine(label: dict) -> dict:
        # colour refinement: a node's label from its own and its elements' labels,
        # until the partition stops splitting
        for _ in range(len(nodes) + 1):
            new = {}
            for n in nodes:
                sig = []
                for (kind, ns, rest), i in touching[n]:
                    others = [label[m] for j, m in enumerate(ns) if j != i]
                    if kind in "RC":
                        i, others = 0, sorted(others)
                    sig.append(f"{kind}|{rest}|{i}|{'/'.join(others)}")
                new[n] = label[n] if n in ports else h(label[n] + "#" + "&".join(sorted(sig)))
            split = len(set(new.values())) > len(set(label.values()))
            label = new
            if not split:
                break
        return label

    label = refine(label)
    # nodes refinement cannot tell apart (the parallel fingers of a device, the
    # mirror halves of a rail) are told apart one at a time: whichever one is
    # picked, a symmetric network gives the same netlist, where picking by
    # Magic's names gave names, order and so the simulator's sums that changed
    # from one extraction to the next
    while True:
        groups = {}
        for n in nodes:
            if n not in ports:
                groups.setdefault(label[n], []).append(n)
        shared = sorted(lab for lab, ns in groups.items() if len(ns) > 1)
        if not shared:
            break
        pick = min(groups[shared[0]])
        label = dict(label, **{pick: h(label[pick] + "!")})
        label = refine(label)
    name = {}
    for base in sorted({n.split(".")[0] for n in nodes if n not in ports}):
        group = sorted((label[n], n) for n in nodes if n not in ports and n.split(".")[0] == base)
        for k, (_, n) in enumerate(group):
            name[n] = f"{base}.c{k}"
    name.update({p: p for p in ports})
    body = []
    for kind, ns, rest in elems:
        ms = [name[n] for n in ns]
        if kind in "RC":
            ms = sorted(ms)
        body.append((kind, " ".join(ms), rest))
    body.sort()
    count = {}
    out = [f"* {cell}: Magic parasitic extraction, canonical order (redly)",
           f".subckt {cell} {' '.join(ports)}"]
    for kind, ms, rest in body:
        count[kind] = count.get(kind, -1) + 1
        out.append(f"{kind}{count[kind]} {ms} {rest}")
    out += [".ends", ""]
    return "\n".join(out)


# A node of the RC network that no device touches is eliminated when its time
# constant (its capacitance over the conductance of its resistors) is under
# TAU_MAX: 10 fs, a thousandth of the fastest edge any bench times.  Most of
# Magic's nodes are such: a li1 or poly segment of 10-50 ohm carrying a
# fraction of a femtofarad.  Only nodes of up to three resistors go, so that
# no elimination adds elements.
TAU_MAX = 1e-14
MAX_DEGREE = 3


def reduced(text: str) -> str:
    """The canonical netlist with its quick internal nodes eliminated.

    TICER's time-constant rule (Sheehan, ICCAD 1999): a node whose time
    constant is far below every signal's is, at those frequencies, at the
    voltage its resistive neighbours set, so its star of resistors becomes
    the mesh between the neighbours (conductance g_i g_j / G) and each of
    its capacitors moves to the neighbours in proportion g_i / G.  DC
    resistances and the total capacitance of every net are kept exactly;
    the matrix loses about half its nodes (dlytrim3_1: 200 to 137), and a
    session a fifth of its time.  Elements keep their canonical names and
    order, so equal layouts still give equal netlists."""
    import itertools
    lines = text.splitlines()
    head = next(i for i, l in enumerate(lines) if l.lower().startswith(".subckt"))
    ports = set(lines[head].split()[2:])
    devices, res, cap = [], {}, {}
    for l in lines[head + 1:]:
        f = l.split()
        if not f or l.startswith("*") or l.lower().startswith(".ends"):
            continue
        if f[0][0] == "X":
            devices.append(l)
            k = next((i for i, w in enumerate(f) if "=" in w), len(f)) - 1
            ports |= set(f[1:k])           # a device's terminals stay: they are not RC nodes
        elif f[0][0] == "R":
            key = tuple(sorted(f[1:3]))
            res[key] = res.get(key, 0.0) + 1.0 / float(f[3])
        else:
            key = tuple(sorted(f[1:3]))
            cap[key] = cap.get(key, 0.0) + float(f[3].rstrip("f"))
    adj: dict = {}
    for a, b in res:
        adj.setdefault(a, set()).add(b)
        adj.setdefault(b, set()).add(a)

    def tau(n):
        g = sum(res[tuple(sorted((n, m)))] for m in sorted(adj[n]))
        return sum(v for k, v in cap.items() if n in k) * 1e-15 / g

    while True:
        # the fewest resistors first: a series chain collapses before its ends
        # gain the mesh of a junction
        todo = sorted((len(adj[n]), tau(n), n) for n in adj
                      if n not in ports and 0 < len(adj[n]) <= MAX_DEGREE and tau(n) < TAU_MAX)
        if not todo:
            break
        n = todo[0][2]
        # in name order: a sum's rounding must not follow the set's hash order
        g = {m: res.pop(tuple(sorted((n, m)))) for m in sorted(adj.pop(n))}
        for m in g:
            adj[m].discard(n)
        total = sum(g.values())
        for a, b in itertools.combinations(sorted(g), 2):
            key = (a, b)
            res[key] = res.get(key, 0.0) + g[a] * g[b] / total
            adj[a].add(b)
            adj[b].add(a)
        for key in [k for k in cap if n in k]:
            other = key[0] if key[1] == n else key[1]
            c = cap.pop(key)
            for m, gm in g.items():
                if m != other:
                    k2 = tuple(sorted((m, other)))
                    cap[k2] = cap.get(k2, 0.0) + c * gm / total
    out = lines[:head + 1] + devices
    out += [f"R{i} {a} {b} {quantised('R', repr(1.0 / v))}" for i, ((a, b), v) in enumerate(sorted(res.items()))]
    out += [f"C{i} {a} {b} {quantised('C', f'{v!r}f')}" for i, ((a, b), v) in enumerate(sorted(cap.items()))]
    return "\n".join(out + [".ends", ""])


def diodes_in_model_units(text: str) -> str:
    """Magic writes a junction diode's area and perimeter divided by the
    scale squared and by the scale (3.38e+11 for 0.338 um^2, with the kit's
    scale of 1e-6), as if ngspice scaled them back as it scales a MOSFET's
    W and L; it does not, and the kit's diode subcircuit takes um^2 and um.
    Here they are written in those units (measured: 0.437 A of reverse
    current at 1.6 V as Magic writes it, 6 pA in um^2)."""
    import re
    out = []
    for line in text.splitlines():
        f = line.split()
        if f and f[0].upper().startswith("X") and any(w.startswith("sky130_fd_pr__diode_") for w in f):
            line = re.sub(r"\barea=([\d.eE+-]+)", lambda m: f"area={float(m.group(1)) * 1e-12:.6g}", line)
            line = re.sub(r"\bperim=([\d.eE+-]+)", lambda m: f"perim={float(m.group(1)) * 1e-6:.6g}", line)
        out.append(line)
    return "\n".join(out) + "\n"


def poly_resistors_as_r(text: str) -> str:
    """The kit's tie cell on the comparison benches: its generic poly
    resistors as plain resistors of the typical poly sheet resistance (rp1
    in libs.tech/ngspice/r+c).  The combined library does have a
    sky130_fd_pr__res_generic_po subcircuit (with head resistance and
    temperature terms), and redly's conb_1 is simulated with it; this
    simpler form is what the comparison's kit figures were taken with."""
    import re
    src = (kit.TECH / "ngspice" / "r+c" / "res_typical__cap_typical.spice").read_text()
    rsh = float(re.search(r"rp1\s*=\s*([\d.]+)", src).group(1))
    out = []
    for line in text.splitlines():
        f = line.split()
        if f and f[0].upper().startswith("X") and "sky130_fd_pr__res_generic_po" in f:
            k = f.index("sky130_fd_pr__res_generic_po")
            par = dict(w.split("=") for w in f[k + 1:])
            r = rsh * float(par["l"]) / float(par["w"])
            line = f"Rpoly{f[0][1:]} {' '.join(f[1:k])} {r:.6g}"
        out.append(line)
    return "\n".join(out) + "\n"
