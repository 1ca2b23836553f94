"""Liberty, written from characterisation data with liberty-parser's groups.

Tables are NLDM (input transition x output load); arcs that depend on the
state of other inputs carry `when` with the matching `sdf_cond`.
"""
from __future__ import annotations

from liberty.types import Attribute, EscapedString, Group

from .. import logic, template as T
from ..char.corners import Corner

KIND_ATTRS = {"tap": {"dont_touch": "true", "dont_use": "true"},
              "fill": {"dont_touch": "true", "dont_use": "true"},
              "decap": {"dont_touch": "true", "dont_use": "true"}}


def num(v: float) -> str:
    return f"{v:.6g}"


def _row(vals) -> EscapedString:
    return EscapedString(", ".join(num(v) for v in vals))


def table(name: str, template: str, slews, loads, values) -> Group:
    g = Group(name, [template])
    g.attributes += [Attribute("index_1", [_row(slews)]), Attribute("index_2", [_row(loads)]),
                     Attribute("values", [_row(r) for r in values])]
    return g


def _q(s: str) -> EscapedString:
    return EscapedString(s)


def library(corner: Corner, cells: list, data: dict) -> Group:
    """`cells`: finished canvases (with .spec), `data`: characterisation per cell."""
    from ..char.nldm import SLEWS, LOADS_X1
    lib = Group("library", [f"{T.LIB}__{corner.name}"])
    a = lib.attributes
    a += [Attribute("delay_model", "table_lookup"),
          Attribute("technology", "cmos"),
          Attribute("time_unit", _q("1ns")),
          Attribute("voltage_unit", _q("1V")),
          Attribute("current_unit", _q("1mA")),
          Attribute("leakage_power_unit", _q("1nW")),
          Attribute("pulling_resistance_unit", _q("1kohm")),
          Attribute("capacitive_load_unit", [1, "pf"]),
          Attribute("revision", _q("redly")),
          Attribute("nom_process", 1),
          Attribute("nom_temperature", corner.temp),
          Attribute("nom_voltage", corner.vdd),
          Attribute("default_operating_conditions", corner.name),
          Attribute("input_threshold_pct_rise", 50), Attribute("input_threshold_pct_fall", 50),
          Attribute("output_threshold_pct_rise", 50), Attribute("output_threshold_pct_fall", 50),
          Attribute("slew_lower_threshold_pct_rise", 20), Attribute("slew_lower_threshold_pct_fall", 20),
          Attribute("slew_upper_threshold_pct_rise", 80), Attribute("slew_upper_threshold_pct_fall", 80),
          Attribute("slew_derate_from_library", 1),
          Attribute("default_max_transition", max(SLEWS)),
          Attribute("default_cell_leakage_power", 0),
          Attribute("default_fanout_load", 1),
          Attribute("default_inout_pin_cap", 0),
          Attribute("default_input_pin_cap", 0),
          Attribute("default_output_pin_cap", 0),
          Attribute("default_leakage_power_density", 0),
          Attribute("voltage_map", ["VPWR", num(corner.vdd)]),
          Attribute("voltage_map", ["VGND", 0]),
          Attribute("voltage_map", ["VPB", num(corner.vdd)]),
          Attribute("voltage_map", ["VNB", 0])]
    oc = Group("operating_conditions", [corner.name])
    oc.attributes += [Attribute("process", 1), Attribute("temperature", corner.temp),
                      Attribute("voltage", corner.vdd), Attribute("tree_type", "balanced_tree")]
    lib.groups.append(oc)
    g = Group("power_lut_template", ["energy_template_1d"])
    g.attributes += [Attribute("variable_1", "input_transition_time"), Attribute("index_1", [_row(SLEWS)])]
    lib.groups.append(g)
    for tname, var1, var2 in (("delay_template", "input_net_transition", "total_output_net_capacitance"),
                              ("energy_template", "input_transition_time", "total_output_net_capacitance")):
        grp = "lu_table_template" if tname == "delay_template" else "power_lut_template"
        g = Group(grp, [tname])
        g.attributes += [Attribute("variable_1", var1), Attribute("variable_2", var2),
                         Attribute("index_1", [_row(SLEWS)]), Attribute("index_2", [_row(LOADS_X1)])]
        lib.groups.append(g)
    from ..char.latch import CONSTRAINT_SLEWS
    g = Group("lu_table_template", ["constraint_template"])
    g.attributes += [Attribute("variable_1", "constrained_pin_transition"),
                     Attribute("variable_2", "related_pin_transition"),
                     Attribute("index_1", [_row(CONSTRAINT_SLEWS)]), Attribute("index_2", [_row(CONSTRAINT_SLEWS)])]
    lib.groups.append(g)
    for cv in cells:
        d = data.get(cv.name)
        if cv.spec.kind == "latch":
            lib.groups.append(latch_cell(cv, d, corner))
        elif cv.spec.kind == "pulse":
            lib.groups.append(pulse_cell(cv, d, corner))
        else:
            lib.groups.append(cell(cv, d, corner))
    return lib


