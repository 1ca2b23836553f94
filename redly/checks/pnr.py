"""`make pnr`: the block redly_pipeline through OpenROAD-flow-scripts on our
platform (flow/platform/redly_sc7), then the checks a tape-out would make on
the routed result: OpenSTA at tt, ss and ff with the pulsed latches timed against
their pulse, the router's DRC count, Magic drc(full) and the kit's KLayout
deck on the merged GDS, and netgen LVS of the extracted merged layout against
the routed netlist over our hand-written cell CDL."""
from __future__ import annotations

import json
import re
import shutil
import sys
import time
from collections import Counter
from pathlib import Path

from .. import kit, template as T
from ..files import publish
from ..char import corners as C
from ..files import liberty_path
from . import drc, lvs

ROOT = Path(__file__).resolve().parents[2]
DESIGN = "redly_pipeline"
DESIGN_CONFIG = ROOT / "flow" / "designs" / DESIGN / "config.mk"
CASES = ROOT / "tests" / "cases"


def _say(msg: str):
    print(f"[pnr] {msg}", file=sys.stderr, flush=True)


def reference_cdl(path: Path) -> Path:
    """Every cell's hand-written CDL in one file: the cells of the reference
    for the block LVS."""
    parts = sorted(CASES.glob(f"{T.LIB}__*.cdl")) + [CASES / "block" / "cells_physical.cdl"]
    path.write_text("".join(p.read_text().rstrip() + "\n\n" for p in parts))
    return path


def flow(out: Path, work: Path) -> Path:
    """Run the flow from a clean work area; returns its results folder."""
    lib = out / "lib"
    for need in (lib / f"{T.LIB}.gds", lib / f"{T.LIB}.lef", liberty_path(C.get("tt"))):
        if not need.exists():
            raise kit.ToolError(f"{need} is missing: run 'make' (and 'make char' for Liberty) first")
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    reference_cdl(work / "cells_ref.cdl")
    variables = {"DESIGN_CONFIG": DESIGN_CONFIG, "WORK_HOME": work, "REDLY_ROOT": ROOT,
                 "REDLY_BUILD": out, "NUM_CORES": 2}
    results = work / "results" / "redly_sc7" / DESIGN / "base"
    _say("OpenROAD-flow-scripts: floorplan, place, CTS, route, final GDS")
    kit.orfs(["finish"], variables, log=work / "orfs.log")
    return results


def sta(results: Path, work: Path) -> dict:
    """Worst setup and hold slack per corner from the routed netlist and its
    extracted parasitics; latches are checked by OpenSTA as latches (setup to
    the closing edge of P, with time borrowing)."""
    res = {}
    work.mkdir(parents=True, exist_ok=True)
    for cn in ("tt", "ss", "ff"):
        corner = C.get(cn)
        tcl = work / f"sta_{cn}.tcl"
        tcl.write_text(
            f"read_liberty {liberty_path(corner)}\n"
            f"read_verilog {results / '6_final.v'}\nlink_design {DESIGN}\n"
            f"read_sdc {results / '6_final.sdc'}\n"
            f"read_spef {results / '6_final.spef'}\n"
            "set_propagated_clock [all_clocks]\n"
            "report_clock_properties\n"
            "report_checks -path_delay max -format full_clock_expanded -digits 3\n"
            "report_checks -path_delay min -format full_clock_expanded -digits 3\n"
            "report_checks -path_delay max -to [get_pins -hier */D] -digits 3\n"
            "puts \"WORST_SETUP [sta::format_time [sta::worst_slack_cmd max] 4]\"\n"
            "puts \"WORST_HOLD [sta::format_time [sta::worst_slack_cmd min] 4]\"\n"
            "puts \"TNS [sta::format_time [sta::total_negative_slack_cmd max] 4]\"\n")
        text = kit.sta(tcl, work, log=work / f"sta_{cn}.log")
        setup = re.search(r"^WORST_SETUP (\S+)", text, re.M)
        hold = re.search(r"^WORST_HOLD (\S+)", text, re.M)
        warn = [l for l in text.splitlines() if re.search(r"^(Warning|Error)", l)]
        latch = "time borrowed" in text.lower() or re.search(r"plat_\d+ .*\(closing edge|/D \(redly_sc7__plat", text)
        res[cn] = {"setup": float(setup.group(1)) if setup else None,
                   "hold": float(hold.group(1)) if hold else None,
                   "warnings": warn, "latch_paths": bool(latch), "log": work / f"sta_{cn}.log"}
    return res


def router_drc(results: Path, reports: Path) -> int:
    rpt = reports / "5_route_drc.rpt"
    if not rpt.exists():
        raise kit.ToolError(f"the router wrote no DRC report ({rpt})")
    return rpt.read_text().count("violation type")


