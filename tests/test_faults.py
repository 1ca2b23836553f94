"""Planted faults: a damaged copy of a real cell must fail the check that
exists to catch it, while the undamaged cell passes the same check."""
from redly import library as L
from redly.checks import drc, faults, lvs


def test_spacing_cut_caught_by_both_drc_decks(tmp_path):
    bad = faults.li_spacing("inv_2", space=0.10)
    gds = faults.write([bad], tmp_path / "faults.gds")
    counts, whys, kwhy, _ = drc.check(gds, [bad.name, L.lookup("inv_2").name], tmp_path, array=False)
    magic, klayout = counts[bad.name]
    print("damaged:", counts[bad.name], whys, kwhy)
    assert magic > 0 and any("li.3" in w for t, c, w in whys)
    assert klayout > 0 and any("li.3" in c for w, c in kwhy)
    assert counts[L.lookup("inv_2").name] == (0, 0)


def test_removed_contact_caught_by_lvs(tmp_path):
    bad = faults.no_contact("inv_2", net="A")
    gds = faults.write([bad], tmp_path / "faults.gds")
    good = L.lookup("inv_2").name
    assert not lvs.run([bad.name], tmp_path, gds=gds, refs={bad.name: good})
    assert lvs.run([good], tmp_path, gds=gds)


def test_kit_copy_caught_by_xor(tmp_path):
    """A cell made of sky130_fd_sc_hd__inv_1's diff, poly and met1, moved onto
    another origin, is found; our own cells are not."""
    import klayout.db as kdb
    from redly import kit
    from redly.checks import xor
    src = kdb.Layout()
    src.read(str(kit.HD_GDS))
    ly = kdb.Layout()
    ly.dbu = src.dbu
    c = ly.create_cell("redly_sc7__inv_copy")
    hd = src.cell("sky130_fd_sc_hd__inv_1")
    for lp in xor.LAYERS.values():
        li = src.find_layer(*lp)
        c.shapes(ly.layer(*lp)).insert(kdb.Region(hd.begin_shapes_rec(li)).moved(kdb.Vector(230, 170)))
    gds = tmp_path / "copy.gds"
    ly.write(str(gds))
    hits = xor.compare(xor.signatures(gds), xor.signatures(kit.HD_GDS, prefix="sky130_fd_sc_hd__"))
    assert ("redly_sc7__inv_copy", "sky130_fd_sc_hd__inv_1", "bbox-aligned") in hits
    ours = faults.write([L.build(L.lookup("inv_1").name)], tmp_path / "inv_1.gds", with_lib=False)
    assert xor.compare(xor.signatures(ours, prefix="redly_sc7__"),
                       xor.signatures(kit.HD_GDS, prefix="sky130_fd_sc_hd__")) == []


def _lvs_catches(bad, name: str, tmp_path):
    """LVS fails the damaged copy against the cell's own reference and
    passes the cell itself, extracted from the same GDS."""
    gds = faults.write([bad], tmp_path / "faults.gds")
    good = L.lookup(name).name
    assert not lvs.run([bad.name], tmp_path, gds=gds, refs={bad.name: good})
    assert lvs.run([good], tmp_path, gds=gds)


def test_swapped_inputs_caught_by_lvs(tmp_path):
    bad = faults.swapped_inputs("dlytrim1_1", "A", "T0")
    _lvs_catches(bad, "dlytrim1_1", tmp_path)


def test_inner_node_cut_caught_by_lvs(tmp_path):
    bad = faults.inner_cut("buf_2", "Ab")
    _lvs_catches(bad, "buf_2", tmp_path)


def test_swapped_nand3_inputs_caught_by_lvs(tmp_path):
    """nand3's inputs are alike to its function but not to its timing: A is
    the fast input, nearest Y in the stack.  A and C trading pins is a
    different cell, and LVS against the hand-written netlist says so."""
    bad = faults.swapped_inputs("nand3_1", "A", "C")
    _lvs_catches(bad, "nand3_1", tmp_path)


