"""The PDKMaster technology we draw on: c4m-pdk-sky130's sky130 primitives."""
from pdkmaster.technology import geometry as geo
from pdkmaster.design import library as _lbry
from c4m.pdk import sky130 as _sky130

tech = _sky130.tech
prims = tech.primitives
gds_layers = dict(_sky130.gds_layers)
_lib = _lbry.Library(name="redly_sc7", tech=tech)


def new_pdk_cell(name: str):
    """A fresh PDKMaster cell (circuit + layout) for the library."""
    from pdkmaster.design.cell import Cell
    cell = Cell(name=name, tech=tech, cktfab=_sky130.cktfab, layoutfab=_sky130.layoutfab)
    return cell
