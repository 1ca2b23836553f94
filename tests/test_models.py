"""The pruned model files simulate exactly as the kit's whole library does:
the same measurements, printed digit for digit, at every model section the
characterisation uses."""
import re
import subprocess
from pathlib import Path

import pytest

from redly import kit

CASE = Path(__file__).resolve().parent / "cases" / "models" / "inv_keeper.spice"


def simulate(models_line: str, section: str, work: Path) -> str:
    deck = work / f"{section}_{'lib' if models_line.startswith('.lib') else 'inc'}.sp"
    deck.write_text("\n".join([
        "* pruned models against the whole library", models_line, ".temp 25", f".include {CASE}",
        "VDD vp 0 1.8", "VA a 0 PWL(0 0 0.2n 0 0.25n 1.8 1.2n 1.8 1.25n 0)",
        "X1 a y z vp 0 inv_keeper", "CY y 0 5f", "CZ z 0 2f",
        ".control", "tran 5p 2.5n 0 10p",
        "meas tran tf TRIG v(a) VAL=0.9 RISE=1 TARG v(y) VAL=0.9 FALL=1",
        "meas tran tr TRIG v(a) VAL=0.9 FALL=1 TARG v(y) VAL=0.9 RISE=1",
        "meas tran zt TRIG v(a) VAL=0.9 RISE=1 TARG v(z) VAL=0.9 RISE=1",
        "meas tran ei INTEG i(vdd) FROM=0 TO=2.5n",
        'echo "@@ $&tf $&tr $&zt $&ei"', ".endc", ".end"]) + "\n")
    out = kit.ngspice(deck)
    m = re.search(r"^@@ (.*)$", out, re.M)
    assert m, out[-2000:]
    return m.group(1)


@pytest.mark.parametrize("section", ["tt", "ss", "ff", "sf", "fs"])
def test_pruned_models_simulate_as_the_whole_library(tmp_path, section):
    devices = kit.devices_in([CASE])
    assert set(devices) == {"sky130_fd_pr__pfet_01v8", "sky130_fd_pr__nfet_01v8_lvt", "sky130_fd_pr__special_nfet_01v8"}
    pruned = kit.spice_models(section, devices, tmp_path)
    whole = simulate(f".lib {kit.SPICE_LIB} {section}", section, tmp_path)
    mine = simulate(f".include {pruned}", section, tmp_path)
    assert mine == whole
    # and it is a small part of the library: the FET models alone are over fifteen times its size
    fets = (kit.SPICE_LIB.parent / "continuous" / "models_fet.spice").read_text().count("\n")
    assert pruned.read_text().count("\n") < fets / 15


def test_a_device_left_out_fails_loudly(tmp_path):
    devices = kit.devices_in([CASE])
    del devices["sky130_fd_pr__special_nfet_01v8"]
    pruned = kit.spice_models("tt", devices, tmp_path)
    with pytest.raises(kit.ToolError):
        simulate(f".include {pruned}", "tt", tmp_path)


def test_a_size_no_kept_bin_covers_fails_loudly(tmp_path):
    """Only the bins of the sizes in the netlists are kept: a netlist whose
    pfet is of another length than the ones the models were pruned for
    finds no bin, and ngspice stops, rather than simulating another bin."""
    devices = kit.devices_in([CASE])
    devices["sky130_fd_pr__pfet_01v8"] = {(w, 8.0) for w, _ in devices["sky130_fd_pr__pfet_01v8"]}
    pruned = kit.spice_models("tt", devices, tmp_path)
    with pytest.raises(kit.ToolError):
        simulate(f".include {pruned}", "tt", tmp_path)


def test_mismatch_sections_read_the_whole_library(tmp_path):
    """AGAUSS draws in the order the library's parameters are read, so a pruned
    mismatch section would give other (equally likely) devices: the Monte
    Carlo keeps the whole library and its draws."""
    from redly.char.bench import LoopDeck
    from redly.char import corners as C
    d = LoopDeck(C.Corner("tt_025C_1v80_mm", "tt_mm", 25.0, 1.8))
    d.netlist("inv_keeper", CASE)
    d.use_models(tmp_path)
    assert d.models is None and d.circuit()[1] == f".lib {kit.SPICE_LIB} tt_mm"
    d = LoopDeck(C.get("tt"))
    d.netlist("inv_keeper", CASE)
    d.use_models(tmp_path)
    assert d.circuit()[1] == f".include {d.models}"
