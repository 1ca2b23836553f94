"""Synthesis onto redly cells with the platform's own files: RTL latches map
onto the pulsed latch through the LATCH_MAP_FILE, with PN the complement of
P made by an inverter cell."""
import itertools
import os
import re
import subprocess
from pathlib import Path

import pytest

from redly.checks import synth as S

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
            re.finditer(r"redly_sc7__(?:clk)?inv_\d+ \S+ \(\s*\.A\(([^)]+)\),\s*\.Y\(([^)]+)\)", net)}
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


# --- redly/checks/synth.py: mapping onto redly cells, proved equal to the RTL ---------
# REDLY_LIBERTY points these at another tt Liberty (a fresh characterisation in a
# folder of its own) instead of the committed one
SYNTH_LIB = Path(os.environ.get("REDLY_LIBERTY", LIB))
MODELS = ROOT / "build" / "lib" / "redly_sc7.v"
ADDER = [S.CASES / "adder8.v"]
INSTANCE = re.compile(r"^  (\S+) (\S+) \((.*?)\);", re.M | re.S)


@pytest.fixture(scope="module")
def adder8(tmp_path_factory):
    assert MODELS.exists(), "needs the built library: make lib"
    return S.synthesize(ADDER, "adder8", SYNTH_LIB, tmp_path_factory.mktemp("adder8"))


def test_adder8_maps_onto_redly_cells_alone_and_is_proven_equal(adder8, tmp_path):
    net = adder8.netlist.read_text()
    types = {m.group(1) for m in INSTANCE.finditer(net)}
    assert types and all(t.startswith("redly_sc7__") for t in types), types
    assert "sky130_fd_sc" not in net and not adder8.internal and set(adder8.cells) == types
    # Yosys writes a cell of its own as an expression, not an instance
    assert not re.search(r"^\s*assign .*[&|^~?]", net, re.M)
    assert S.equivalent(ADDER, "adder8", adder8.netlist, MODELS, tmp_path).startswith("proven")


# every one of the 2^17 input vectors through Icarus, against a + b + cin itself
BENCH = """module bench;
  reg [7:0] a, b; reg cin; wire [7:0] sum; wire cout;
  integer k, bad;
  adder8 dut (.a(a), .b(b), .cin(cin), .sum(sum), .cout(cout));
  initial begin
    bad = 0;
    for (k = 0; k < (1 << 17); k = k + 1) begin
      {cin, b, a} = k; #1;
      if ({cout, sum} !== a + b + cin) bad = bad + 1;
    end
    $display("MISMATCHES %0d", bad);
  end
endmodule
"""


def _mismatches(netlist: Path, tmp_path: Path) -> int:
    (tmp_path / "bench.v").write_text(BENCH)
    exe = tmp_path / "bench.vvp"
    p = _tool(["iverilog", "-o", str(exe), str(tmp_path / "bench.v"), str(netlist), str(MODELS)], tmp_path)
    assert p.returncode == 0, p.stderr[-1500:]
    p = _tool(["vvp", "-n", str(exe)], tmp_path)
    return int(re.search(r"MISMATCHES (\d+)", p.stdout).group(1))


def _functions() -> dict[str, tuple[list[str], str]]:
    """{cell: (inputs, output expression)} of the one-output cells of the library's Verilog."""
    out = {}
    for name, body in re.findall(r"^module (\w+) \((.*?)^endmodule", MODELS.read_text(), re.M | re.S):
        assigns = re.findall(r"^\s*assign \w+ = (.*);", body, re.M)
        if len(assigns) == 1:
            out[name] = (re.findall(r"^\s*input\s+(\w+);", body, re.M), assigns[0])
    return out


def _differs(inputs: list[str], expr: str, p: str, q: str) -> bool:
    """Does the function change when the nets on inputs p and q trade places?"""
    def f(v):
        return eval(expr, {}, v) & 1
    for bits in itertools.product((0, 1), repeat=len(inputs)):
        v = dict(zip(inputs, bits))
        if f(v) != f({**v, p: v[q], q: v[p]}):
            return True
    return False


def _swaps(net: str):
    """Candidate planted faults, as ((instance, pin), (instance, pin)) whose nets
    trade places: first two inputs of one cell whose swap changes the cell;
    then, for netlists of symmetric cells only, the same input of two cells of
    one type, both on different primary inputs (so no loop can form)."""
    funcs = _functions()
    insts = [(m.group(1), m.group(2), dict(re.findall(r"\.(\w+)\(([^()]*)\)", m.group(3))))
             for m in INSTANCE.finditer(net)]
    for cell, name, pins in insts:
        inputs, expr = funcs[cell]
        for p, q in itertools.combinations(inputs, 2):
            if pins[p] != pins[q] and _differs(inputs, expr, p, q):
                yield (name, p), (name, q)
    primary = re.compile(r"^(a|b)\[\d\]$|^cin$")
    for (c1, n1, p1), (c2, n2, p2) in itertools.combinations(insts, 2):
        for pin in funcs[c1][0] if c1 == c2 else ():
            if p1[pin] != p2[pin] and primary.match(p1[pin]) and primary.match(p2[pin]):
                yield (n1, pin), (n2, pin)


def _swap(net: str, one: tuple[str, str], two: tuple[str, str]) -> str:
    """The netlist text with the nets on two instance pins traded."""
    def conn(inst, pin):
        m = re.search(rf"^  \S+ {re.escape(inst)} \((.*?)\);", net, re.M | re.S)
        c = re.search(rf"\.{pin}\(([^()]*)\)", m.group(1))
        return m.start(1) + c.start(1), m.start(1) + c.end(1), c.group(1)
    (s1, e1, n1), (s2, e2, n2) = sorted([conn(*one), conn(*two)])
    return net[:s1] + n2 + net[e1:s2] + n1 + net[e2:]


def test_adder8_netlist_adds_every_vector_in_icarus(adder8, tmp_path):
    """The formal proof's verdict, seen again by simulation: all 131072 sums right."""
    assert _mismatches(adder8.netlist, tmp_path) == 0


def test_equivalence_fails_when_two_inputs_are_swapped(adder8, tmp_path):
    """The planted fault: two input nets traded (within one cell when a cell
    of the netlist is not symmetric in two inputs; adder8 may map onto xnor2
    and maj3 alone, where no such swap changes anything, and then between two
    cells); Icarus shows the sums go wrong, and the equivalence check fails."""
    net = adder8.netlist.read_text()
    for one, two in _swaps(net):
        bad = tmp_path / "adder8_swapped.v"
        bad.write_text(_swap(net, one, two))
        wrong = _mismatches(bad, tmp_path)
        if wrong:
            break
    else:
        raise AssertionError(f"no swap of two inputs changes adder8 ({sorted(adder8.cells)})")
    print(f"planted: {one} <-> {two}: {wrong} of 131072 sums wrong in Icarus")
    with pytest.raises(S.NotEquivalent, match="NOT proven"):
        S.equivalent(ADDER, "adder8", bad, MODELS, tmp_path / "eq")