def test_mux2_inner_node_cut_caught_by_lvs(tmp_path):
    """mux2_1 with the li1 trunk of Sb (S inverted, to the A0 stack's gate) cut."""
    bad = faults.inner_cut("mux2_1", "Sb")
    _lvs_catches(bad, "mux2_1", tmp_path)


def test_moved_lef_pin_caught_by_the_pin_check(tmp_path):
    """A copy of the library LEF with inv_1's pin A moved one site right, off
    its li1 pad: the LEF-against-layout check must refuse it."""
    import re
    from pathlib import Path
    import pytest
    from redly.checks import pins
    out = Path(__file__).resolve().parents[1] / "build" / "lib"
    assert (out / "redly_sc7.gds").exists(), "needs the built library: make lib"
    lef, gds = out / "redly_sc7.lef", out / "redly_sc7.gds"
    cell = L.lookup("inv_1").name
    assert pins.check(lef, gds, [cell]) == {cell: []}
    text = lef.read_text()
    start = text.index(f"MACRO {cell}\n")
    pin_a = text.index("PIN A", start)
    m = re.compile(r"RECT ([\d.]+) ([\d.]+) ([\d.]+) ([\d.]+) ;").search(text, pin_a)
    l, b, r, t = (float(v) for v in m.groups())
    moved = f"RECT {l + 0.46:.3f} {b:.3f} {r + 0.46:.3f} {t:.3f} ;"
    bad = tmp_path / "moved.lef"
    bad.write_text(text[:m.start()] + moved + text[m.end():])
    probs = pins.check(bad, gds, [cell])[cell]
    print("moved pin:", probs)
    assert any(p.startswith("pin A:") for p in probs)


def _built_lef():
    from pathlib import Path
    out = Path(__file__).resolve().parents[1] / "build" / "lib"
    assert (out / "redly_sc7.gds").exists(), "needs the built library: make lib"
    return out / "redly_sc7.lef", out / "redly_sc7.gds"


def test_deleted_met1_obs_caught_by_the_pin_check(tmp_path):
    """A copy of the built LEF whose plat_1 lost its met1 OBS (the internal
    hops a router would then short) must be refused."""
    import re
    from redly.checks import pins
    lef, gds = _built_lef()
    cell = L.lookup("plat_1").name
    assert pins.check(lef, gds, [cell]) == {cell: []}
    text = lef.read_text()
    start = text.index(f"MACRO {cell}\n")
    obs = text.index("  OBS\n", start)
    end = text.index("  END\n", obs)
    body = text[obs:end]
    m1 = body.index("    LAYER met1 ;\n")
    assert re.search(r"RECT", body[m1:])
    bad = tmp_path / "no_obs.lef"
    bad.write_text(text[:obs] + body[:m1] + text[end:])
    probs = pins.check(bad, gds, [cell])[cell]
    print("deleted met1 OBS:", probs)
    assert any(p.startswith("drawn met1 neither pin nor OBS") for p in probs)


def test_off_grid_pin_caught_on_the_built_lef(tmp_path):
    """The pin grid is checked on the LEF the build writes: inv_1's pin A cut
    back 60 nm on the left loses its via landing and is refused."""
    import re
    from redly.checks import pins
    from redly.draw import Rect, landing
    lef, gds = _built_lef()
    cell = L.lookup("inv_1").name
    text = lef.read_text()
    start = text.index(f"MACRO {cell}\n")
    pin_a = text.index("PIN A", start)
    end = text.index("END A", pin_a)
    out, pos = [], pin_a
    for m in re.compile(r"RECT ([\d.]+) ([\d.]+) ([\d.]+) ([\d.]+) ;").finditer(text, pin_a, end):
        l, b, r, t = (float(v) for v in m.groups())
        if landing(Rect(l, b, r, t)):
            out.append(text[pos:m.start()] + f"RECT {l + 0.06:.3f} {b:.3f} {r:.3f} {t:.3f} ;")
            pos = m.end()
    assert out, "inv_1 pin A has no landing to cut"
    bad = tmp_path / "off_grid.lef"
    bad.write_text(text[:pin_a] + "".join(out) + text[pos:])
    probs = pins.check(bad, gds, [cell])[cell]
    print("cut landing:", probs)
    assert "pin A: no li1 landing on the pin grid" in probs