def cell(cv, d: dict | None, corner: Corner) -> Group:
    spec = cv.spec
    g = Group("cell", [cv.name])
    a = g.attributes
    a.append(Attribute("area", num(round(cv.width * T.HEIGHT, 4))))
    a.append(Attribute("cell_footprint", _q(f"{spec.family}")))
    for k, v in KIND_ATTRS.get(spec.kind, {}).items():
        a.append(Attribute(k, v))
    if d and d.get("leakage"):
        leaks = d["leakage"]
        a.append(Attribute("cell_leakage_power", num(sum(x["value"] for x in leaks) / len(leaks))))
        for x in leaks:
            if x["when"]:
                lg = Group("leakage_power", [])
                lg.attributes += [Attribute("when", _q(x["when"])), Attribute("value", num(x["value"]))]
                g.groups.append(lg)
    for pname, ptype in (("VPWR", "primary_power"), ("VGND", "primary_ground"),
                         ("VPB", "nwell"), ("VNB", "pwell")):
        if pname in cv.pins:
            pg = Group("pg_pin", [pname])
            pg.attributes += [Attribute("pg_type", ptype), Attribute("voltage_name", pname)]
            g.groups.append(pg)
    for p in spec.inputs:
        pin = Group("pin", [p])
        pa = pin.attributes
        pa.append(Attribute("direction", "input"))
        if d and p in d.get("pin_cap", {}):
            c = d["pin_cap"][p]
            pa += [Attribute("capacitance", num((c["rise"] + c["fall"]) / 2)),
                   Attribute("rise_capacitance", num(c["rise"])),
                   Attribute("fall_capacitance", num(c["fall"]))]
        pa += [Attribute("related_power_pin", "VPWR"), Attribute("related_ground_pin", "VGND")]
        g.groups.append(pin)
    for o in spec.outputs:
        pin = Group("pin", [o])
        pa = pin.attributes
        pa += [Attribute("direction", "output"),
               Attribute("function", _q(logic.liberty(logic.parse(spec.function[o]))))]
        if d and d.get("arcs"):
            pa.append(Attribute("max_capacitance", num(max(d["loads"]))))
        pa += [Attribute("related_power_pin", "VPWR"), Attribute("related_ground_pin", "VGND")]
        for arc in (d or {}).get("arcs", []):
            if arc["out"] != o:
                continue
            tg = Group("timing", [])
            ta = tg.attributes
            ta += [Attribute("related_pin", _q(arc["pin"])),
                   Attribute("timing_sense", arc["sense"]),
                   Attribute("timing_type", "combinational")]
            if arc["when"]:
                ta += [Attribute("when", _q(arc["when"])), Attribute("sdf_cond", _q(arc["sdf_cond"]))]
            for k in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
                tg.groups.append(table(k, "delay_template", d["slews"], d["loads"], arc[k]))
            pin.groups.append(tg)
            ip = Group("internal_power", [])
            ip.attributes.append(Attribute("related_pin", _q(arc["pin"])))
            if arc["when"]:
                ip.attributes.append(Attribute("when", _q(arc["when"])))
            for k in ("rise_power", "fall_power"):
                ip.groups.append(table(k, "energy_template", d["slews"], d["loads"], arc[k]))
            pin.groups.append(ip)
        g.groups.append(pin)
    return g


