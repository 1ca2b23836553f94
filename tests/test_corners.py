"""The corner table the benches size their windows by is what ngspice says."""
from redly import library as L
from redly.char import corners as C, nldm, pex
from redly.views import gds


def test_every_corner_has_a_pace_and_slow_ones_stretch():
    assert set(C.PACE) == set(C.ALL)
    assert C.get("tt").stretch == 1.0
    assert C.get("ss_n40C_1v28").stretch == C.PACE["ss_n40C_1v28"] > 1.5


def test_the_pace_table_is_measured(tmp_path):
    # inv_1 on the NLDM bench: the slower edge at 0.2 ns input into 20 fF over
    # the same edge at ss_100C_1v40 (the corner the fixed windows were sized at)
    name = L.lookup("inv_1").name
    gds.write([L.build(name)], tmp_path / "c.gds")
    net = pex.extract(tmp_path / "c.gds", [name], tmp_path / "pex")[name]
    si, li = nldm.SLEWS.index(0.2), nldm.LOADS_X1.index(0.02)
    delay = {}
    for corner in C.expand(["all"]):
        arc = nldm.characterize(L.lookup(name), net, corner, tmp_path)["arcs"][0]
        delay[corner.name] = (arc["cell_rise"][si][li], arc["cell_fall"][si][li])
    ref = delay["ss_100C_1v40"]
    off = {}
    for c, (r, f) in delay.items():
        pace = max(r / ref[0], f / ref[1])
        if abs(pace / C.PACE[c] - 1) > 0.03:
            off[c] = (round(pace, 3), C.PACE[c])
    assert not off, f"measured pace vs the table: {off}"
