"""The stage generator: networks, folding, and the search's cache."""
import pytest

from redly.draw import DesignError
from redly.gates import cache, layout as Lo, network as N


def test_a_series_stack_folds_into_a_stack_per_finger():
    # nand2 pull-down, two fingers: each stack its own middle node, the
    # fingers meeting on Y
    strip = ["VGND", "B", "Y_n0", "A", "Y"]
    assert N.fold(strip, 2) == ["VGND", "B", "Y_n0", "A", "Y", "A", "Y_n0f1", "B", "VGND"]


def test_a_junction_is_one_node_in_every_finger():
    # aoi21 pull-up: Y - (A1 | A2) - j - B1 - VPWR; j joins three fets
    es = N.edges(N.dual(N.sp_tree("(A1&A2)|B1")), "Y", "VPWR", "Y_p")
    common = N.junctions(es)
    assert common == {"Y_p0"}
    strip = ["VPWR", "B1", "Y_p0", "A1", "Y", "A2", "Y_p0"]
    folded = N.fold(strip, 2, common)
    assert [t for t in folded[0::2] if t.startswith("Y_p")] == ["Y_p0"] * 3


def test_fingers_do_not_meet_on_a_series_node():
    # oai22's pull-up is two series stacks in parallel: every node has two
    # fets, so a strip may end on a stack's middle node; the generator picks
    # the strips that end on Y or VPWR, so no two fingers share a middle node
    st = Lo.Stage("Y", "(A1|A2)&(B1|B2)", fingers=2)
    for n, p in Lo.stage_rows(st, 0):
        # four gates a finger: the fingers meet on the ninth item of each row;
        # the pull-down's middle joins four fets (a junction, one node anyway)
        assert n[8].net in ("Y", "VGND", "Y_n0") and p[8].net in ("Y", "VPWR")


def test_a_split_gate_is_refused():
    # a clocked inverter's stacks differ in gate order (n: D CK, p: D CKB):
    # one poly column cannot carry two nets in this generator
    st = Lo.Stage("Y", "D&CK", pull_up="D&CKB")
    with pytest.raises(DesignError):
        Lo.stage_rows(st, 0)


def test_the_cached_search_draws_the_same_cell(tmp_path, monkeypatch):
    monkeypatch.setenv("REDLY_CACHE", str(tmp_path))
    cell = Lo.Cell("redly_sc7__nand3_2", [Lo.Stage("Y", "A&B&C", fingers=2)], ("A", "B", "C"), ("Y",))
    searched = Lo.draw(cell)
    assert cache.get(cell) is not None
    again = Lo.draw(cell)
    assert searched.sites == again.sites
    assert sorted(map(repr, searched.shapes)) == sorted(map(repr, again.shapes))


def test_a_device_narrower_than_the_contact_bands_is_refused():
    # a pfet of W 0.42 ends below the low band's contacts: drawn, its
    # contacts would sit off the diffusion and its drain would float
    with pytest.raises(DesignError, match="contact bands"):
        Lo.stage_rows(Lo.Stage("Y", "A", wp=0.42), 0)
