"""Synthesis onto redly cells with the platform's own files: RTL latches map
onto the pulsed latch through the LATCH_MAP_FILE, with PN the complement of
P made by an inverter cell."""
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
LIB = ROOT / "lib" / "redly_sc7__tt_025C_1v80.lib"
MAP = ROOT / "flow" / "platform" / "redly_sc7" / "cells_latch.v"
RTL = ROOT / "tests" / "cases" / "synth" / "latches.v"


def synth(tmp_path, latch_map: Path | None, expect_ok: bool = True) -> str:
    out = tmp_path / "netlist.v"
    steps = [f"read_liberty -lib {LIB}", f"read_verilog {RTL}", "synth -top latches"]
    if latch_map:
        steps.append(f"techmap -map {latch_map}")
    steps += [f"dfflibmap -liberty {LIB}", "opt", f"abc -liberty {LIB}", "opt_clean -purge",
              f"stat -liberty {LIB}", f"write_verilog -noattr {out}"]
    p = subprocess.run(["yosys", "-q", "-p", "; ".join(steps)], cwd=tmp_path, capture_output=True, text=True,
                       env={"PATH": "/usr/local/bin:/usr/bin:/bin", "TMPDIR": "/tmp", "TERM": "xterm"})
    if not expect_ok:
        assert p.returncode != 0
        return p.stderr
    assert p.returncode == 0, p.stderr[-2000:]
    return out.read_text()


def test_rtl_latches_map_onto_plat_with_an_inverted_pn(tmp_path):
    net = synth(tmp_path, MAP)
    plats = re.findall(r"redly_sc7__plat_1 \S+ \((.*?)\);", net, re.S)
    assert len(plats) == 5
    assert "$_DLATCH" not in net and "\\$_NOT_" not in net
    invs = {m.group(2): m.group(1) for m in
            re.finditer(r"redly_sc7__inv_\d+ \S+ \(\s*\.A\(([^)]+)\),\s*\.Y\(([^)]+)\)", net)}
    for conns in plats:
        c = dict(re.findall(r"\.(\w+)\(([^)]+)\)", conns))
        # PN is an inverter's output whose input is P, or P is the inverted PN
        assert invs.get(c["PN"].strip()) == c["P"].strip() or invs.get(c["P"].strip()) == c["PN"].strip(), c


def test_without_the_map_dfflibmap_refuses_the_latches(tmp_path):
    err = synth(tmp_path, None, expect_ok=False)
    assert "D latches are not supported" in err


def _tool(cmd: list, cwd: Path) -> subprocess.CompletedProcess:
    return subprocess.run(cmd, cwd=cwd, capture_output=True, text=True,
                          env={"PATH": "/usr/local/bin:/usr/bin:/bin", "TMPDIR": "/tmp", "TERM": "xterm"})


def test_every_liberty_file_reads_in_yosys_as_cells(tmp_path):
    """read_liberty without -lib builds every cell's function (the pulse
    generator's as the one-shot flop it is), not only blackboxes."""
    for lib in sorted((ROOT / "lib").glob("*.lib")):
        p = _tool(["yosys", "-q", "-p", f"read_liberty {lib}"], tmp_path)
        assert p.returncode == 0, f"{lib.name}: {p.stderr[-1500:]}"


def test_library_verilog_reads_in_yosys_and_lints_clean_in_verilator(tmp_path):
    """The built library Verilog (make lib) reads in Yosys, and every cell
    lints without a warning in Verilator; the only pragmas are the kit's
    kind (SPECIFYIGN around specify blocks, LATCH around a latch)."""
    lib = ROOT / "build" / "lib" / "redly_sc7.v"
    assert lib.exists(), "needs the built library: make lib"
    p = _tool(["yosys", "-q", "-p", f"read_verilog {lib}"], tmp_path)
    assert p.returncode == 0, p.stderr[-1500:]
    text = lib.read_text()
    assert set(re.findall(r"lint_off (\w+)", text)) <= {"SPECIFYIGN", "LATCH"}
    for module in re.findall(r"^module (\w+)", text, re.M):
        p = _tool(["verilator", "--lint-only", "--top-module", module, str(lib)], tmp_path)
        assert p.returncode == 0 and "%Warning" not in p.stderr, f"{module}: {p.stderr[-1500:]}"
