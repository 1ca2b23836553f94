"""The benches' sources: every edge where it was asked for, never a waveform
ngspice draws differently from the one the bench meant."""
import re
import subprocess

import pytest

from redly import kit
from redly.char import corners as C
from redly.char.bench import LoopDeck, pwl_faults, pwl_source


def test_overlapping_ramps_are_refused():
    # the pulse bench's old CLK: high for 2 ns at 50 %, ramps of 1.5 ns (20-80 %)
    # that overlapped, which ngspice drew as a step from the rail to 80 %
    line = "VCLK clk 0 PWL(0 0 {tr-sl/1.2} 0 {tr+sl/1.2} 1.8 {tf-sl/1.2} 1.8 {tf+sl/1.2} 0)"
    assert "not after" in pwl_faults(line, {"tr": 2e-9, "tf": 4e-9, "sl": 1.5e-9})
    assert pwl_faults(line, {"tr": 2e-9, "tf": 6e-9, "sl": 1.5e-9}) is None


def test_a_replayed_recording_out_of_order_is_refused():
    # the latch's replays are behavioural sources: a second copy of the
    # recording ({tw1}) placed before the first one ends
    line = "BP p 0 V=pwl(time, 0, 0, {tw+1e-10}, 0.9, {tw+2e-10}, 1.8, {tw1+1e-10}, 0)"
    assert "not after" in pwl_faults(line, {"tw": 1e-9, "tw1": 1e-9})
    assert pwl_faults(line, {"tw": 1e-9, "tw1": 3e-9}) is None


def test_a_step_whose_ramps_overlap_stops_the_deck():
    deck = LoopDeck(C.expand(["tt"])[0])
    deck.line("VCLK clk 0 PWL(0 0 {tr-sl/1.2} 0 {tr+sl/1.2} 1.8 {tf-sl/1.2} 1.8 {tf+sl/1.2} 0)")
    deck.params.update(tr=2e-9, tf=6e-9, sl=1e-11)
    deck.step({"sl": 1.5e-9}, "tran 8", [], [])
    deck.control()
    # alterparam holds: the next step runs with sl still at 1.5 ns
    deck.step({"tf": 4e-9}, "tran 8", [], [])
    with pytest.raises(kit.ToolError, match="VCLK"):
        deck.control()


def _simulate(line: str, params: dict, tmp_path) -> dict:
    deck = tmp_path / "pwl.sp"
    deck.write_text("\n".join([
        "pwl", ".param " + " ".join(f"{k}={v:.6g}" for k, v in params.items()), line, "R1 p 0 1k",
        ".control", "tran 1p 1n", "meas tran vmax MAX v(p)", "meas tran tmax WHEN v(p)=0.5 RISE=1",
        "meas tran tfall WHEN v(p)=0.5 FALL=1", ".endc", ".end"]) + "\n")
    run = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=tmp_path)
    out = run.stdout + run.stderr
    assert "non-increasing" not in out
    return {k: float(v) for k, v in re.findall(r"^(vmax|tmax|tfall)\s*=\s*(\S+)", out, re.M)}


def test_edges_closer_than_their_ramps_meet_in_a_triangle(tmp_path):
    deck = LoopDeck(C.expand(["tt"])[0])
    pwl_source(deck, "P", "p", 2, "tp", "sp", "0")
    # 50 ps edges (20-80 %, 83.3 ps rail to rail) 40 ps apart: they meet 20 ps
    # after the first edge's 50 % point, 61.7 ps up its ramp: a triangle to 0.74 VDD
    params = {**deck.params, "sp": 50e-12, "tp0": 0.3e-9, "tp1": 0.34e-9}
    assert pwl_faults(deck.lines[-1], params) is None
    r = _simulate(deck.lines[-1], params, tmp_path)
    ramp = 2 * 50e-12 / 1.2
    assert r["vmax"] == pytest.approx(deck.vdd * (20e-12 + ramp / 2) / ramp, rel=0.01)
    # far apart, the same source is the plain trapezoid
    params.update(tp1=0.6e-9)
    r = _simulate(deck.lines[-1], params, tmp_path)
    assert r["vmax"] == pytest.approx(deck.vdd, rel=1e-3)
    # its 0.5 V crossings where the two ramps put them
    assert r["tfall"] - r["tmax"] == pytest.approx(0.3e-9 + ramp * (1 - 2 * 0.5 / deck.vdd), abs=1e-12)


def test_the_working_code_is_the_narrowest_over_the_band_floor():
    """The code a user sets at a corner: the narrowest pulse at least BAND[0]
    times the latch's minimum pulse width; the widest when none is.  Below it
    a code need not capture; at and above it every code must."""
    from redly.char import verify as V
    ratio = [1.0, 1.2, 1.3, 1.45]
    assert V.working_code(ratio) == 2                # 1.3 is the first at or over 1.25
    assert V.working_code([0.8, 0.9, 1.0, 1.1]) == 3
    assert V.working_code([1.6, 1.8, 2.0, 2.2]) == 0
    p = {"ratio": ratio, "work_code": V.working_code(ratio)}
    assert V.must_capture(p) == [c for c, x in enumerate(ratio) if x >= V.BAND[0]] == [2, 3]
    # a generator that reaches no code over the floor must still capture at its widest
    assert V.must_capture({"ratio": [0.8, 0.9, 1.0, 1.1], "work_code": 3}) == [3]