def block_lvs(results: Path, work: Path) -> tuple[bool, str]:
    """Magic extracts the merged GDS hierarchically; netgen compares it with
    the routed netlist, written by OpenROAD with its power connections, over
    the hand-written cell CDL."""
    work.mkdir(parents=True, exist_ok=True)
    gds = results / "6_final.gds"
    kit.magic("\n".join([f"gds read {gds.resolve()}", f"load {DESIGN}", "extract all",
                         "ext2spice lvs", f"ext2spice -o {DESIGN}.spice"]),
              work, log=work / "magic_extract.log")
    routed = work / f"{DESIGN}_pwr.v"
    tcl = work / "write_pwr.tcl"
    tcl.write_text(f"read_db {results / '6_final.odb'}\nwrite_verilog -include_pwr_gnd {routed}\n")
    kit.openroad(tcl, work, log=work / "write_pwr.log")
    text = kit.netgen_block_lvs(work / f"{DESIGN}.spice", DESIGN, work.parent / "cells_ref.cdl",
                                routed, work / "netgen.out")
    return lvs.verdict(Path(work / "netgen.out").read_text())


def metrics(results: Path, work: Path) -> dict:
    logs = work / "logs" / "redly_sc7" / DESIGN / "base"
    rep = work / "reports" / "redly_sc7" / DESIGN / "base"
    m = {}
    for js in sorted(logs.glob("*.json")):
        try:
            m.update(json.loads(js.read_text()))
        except ValueError:
            pass
    # from the DEF, which keeps the taps and fills that the Verilog leaves out
    cells = Counter(re.findall(rf"^\s*- \S+ ({T.LIB}__\w+)", (results / "6_final.def").read_text(), re.M))
    return {"metrics": m, "cells": cells, "reports": rep}


def run(out: Path, report: Path | None = None) -> bool:
    t0 = time.time()
    out = Path(out).resolve()
    work = out / "pnr"
    results = flow(out, work)
    t_flow = time.time() - t0
    info = metrics(results, work)
    m = info["metrics"]
    _say("OpenSTA at tt, ss and ff")
    timing = sta(results, work / "sta")
    n_route = router_drc(results, info["reports"])
    _say("Magic drc(full) and the kit's KLayout deck on the merged GDS")
    gds = results / "6_final.gds"
    dwork = work / "drc"
    dwork.mkdir(parents=True, exist_ok=True)
    counts, whys = drc.magic_drc(gds, [DESIGN], dwork)
    n_kl = kit.klayout_drc(gds, DESIGN, dwork / "klayout.lyrdb", threads=2)
    _say("netgen LVS of the extracted merged GDS against the routed netlist")
    lvs_ok, lvs_why = block_lvs(results, work / "lvs")
    elapsed = time.time() - t0

    def g(*keys):
        for k in keys:
            if k in m:
                return m[k]
        return None

    area = g("finish__design__core__area", "detailedroute__design__core__area")
    die = g("finish__design__die__area")
    util = g("finish__design__instance__utilization", "detailedroute__design__instance__utilization")
    sta_ok = all(t["setup"] is not None and t["setup"] >= 0 and t["hold"] is not None and t["hold"] >= 0
                 and not t["warnings"] and t["latch_paths"] for t in timing.values())
    ok = n_route == 0 and counts[DESIGN] == 0 and n_kl == 0 and lvs_ok and sta_ok
    lines = [f"# Block {DESIGN} on redly_sc7 (OpenROAD-flow-scripts, make pnr)", "",
             f"- flow (floorplan to final GDS): {t_flow:.0f} s; all of make pnr with checks: {elapsed:.0f} s",
             f"- die area {die} um^2, core area {area} um^2, utilisation {util}",
             f"- router DRC violations: {n_route}",
             f"- merged GDS: Magic drc(full) {counts[DESIGN]} errors, KLayout sky130A_mr.drc {n_kl} errors",
             f"- LVS (Magic extraction vs routed netlist + hand-written cell CDL): {lvs_why}", "",
             "| corner | worst setup slack (ns) | worst hold slack (ns) | latch paths timed | STA warnings |",
             "|---|---|---|---|---|"]
    for cn, t in timing.items():
        lines.append(f"| {C.get(cn).name} | {t['setup']} | {t['hold']} | {'yes' if t['latch_paths'] else 'NO'} "
                     f"| {len(t['warnings'])} |")
    lines += ["", "| cell | count |", "|---|---|"]
    lines += [f"| {c.split('__')[1]} | {n} |" for c, n in sorted(info["cells"].items())]
    lines += [f"| total | {sum(info['cells'].values())} |", ""]
    for cn, t in timing.items():
        lines += [f"    {cn}: {w}" for w in t["warnings"][:10]]
    for top, n, why in whys[:20]:
        lines.append(f"    magic {n} x {why}")
    lines += ["", "result: " + ("clean" if ok else "FAILURES")]
    publish(lines, report)
    return ok
