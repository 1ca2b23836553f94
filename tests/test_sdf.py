"""SDF simulation: OpenSTA writes the SDF of a pulse generator at ss from our
Liberty; with it (made ready for Icarus by views/sdf.py) the library's
Verilog model pulses with the ss opening and closing edges of the code in
force, which differ from the tt delays the model carries unannotated; an
unknown trim pin gives an unknown pulse."""
import re
import subprocess
from pathlib import Path

import pytest

from redly.views import liberty, sdf

ROOT = Path(__file__).resolve().parents[1]
LIB = ROOT / "build" / "lib" / "redly_sc7.v"
GEN = "redly_sc7__pulsegen_2"
LOAD_P, LOAD_PN = 0.020, 0.046        # pF on P and PN: about pulsegen_2's ten latches and wire

TOP = f"""module top (input clk, input t0, input t1, output p, output pn);
  {GEN} g (.CLK(clk), .T0(t0), .T1(t1), .P(p), .PN(pn));
endmodule
"""

TB = """`timescale 1ns/1ps
module tb;
  reg clk = 0, t0 = T0, t1 = T1; wire p, pn;
  top dut (.clk(clk), .t0(t0), .t1(t1), .p(p), .pn(pn));
  real t_clk;
`ifdef SDF
  initial $sdf_annotate(`SDF, dut);
`endif
  always @(posedge clk) t_clk = $realtime;
  always @(p) if ($realtime > 2.9) $display("@@ P %b %0.4f", p, $realtime - t_clk);
  always @(pn) if ($realtime > 2.9) $display("@@ PN %b %0.4f", pn, $realtime - t_clk);
  // the first edge after the outputs have left their unknown start (paths up to ~1.1 ns at ss)
  initial begin #3 clk = 1; #0.3 $display("@@ mid %b %b", p, pn); #1.7 clk = 0; #2 $finish; end
endmodule
"""


def run(tmp: Path, code, sdf_file: Path | None = None) -> dict:
    t0, t1 = ("1'bx", "1'b0") if code is None else (f"1'b{code & 1}", f"1'b{code >> 1}")
    (tmp / "top.v").write_text(TOP)
    (tmp / "tb.v").write_text(TB.replace("T0", t0).replace("T1", t1))
    defs = [f'-DSDF="{sdf_file}"'] if sdf_file else []
    subprocess.run(["iverilog", "-gspecify", *defs, "-o", "sim", "tb.v", "top.v", str(LIB)], cwd=tmp,
                   check=True, capture_output=True)
    out = subprocess.run(["vvp", "-n", "sim"], cwd=tmp, check=True, capture_output=True, text=True).stdout
    got = {(m.group(1), m.group(2)): float(m.group(3)) for m in re.finditer(r"^@@ (\w+) (\w) ([\d.]+)$", out, re.M)}
    m = re.search(r"^@@ mid (\w) (\w)$", out, re.M)
    got["mid"] = m.groups() if m else None
    return got


def ss_sdf(tmp: Path, code: int) -> Path:
    lib = ROOT / "lib" / "redly_sc7__ss_100C_1v60.lib"
    (tmp / "top.v").write_text(TOP)
    (tmp / "sdf.tcl").write_text(
        f"read_liberty {lib}\nread_verilog top.v\nlink_design top\n"
        "create_clock -name clk -period 10 [get_ports clk]\nset_input_transition 0.05 [all_inputs]\n"
        f"set_load {LOAD_P} [get_ports p]\nset_load {LOAD_PN} [get_ports pn]\n"
        "write_sdf -no_timestamp -include_typ -digits 4 raw.sdf\n")
    subprocess.run(["sta", "-no_init", "-exit", "sdf.tcl"], cwd=tmp, check=True, capture_output=True)
    out = tmp / "ss.sdf"
    out.write_text(sdf.resolve((tmp / "raw.sdf").read_text(), {"g": {"T0": code & 1, "T1": code >> 1}}))
    return out


@pytest.mark.parametrize("code", [0, 3])
def test_ss_sdf_moves_the_pulse_edges_to_ss(tmp_path, code):
    assert LIB.exists(), "needs the built library: make lib"
    tt = run(tmp_path, code)
    ss = run(tmp_path, code, ss_sdf(tmp_path, code))
    text = (tmp_path / "ss.sdf").read_text()
    # the ss Liberty's edges for this code, as OpenSTA put them in the SDF
    want = {}


    for out, rest in re.findall(r"\(IOPATH \(posedge CLK\) (PN|P) (.*)\)\s*$", text, re.M):
        for edge, v in zip(("1", "0"), re.findall(r"\(([\d.:]*)\)", rest)):
            if v:
                want[(out, edge)] = float(v.split(":")[1])
    assert set(want) == {("P", "1"), ("P", "0"), ("PN", "1"), ("PN", "0")}

    for k, v in want.items():
        assert ss[k] == pytest.approx(v, abs=0.0011), (k, ss, want)
        assert abs(ss[k] - tt[k]) > 0.02, (k, ss[k], tt[k])
    # opening before closing, at ss as at tt
    assert ss[("P", "1")] < ss[("P", "0")] and ss[("PN", "0")] < ss[("PN", "1")]


def test_an_unknown_trim_pin_gives_an_unknown_pulse(tmp_path):
    assert LIB.exists(), "needs the built library: make lib"
    got = run(tmp_path, None)
    assert got["mid"] == ("x", "x"), got
    known = run(tmp_path, 0)
    assert known["mid"] == ("1", "0"), known
