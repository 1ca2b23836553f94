"""Where the kit and the tools are, and how we call them: the one place for
$PDK_ROOT paths and tool command lines."""
from __future__ import annotations

import os
import shutil
import subprocess
from pathlib import Path

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
PDK = os.environ.get("PDK", "sky130A")
if PDK != "sky130A":
    raise SystemExit(f"redly draws for sky130A only (PDK={PDK})")
TECH = PDK_ROOT / PDK / "libs.tech"
REF = PDK_ROOT / PDK / "libs.ref"
MAGICRC = TECH / "magic" / "sky130A.magicrc"
KLAYOUT_DRC = TECH / "klayout" / "drc" / "sky130A_mr.drc"
NETGEN_SETUP = TECH / "netgen" / "sky130A_setup.tcl"
SPICE_LIB = TECH / "combined" / "sky130.lib.spice"
SPINIT = TECH / "ngspice" / "spinit"
HD = REF / "sky130_fd_sc_hd"
HD_GDS = HD / "gds" / "sky130_fd_sc_hd.gds"
HD_LEF = HD / "lef" / "sky130_fd_sc_hd.lef"
HD_CDL = HD / "cdl" / "sky130_fd_sc_hd.cdl"
FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))


class ToolError(RuntimeError):
    pass


def need(tool: str) -> str:
    path = shutil.which(tool)
    if path is None:
        raise ToolError(f"{tool} is not on PATH; redly needs it for this step")
    return path


def need_kit():
    for p in (MAGICRC, KLAYOUT_DRC, NETGEN_SETUP, SPICE_LIB):
        if not p.exists():
            raise ToolError(f"kit file {p} is missing (is PDK_ROOT={PDK_ROOT} right?)")


def run(cmd: list, cwd: Path, stdin: str | None = None, timeout: int = 3600,
        log: Path | None = None) -> str:
    # one thread per tool: ngspice's OpenMP device loop sums in a varying order,
    # which would make characterisation results differ from run to run
    env = dict(os.environ, PDK_ROOT=str(PDK_ROOT), PDK=PDK, OMP_NUM_THREADS="1",
               OMP_WAIT_POLICY="passive")
    p = subprocess.run(cmd, cwd=cwd, input=stdin, text=True, capture_output=True,
                       timeout=timeout, env=env)
    out = p.stdout + p.stderr
    if log is not None:
        Path(log).write_text(out)
    if p.returncode != 0:
        raise ToolError(f"{cmd[0]} failed ({p.returncode}) in {cwd}:\n{out[-3000:]}")
    return out