def _head(cv, d) -> Group:
    """A cell group with area, footprint, leakage and power pins."""
    spec = cv.spec
    g = Group("cell", [cv.name])
    g.attributes.append(Attribute("area", num(round(cv.width * T.HEIGHT, 4))))
    g.attributes.append(Attribute("cell_footprint", _q(spec.family)))
    if d and d.get("leakage"):
        leaks = d["leakage"]
        g.attributes.append(Attribute("cell_leakage_power", num(sum(x["value"] for x in leaks) / len(leaks))))
        for x in leaks:
            if x["when"]:
                lg = Group("leakage_power", [])
                lg.attributes += [Attribute("when", _q(x["when"])), Attribute("value", num(x["value"]))]
                g.groups.append(lg)
    for pname, ptype in (("VPWR", "primary_power"), ("VGND", "primary_ground"),
                         ("VPB", "nwell"), ("VNB", "pwell")):
        if pname in cv.pins:
            pg = Group("pg_pin", [pname])
            pg.attributes += [Attribute("pg_type", ptype), Attribute("voltage_name", pname)]
            g.groups.append(pg)
    return g


def _in_pin(name: str, d: dict | None) -> Group:
    pin = Group("pin", [name])
    pin.attributes.append(Attribute("direction", "input"))
    if d and name in d.get("pin_cap", {}):
        c = d["pin_cap"][name]
        pin.attributes += [Attribute("capacitance", num((c["rise"] + c["fall"]) / 2)),
                           Attribute("rise_capacitance", num(c["rise"])),
                           Attribute("fall_capacitance", num(c["fall"]))]
    pin.attributes += [Attribute("related_power_pin", "VPWR"), Attribute("related_ground_pin", "VGND")]
    return pin


def _arc(related: str, sense: str, kind: str, d: dict, tab: dict) -> list:
    tg = Group("timing", [])
    tg.attributes += [Attribute("related_pin", _q(related)), Attribute("timing_sense", sense),
                      Attribute("timing_type", kind)]
    for k in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
        tg.groups.append(table(k, "delay_template", d["slews"], d["loads"], tab[k]))
    ip = Group("internal_power", [])
    ip.attributes.append(Attribute("related_pin", _q(related)))
    for k in ("rise_power", "fall_power"):
        ip.groups.append(table(k, "energy_template", d["slews"], d["loads"], tab[k]))
    return [tg, ip]


def latch_cell(cv, d: dict | None, corner: Corner) -> Group:
    """A latch transparent while P is high: latch group, setup and hold of D
    to the falling (closing) edge of P, a minimum high pulse width on P, the
    transparent D -> Q arc and the opening P -> Q arc.  PN is P's complement
    and carries no arc of its own."""
    g = _head(cv, d)
    lt = Group("latch", ["IQ", "IQN"])
    lt.attributes += [Attribute("enable", _q("P")), Attribute("data_in", _q("D"))]
    g.groups.append(lt)
    dpin = _in_pin("D", d)
    if d:
        cs = d["constraint_slews"]
        for kind in ("setup", "hold"):
            tg = Group("timing", [])
            tg.attributes += [Attribute("related_pin", _q("P")), Attribute("timing_type", f"{kind}_falling")]
            for edge in ("rise", "fall"):
                tg.groups.append(table(f"{edge}_constraint", "constraint_template", cs, cs, d[kind][edge]))
            dpin.groups.append(tg)
    g.groups.append(dpin)
    ppin = _in_pin("P", d)
    ppin.attributes.insert(1, Attribute("clock", "true"))
    if d:
        ppin.attributes.append(Attribute("min_pulse_width_high", num(d["min_pulse_width"])))
    g.groups.append(ppin)
    g.groups.append(_in_pin("PN", d))
    q = Group("pin", [cv.spec.outputs[0]])
    q.attributes += [Attribute("direction", "output"), Attribute("function", _q("IQ"))]
    if d:
        q.attributes.append(Attribute("max_capacitance", num(max(d["loads"]))))
    q.attributes += [Attribute("related_power_pin", "VPWR"), Attribute("related_ground_pin", "VGND")]
    if d:
        q.groups += _arc("D", "positive_unate", "combinational", d, d["dq"])
        q.groups += _arc("P", "non_unate", "rising_edge", d, d["pq"])
    g.groups.append(q)
    return g


