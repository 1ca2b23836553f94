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