def magic(script: str, cwd: Path, log: Path | None = None, timeout: int = 3600) -> str:
    """Run a Magic Tcl script in batch with the kit's rc file."""
    need("magic")
    need_kit()
    cwd = Path(cwd).resolve()
    return run(["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC)], cwd,
               stdin=script + "\nquit -noprompt\n", log=log, timeout=timeout)


def klayout_drc(gds: Path, top: str, report: Path, threads: int = 1) -> int:
    """The kit's KLayout deck with front and back end rules on; returns the
    number of violations in the report."""
    need("klayout")
    need_kit()
    gds, report = Path(gds).resolve(), Path(report).resolve()
    run(["klayout", "-b", "-r", str(KLAYOUT_DRC), "-rd", f"input={gds}",
         "-rd", f"top_cell={top}", "-rd", f"report={report}", "-rd", "feol=true",
         "-rd", "beol=true", "-rd", "offgrid=true", "-rd", f"thr={threads}"],
        Path(report).parent, log=Path(report).with_suffix(".log"))
    return Path(report).read_text().count("<item>")


def netgen_lvs(layout_spice: Path, layout_cell: str, ref_spice: Path, ref_cell: str,
               out: Path) -> str:
    need("netgen")
    need_kit()
    layout_spice, ref_spice, out = (Path(p).resolve() for p in (layout_spice, ref_spice, out))
    return run(["netgen", "-batch", "lvs", f"{layout_spice} {layout_cell}",
                f"{ref_spice} {ref_cell}", str(NETGEN_SETUP), str(out)],
               Path(out).parent, log=Path(out).with_suffix(".log"))


def orfs(targets: list[str], variables: dict, log: Path, timeout: int = 3600) -> str:
    """OpenROAD-flow-scripts where it lies ($FLOW_HOME), on our platform and
    design config; every result goes under variables['WORK_HOME']."""
    for tool in ("openroad", "yosys", "klayout", "make"):
        need(tool)
    if not (FLOW_HOME / "Makefile").exists():
        raise ToolError(f"OpenROAD-flow-scripts not found at FLOW_HOME={FLOW_HOME}")
    args = ["make", "-C", str(FLOW_HOME)] + [f"{k}={v}" for k, v in variables.items()] + targets
    return run(args, FLOW_HOME, timeout=timeout, log=log)


def sta(tcl: Path, cwd: Path, log: Path | None = None) -> str:
    need("sta")
    return run(["sta", "-no_init", "-exit", str(Path(tcl).resolve())], cwd, log=log)


def openroad(tcl: Path, cwd: Path, log: Path | None = None) -> str:
    need("openroad")
    return run(["openroad", "-no_init", "-no_splash", "-exit", str(Path(tcl).resolve())], cwd, log=log)


def netgen_block_lvs(layout_spice: Path, cell: str, ref_cdl: Path, ref_verilog: Path, out: Path) -> str:
    """netgen LVS of a block: the layout's SPICE against a structural Verilog
    netlist whose cells are defined in a CDL file."""
    need("netgen")
    need_kit()
    layout_spice, ref_cdl, ref_verilog, out = (Path(p).resolve() for p in (layout_spice, ref_cdl, ref_verilog, out))
    tcl = out.with_suffix(".tcl")
    tcl.write_text(f"set c1 [readnet spice {layout_spice}]\n"
                   f"set c2 [readnet spice {ref_cdl}]\n"
                   f"readnet verilog {ref_verilog} $c2\n"
                   f"lvs \"$c1 {cell}\" \"$c2 {cell}\" {NETGEN_SETUP} {out}\n")
    return run(["netgen", "-batch", "source", str(tcl)], out.parent, log=out.with_suffix(".log"))


# --- SPICE models -------------------------------------------------------------------
import re as _re
import threading as _threading

_MODELS_LOCK = _threading.Lock()
DEVICE = _re.compile(r"sky130_fd_pr__\w+")


def devices_in(netlists) -> dict[str, set[tuple[float, float]]]:
    """The kit devices a set of netlists instantiate, each with the (W, L)
    pairs (um) of its instances."""
    found: dict[str, set] = {}
    for n in netlists:
        for line in Path(n).read_text().splitlines():
            for dev in DEVICE.findall(line):
                w = _re.search(r"\bw=([\d.eE+-]+)", line)
                l = _re.search(r"\bl=([\d.eE+-]+)", line)
                sizes = found.setdefault(dev, set())
                if w and l:
                    sizes.add((float(w.group(1)), float(l.group(1))))
    return found


_BIN = {k: _re.compile(rf"\b{k}\s*=\s*([\d.eE+-]+)", _re.I) for k in ("lmin", "lmax", "wmin", "wmax")}


def _bin_used(model: str, sizes: set) -> bool:
    """Does a binned .model card cover any (W, L) of `sizes` (um; the kit's
    scale is 1u)?  A card without bin limits, or a device whose sizes we do
    not know, is always kept."""
    lim = {k: r.search(model) for k, r in _BIN.items()}
    if not sizes or not all(lim.values()):
        return True
    lo_l, hi_l, lo_w, hi_w = (float(lim[k].group(1)) * 1e6 for k in ("lmin", "lmax", "wmin", "wmax"))
    e = 1e-9
    return any(lo_l - e <= l <= hi_l + e and lo_w - e <= w <= hi_w + e for w, l in sizes)


def _statements(path: Path):
    """The lines of a SPICE file with its continuation lines joined, includes
    followed where they are (relative to the including file)."""
    lines = Path(path).read_text(errors="replace").splitlines()
    stmt = None
    for raw in lines + ["* end"]:
        if not raw.strip() or (raw.lstrip().startswith("*") and raw != "* end"):
            continue      # a comment may stand between a statement and its continuations
        if raw.startswith("+") and stmt is not None:
            stmt += "\n" + raw
            continue
        if stmt is not None:
            m = _re.match(r'\s*\.include\s+"?([^"\s]+)"?', stmt, _re.I)
            if m:
                yield from _statements((Path(path).parent / m.group(1)).resolve())
            else:
                yield stmt
        stmt = raw


def _section(section: str) -> list[str]:
    text = SPICE_LIB.read_text()
    m = _re.search(rf"^\.lib\s+{_re.escape(section)}\s*$(.*?)^\.endl\s+{_re.escape(section)}",
                   text, _re.M | _re.S)
    if not m:
        raise ToolError(f"{SPICE_LIB} has no section {section!r}")
    return m.group(1).splitlines()


def model_text(section: str, devices: dict[str, set]) -> str:
    """The section `section` of the combined library with every include
    followed and only what our devices use kept: every .param, each .subckt
    or top-level .model of a device in `devices`, and of a binned device only
    the bins that hold one of its (W, L) pairs.  ngspice spent about 3 s per
    session reading the whole library, and a fifth of a second reading all
    bins of our devices on every `reset`; what it simulates is the same text,
    since an instance only ever uses the bin its W and L fall in (a size no
    kept bin covers fails in ngspice, "could not find a valid modelname")."""
    out, keep, depth, sub = [], True, 0, None
    for line in _section(section):
        m = _re.match(r'\s*\.include\s+"?([^"\s]+)"?', line, _re.I)
        stmts = _statements((SPICE_LIB.parent / m.group(1)).resolve()) if m else [line]
        for st in stmts:
            head = st.lstrip().lower()
            if head.startswith("*") or not head:
                continue
            if head.startswith(".subckt"):
                depth += 1
                if depth == 1:
                    sub = st.split()[1]
                    keep = sub in devices
            elif head.startswith(".model") and depth == 0:
                name = st.split()[1]
                base = _re.sub(r"(__model)?\.\d+$", "", name)
                if name.startswith("sky130_fd_pr__") and base not in devices:
                    continue
            elif head.startswith(".model") and depth == 1 and keep and not _bin_used(st, devices[sub]):
                continue
            if keep or depth == 0:
                out.append(st)
            if head.startswith(".ends"):
                depth -= 1
                if depth == 0:
                    keep = True
    sizes = "; ".join(f"{d} {' '.join(f'{w:g}/{l:g}' for w, l in sorted(s))}" for d, s in sorted(devices.items()))
    return f"* {SPICE_LIB} section {section}, devices (W/L um) {sizes}\n" + "\n".join(out) + "\n"


def spice_models(section: str, devices: dict[str, set], folder: Path) -> Path:
    """A file holding `model_text` in `folder`, written once (kept if equal)."""
    import hashlib
    key = hashlib.sha1(f"{section} {sorted((d, sorted(s)) for d, s in devices.items())}".encode()).hexdigest()[:10]
    path = Path(folder) / f"sky130_{section}_{key}.spice"
    with _MODELS_LOCK:
        if not path.exists():
            path.parent.mkdir(parents=True, exist_ok=True)
            tmp = path.with_suffix(".tmp")
            tmp.write_text(model_text(section, devices))
            tmp.replace(path)
    return path


def ngspice(deck: Path, timeout: int = 3600) -> str:
    need("ngspice")
    need_kit()
    deck = Path(deck).resolve()
    d = deck.parent
    # ngspice sets its own OpenMP thread count (2 unless num_threads says
    # otherwise), overriding OMP_NUM_THREADS: a second thread spins beside each
    # session, which on two cores starved the other sessions tenfold, and it
    # sums device currents in a varying order
    rc = d / ".spiceinit"
    text = SPINIT.read_text() + "set num_threads=1\n"
    if not rc.exists() or rc.read_text() != text:
        rc.write_text(text)
    return run(["ngspice", "-b", str(deck)], d, timeout=timeout)