def pulse_cell(cv, d: dict | None, corner: Corner) -> Group:
    """A pulse generator: both edges of P (and of PN) follow the rising edge
    of CLK, so each output has a rising_edge arc from CLK per width code:
    P's cell_rise opens the pulse, its cell_fall closes it.  Each output's
    tables are on its own load axis (both outputs loaded by the same
    fraction of their nominal loads).  Clock power on CLK per code; trim
    pins are inputs with capacitance and no arcs."""
    g = _head(cv, d)
    ck = _in_pin("CLK", d)
    ck.attributes.insert(1, Attribute("clock", "true"))
    for cp in (d or {}).get("clk_power", []):
        ip = Group("internal_power", [])
        if cp["when"]:
            ip.attributes.append(Attribute("when", _q(cp["when"])))
        for k in ("rise_power", "fall_power"):
            tg = Group(k, ["energy_template_1d"])
            tg.attributes += [Attribute("index_1", [_row(d["slews"])]), Attribute("values", [_row(cp[k])])]
            ip.groups.append(tg)
        ck.groups.append(ip)
    g.groups.append(ck)
    for p in cv.spec.inputs:
        if p != "CLK":
            g.groups.append(_in_pin(p, d))
    for o in cv.spec.outputs:
        pin = Group("pin", [o])
        pin.attributes += [Attribute("direction", "output")]
        loads = d["out_loads"][o] if d else None
        if d:
            pin.attributes.append(Attribute("max_capacitance", num(max(loads))))
        pin.attributes += [Attribute("related_power_pin", "VPWR"), Attribute("related_ground_pin", "VGND")]
        for arc in (d or {}).get("arcs", []):
            if arc["out"] != o:
                continue
            tg = Group("timing", [])
            tg.attributes += [Attribute("related_pin", _q("CLK")), Attribute("timing_sense", "non_unate"),
                              Attribute("timing_type", "rising_edge")]
            if arc["when"]:
                tg.attributes += [Attribute("when", _q(arc["when"])), Attribute("sdf_cond", _q(arc["sdf_cond"]))]
            for k in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
                tg.groups.append(table(k, "delay_template", d["slews"], loads, arc[k]))
            pin.groups.append(tg)
        g.groups.append(pin)
    return g


def text(corner: Corner, cells: list, data: dict) -> str:
    return "/* redly_sc7 at %s: characterised by redly from ngspice runs on Magic-extracted netlists */\n" % (
        corner.name) + str(library(corner, cells, data)) + "\n"


REF_POINT = (2, 2)      # (slew, load) index quoted in Verilog specify blocks and datasheets


def summary(path) -> dict:
    """Per cell, from a written Liberty file: pin capacitances (pF), leakage
    (nW) and each arc's delays and transitions (ns) at REF_POINT."""
    from pathlib import Path
    from liberty.parser import parse_liberty
    lib = parse_liberty(Path(path).read_text())
    out = {}
    for c in lib.get_groups("cell"):
        d = {"caps": {}, "arcs": [], "leakage": c["cell_leakage_power"]}
        for pin in c.get_groups("pin"):
            if pin["capacitance"] is not None:
                d["caps"][pin.args[0]] = float(pin["capacitance"])
            for t in pin.get_groups("timing"):
                if not t.get_groups("cell_rise"):
                    continue          # a setup or hold constraint
                arc = {"from": t["related_pin"].value, "to": pin.args[0],
                       "type": str(t["timing_type"]),
                       "when": t["when"].value if t["when"] else "",
                       "sdf_cond": t["sdf_cond"].value if t["sdf_cond"] else ""}
                for k in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
                    tab = t.get_groups(k)[0]
                    arc[k] = float(tab.get_array("values")[REF_POINT])
                    arc["slew"] = float(tab["index_1"][0].value.split(",")[REF_POINT[0]])
                    arc["load"] = float(tab["index_2"][0].value.split(",")[REF_POINT[1]])
                d["arcs"].append(arc)
        out[c.args[0]] = d
    return out
