"""Characterisation checks shown to bite: a Liberty copy with one delay halved
fails the one-arc re-simulation, and a cell held against the wrong Verilog
model fails the function check.  Needs the built library (make lib)."""
from pathlib import Path

import pytest

from redly import library as L
from redly.char import checks, corners, function, resim, run

ROOT = Path(__file__).resolve().parents[1]
OUT = ROOT / "build"
TT = run.liberty_path(corners.get("tt"))



@pytest.fixture(autouse=True)
def built_library():
    # a missing library is a failure, not a skip: `make damage` builds it first
    assert (OUT / "lib" / "redly_sc7.gds").exists(), "needs the built library: make lib"


def test_halved_delay_is_caught(tmp_path):
    cell = L.lookup("inv_2").name
    bad = resim.halve(TT, tmp_path / "halved.lib", cell)
    assert not checks.resim_check(OUT, liberty=bad, names=[cell])
    assert checks.resim_check(OUT, liberty=TT, names=[cell])
    rows = resim.run(bad, run.ours(OUT, [cell]), corners.get("tt"), tmp_path, names=[cell])
    errs = {table: err for _, _, table, _, _, err in rows}
    assert errs["cell_rise"] == pytest.approx(1.0, abs=0.01)      # the table says half of what it does
    assert errs["cell_fall"] < resim.TOLERANCE


def test_exchanged_code_arcs_are_caught(tmp_path):
    """A copy of the tt Liberty with the when/sdf_cond of codes 1 and 2 of
    dlytrim2_1 exchanged: every delay is a real one, only misfiled; the
    per-code checks must refuse it (monotonic tables, every code re-simulated)."""
    cell = L.lookup("dlytrim2_1").name
    text = TT.read_text()
    i = text.index(f"cell ({cell})")
    j = text.index("  cell (", i + 10)
    body = text[i:j]
    swaps = (('when : "T0&!T1";', 'when : "@1";'), ('when : "!T0&T1";', 'when : "T0&!T1";'),
             ('when : "@1";', 'when : "!T0&T1";'),
             ("sdf_cond : \"T0==1'b1 && T1==1'b0\";", 'sdf_cond : "@1";'),
             ("sdf_cond : \"T0==1'b0 && T1==1'b1\";", "sdf_cond : \"T0==1'b1 && T1==1'b0\";"),
             ('sdf_cond : "@1";', "sdf_cond : \"T0==1'b0 && T1==1'b1\";"))
    for a, b in swaps:
        assert a in body, a
        body = body.replace(a, b)
    bad = tmp_path / "swapped.lib"
    bad.write_text(text[:i] + body + text[j:])
    assert resim.monotonic(TT, [cell]) == []
    probs = resim.monotonic(bad, [cell])
    print("swapped codes:", probs[:3])
    assert probs
    assert not checks.resim_check(OUT, liberty=bad, names=[cell])
    assert checks.resim_check(OUT, liberty=TT, names=[cell])


def test_function_check_fails_against_the_wrong_model(tmp_path):
    inv, buf = L.lookup("inv_1"), L.lookup("buf_2")
    nets = run.ours(OUT, [inv.name])
    model = tmp_path / "inv_as_buf.v"
    model.write_text((OUT / "cells" / buf.name / f"{buf.name}.v").read_text()
                     .replace(buf.name, inv.name).replace("X", "Y"))
    problems = function.logic_check(inv, nets[inv.name], model, corners.get("tt"), tmp_path)
    assert problems and all("model says" in p for p in problems)
    good = OUT / "cells" / inv.name / f"{inv.name}.v"
    assert function.logic_check(inv, nets[inv.name], good, corners.get("tt"), tmp_path) == []


def test_swapped_trim_bits_fail_the_monotonic_check(tmp_path):
    from redly.checks import faults
    bad = faults.swapped_bits("dlytrim3_1")
    gds = faults.write([bad], tmp_path / "swap.gds", with_lib=False)
    assert not checks.verify(tmp_path, corner_names=("tt",), gds=gds, tag="_swap", specs=[bad.spec])
    from redly.char import pex, verify
    nets = pex.extract(gds, [bad.name], tmp_path / "pex")
    d = verify.session([(bad.name, bad.spec)], nets, corners.get("tt"), tmp_path, "_swap")["delay"][bad.name]
    m = verify.metrics(d["rise"])
    assert not m["monotonic"] and m["min_step"] < 0       # code 2 (now one unit) is faster than code 1


def test_swapped_pulse_width_bits_fail_the_verification(tmp_path):
    from redly.checks import faults
    from redly.char import pex, verify
    bad = faults.swapped_bits("pulsegen_2")
    gds = faults.write([bad], tmp_path / "swap.gds")
    nets = pex.extract(gds, [bad.name, verify.LATCH], tmp_path / "pex")
    p = verify.session([(bad.name, bad.spec)], nets, corners.get("tt"), tmp_path, "_pgswap")["pulse"][bad.name]
    print("swapped pulse widths (ns):", p["width"])
    assert p["width"][2] < p["width"][1]      # code 2 (now one unit pair) is narrower than code 1 (now two)
    assert verify.report({"tt": {"delay": {}, "pulse": {bad.name: p}}})[1] is False


def test_cut_keeper_loses_the_held_value(tmp_path):
    from redly.checks import faults
    bad = faults.keeper_cut("plat_1")
    gds = faults.write([bad], tmp_path / "keeper.gds")
    pg = L.lookup("pulsegen_2")
    from redly.char import pex, verify
    nets = pex.extract(gds, [pg.name, bad.name], tmp_path / "pex")
    p = verify.session([(pg.name, pg)], nets, corners.get("tt"), tmp_path, "_keeper", latch=bad.name)["pulse"][pg.name]
    print("cut keeper, worst held Q (of VDD) for a stored 1 / 0:", p["hold_worst"])
    assert not p["hold"]
    assert verify.report({"tt": {"delay": {}, "pulse": {pg.name: p}}})[1] is False


def _function_check_of(bad, good_name: str, tmp_path) -> list[str]:
    """The function check of a damaged cell's extraction against the good
    cell's Verilog model (renamed), at tt."""
    from redly.checks import faults
    from redly.char import pex
    good = L.lookup(good_name)
    gds = faults.write([bad], tmp_path / "damaged.gds", with_lib=False)
    nets = pex.extract(gds, [bad.name], tmp_path / "pex")
    model = tmp_path / "model.v"
    model.write_text((OUT / "cells" / good.name / f"{good.name}.v").read_text().replace(good.name, bad.name))
    return function.logic_check(bad.spec, nets[bad.name], model, corners.get("tt"), tmp_path)


def test_swapped_inputs_fail_the_function_check(tmp_path):
    """dlytrim1_1 with A and T0 swapped, held against the real cell's model:
    X follows what the model calls T0, so the sampled outputs disagree."""
    from redly.checks import faults
    problems = _function_check_of(faults.swapped_inputs("dlytrim1_1", "A", "T0"), "dlytrim1_1", tmp_path)
    print("swapped inputs:", problems[:4])
    assert problems and any("model says" in p for p in problems)


def test_mux2_inner_cut_fails_the_function_check(tmp_path):
    """mux2_1 with its inner node Sb cut: the A0 stack's gate floats, and the
    extracted cell no longer does what its model says."""
    from redly.checks import faults
    problems = _function_check_of(faults.inner_cut("mux2_1", "Sb"), "mux2_1", tmp_path)
    print("mux2 inner cut:", problems[:4])
    assert problems
