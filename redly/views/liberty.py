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
              "decap": {"dont_touch": "true", "dont_use": "true"},
              # the router places it where a net needs it (LEF CLASS CORE ANTENNACELL); synthesis may not
              "diode": {"dont_use": "true"}}


def num(v: float) -> str:
    return f"{v:.6g}"


def _row(vals) -> EscapedString:
    return EscapedString(", ".join(num(v) for v in vals))


def table(name: str, template: str, slews, loads, values) -> Group:
    g = Group(name, [template])
    g.attributes += [Attribute("index_1", [_row(slews)]), Attribute("index_2", [_row(loads)]),
                     Attribute("values", [_row(r) for r in values])]
    return g


def table1(name: str, template: str, index, values) -> Group:
    g = Group(name, [template])
    g.attributes += [Attribute("index_1", [_row(index)]), Attribute("values", [_row(values)])]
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
    from ..char.constraint import D_SLEWS
    g = Group("lu_table_template", ["constraint_template"])
    # each table gives its own index_2: the edge rates of its closing edge
    g.attributes += [Attribute("variable_1", "constrained_pin_transition"),
                     Attribute("variable_2", "related_pin_transition"),
                     Attribute("index_1", [_row(D_SLEWS)]), Attribute("index_2", [_row((0.05, 0.2))])]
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
    g = _head(cv, d, KIND_ATTRS.get(spec.kind, {}))
    for p in spec.inputs:
        pin = Group("pin", [p])
        pa = pin.attributes
        pa.append(Attribute("direction", "input"))
        if d and p in d.get("pin_cap", {}):
            c = d["pin_cap"][p]
            pa += [Attribute("capacitance", num((c["rise"] + c["fall"]) / 2)),
                   Attribute("rise_capacitance", num(c["rise"])),
                   Attribute("fall_capacitance", num(c["fall"]))]
        if d and d.get("slews"):
            pa.append(Attribute("max_transition", num(d["slews"][-1])))
        pa += [Attribute("related_power_pin", "VPWR"), Attribute("related_ground_pin", "VGND")]
        g.groups.append(pin)
    for o in spec.outputs:
        pin = Group("pin", [o])
        pa = pin.attributes
        pa += [Attribute("direction", "output"),
               Attribute("function", _q(logic.liberty(logic.parse(spec.function[o]))))]
        mine = [a for a in (d or {}).get("arcs", []) if a["out"] == o]
        if mine:
            pa += [Attribute("max_capacitance", num(max(d["loads"]))),
                   Attribute("max_transition", num(_max_transition(mine)))]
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


def _head(cv, d, kind_attrs: dict | None = None) -> Group:
    """A cell group with area, footprint, the kind's attributes, leakage and power pins."""
    spec = cv.spec
    g = Group("cell", [cv.name])
    g.attributes.append(Attribute("area", num(round(cv.width * T.HEIGHT, 4))))
    g.attributes.append(Attribute("cell_footprint", _q(spec.family)))
    g.attributes += [Attribute(k, v) for k, v in (kind_attrs or {}).items()]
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


def _max_transition(tabs: list[dict]) -> float:
    """The slowest output transition of a pin's tables (its max_transition, as the kit gives it)."""
    return max(v for t in tabs for k in ("rise_transition", "fall_transition") if k in t
               for row in t[k] for v in row)


def latch_cell(cv, d: dict | None, corner: Corner) -> Group:
    """A latch transparent while P is high and PN low.  A 1 is written
    through P and a 0 through PN: Q rises from P's rising edge and falls
    from PN's falling edge; D rising is constrained to P's closing (falling)
    edge, D falling to PN's closing (rising) edge.  Minimum pulse widths:
    P high to write a 1, PN low to write a 0.  The opening arcs are tabled
    against the edge rates a pulse generator gives P and PN, setup and hold
    against D's transition and the closing edge's rate (latch.py)."""
    g = _head(cv, d)
    lt = Group("latch", ["IQ", "IQN"])
    lt.attributes += [Attribute("enable", _q("P")), Attribute("data_in", _q("D"))]
    g.groups.append(lt)
    dpin = _in_pin("D", d)
    if d:
        dpin.attributes.insert(-2, Attribute("max_transition", num(d["slews"][-1])))
        for clk, edge, kinds in (("P", "rise", ("setup_falling", "hold_falling")),
                                 ("PN", "fall", ("setup_rising", "hold_rising"))):
            for kind in kinds:
                tg = Group("timing", [])
                tg.attributes += [Attribute("related_pin", _q(clk)), Attribute("timing_type", kind)]
                tg.groups.append(table(f"{edge}_constraint", "constraint_template", d["d_slews"],
                                       d["constraint_clock_slews"][clk], d[kind.split("_")[0]][edge]))
                dpin.groups.append(tg)
    g.groups.append(dpin)
    for clk, level in (("P", "high"), ("PN", "low")):
        pin = _in_pin(clk, d)
        pin.attributes.insert(1, Attribute("clock", "true"))
        if d:
            pin.attributes.insert(-2, Attribute("max_transition", num(d["clock_max_transition"])))
            pin.attributes.append(Attribute(f"min_pulse_width_{level}", num(d["min_pulse_width"][clk])))
        g.groups.append(pin)
    q = Group("pin", [cv.spec.outputs[0]])
    q.attributes += [Attribute("direction", "output"), Attribute("function", _q("IQ"))]
    if d:
        q.attributes += [Attribute("max_capacitance", num(max(d["loads"]))),
                         Attribute("max_transition", num(_max_transition([d["dq"], d["open"]])))]
    q.attributes += [Attribute("related_power_pin", "VPWR"), Attribute("related_ground_pin", "VGND")]
    if d:
        q.groups += _arc("D", "positive_unate", "combinational", d, d["dq"])
        for clk, kind, edge in (("P", "rising_edge", "rise"), ("PN", "falling_edge", "fall")):
            tg = Group("timing", [])
            tg.attributes += [Attribute("related_pin", _q(clk)), Attribute("timing_type", kind)]
            slews = d["open_slews"][clk]
            for k in (f"cell_{edge}", f"{edge}_transition"):
                tg.groups.append(table(k, "delay_template", slews, d["loads"], d["open"][k]))
            q.groups.append(tg)
            ip = Group("internal_power", [])
            ip.attributes.append(Attribute("related_pin", _q(clk)))
            ip.groups.append(table(f"{edge}_power", "energy_template", slews, d["loads"],
                                   d["open"][f"{edge}_power"]))
            q.groups.append(ip)
    g.groups.append(q)
    return g


# a pulse on P opens after the rising CLK edge and closes after the same edge:
# OpenSTA carries a clock through combinational arcs only, and takes a pulse
# clock's closing edge from the clock edge that opened it, so each output has
# one arc per edge, both from CLK's rising edge (combinational_rise and
# _fall keep CLK's falling edge from making a second pulse)
PULSE = {"P": ("rise_triggered_high_pulse", "IQ",
               (("positive_unate", "combinational_rise", "rise"), ("negative_unate", "combinational_fall", "fall"))),
         "PN": ("rise_triggered_low_pulse", "IQN",
                (("negative_unate", "combinational_fall", "fall"), ("positive_unate", "combinational_rise", "rise")))}


def pulse_cell(cv, d: dict | None, corner: Corner) -> Group:
    """A pulse generator: after each rising CLK edge, P pulses high (PN low)
    for the width the trim code sets.  Each output is a pulse clock
    (pulse_clock) with, per width code, an arc for its opening edge and one
    for its closing edge, both from CLK's rising edge.  Its tables are on
    its own load axis (both outputs loaded by the same fraction of their
    nominal loads).  CLK carries the clock power per code and the shortest
    high and low times that still give the full pulse; trim pins are inputs
    with capacitance and no arcs.  Its function is the textbook one-shot, a
    flop set by the rising CLK and cleared by its own output (P = IQ): a
    combinational function of CLK would let OpenSTA, whenever the trim pins
    are constant (tied), take the arc senses from the function and drop the
    closing arcs."""
    g = _head(cv, d)
    ff = Group("ff", ["IQ", "IQN"])
    ff.attributes += [Attribute("clocked_on", _q("CLK")), Attribute("next_state", _q("1")),
                      Attribute("clear", _q("IQ"))]
    g.groups.append(ff)
    ck = _in_pin("CLK", d)
    ck.attributes.insert(1, Attribute("clock", "true"))
    if d:
        ck.attributes.insert(-2, Attribute("max_transition", num(d["slews"][-1])))
        ck.attributes += [Attribute("min_pulse_width_high", num(d["min_clock"]["high"])),
                          Attribute("min_pulse_width_low", num(d["min_clock"]["low"]))]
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
            tp = _in_pin(p, d)
            if d:
                tp.attributes.insert(-2, Attribute("max_transition", num(d["slews"][-1])))
            g.groups.append(tp)
    for o in cv.spec.outputs:
        sense, function, arcs = PULSE[o]
        pin = Group("pin", [o])
        pin.attributes += [Attribute("direction", "output"), Attribute("function", _q(function)),
                           Attribute("pulse_clock", sense)]
        loads = d["out_loads"][o] if d else None
        mine = [a for a in (d or {}).get("arcs", []) if a["out"] == o]
        if d:
            pin.attributes += [Attribute("max_capacitance", num(max(loads))),
                               Attribute("max_transition", num(_max_transition(mine)))]
        pin.attributes += [Attribute("related_power_pin", "VPWR"), Attribute("related_ground_pin", "VGND")]
        for arc in mine:
            for tsense, kind, edge in arcs:
                tg = Group("timing", [])
                tg.attributes += [Attribute("related_pin", _q("CLK")), Attribute("timing_sense", tsense),
                                  Attribute("timing_type", kind)]
                if arc["when"]:
                    tg.attributes += [Attribute("when", _q(arc["when"])), Attribute("sdf_cond", _q(arc["sdf_cond"]))]
                for k in (f"cell_{edge}", f"{edge}_transition"):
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
    (nW), each arc's delays and transitions (ns) at REF_POINT, and the
    constraints (setup, hold, minimum pulse widths) there.  An arc whose
    edges are spread over several timing groups (a pulse's opening and
    closing) is one entry with the tables it has."""
    from pathlib import Path
    from liberty.parser import parse_liberty
    lib = parse_liberty(Path(path).read_text())
    out = {}
    for c in lib.get_groups("cell"):
        d = {"caps": {}, "arcs": [], "leakage": c["cell_leakage_power"], "checks": [], "mpw": {},
             "max_cap": {}, "energy": []}
        arcs = {}
        for pin in c.get_groups("pin"):
            name = pin.args[0]
            if pin["capacitance"] is not None:
                d["caps"][name] = float(pin["capacitance"])
            if pin["max_capacitance"] is not None:
                d["max_cap"][name] = float(pin["max_capacitance"])
            for ip in pin.get_groups("internal_power"):
                e = {"pin": name, "related": ip["related_pin"].value if ip["related_pin"] else name,
                     "when": ip["when"].value if ip["when"] else ""}
                for k in ("rise_power", "fall_power"):
                    for tab in ip.get_groups(k):
                        e[k] = _at(tab)
                d["energy"].append(e)
            for lvl in ("high", "low"):
                if pin[f"min_pulse_width_{lvl}"] is not None:
                    d["mpw"][(name, lvl)] = float(pin[f"min_pulse_width_{lvl}"])
            for t in pin.get_groups("timing"):
                kind = str(t["timing_type"]) if t["timing_type"] else "combinational"
                if kind.startswith(("setup", "hold")):
                    for edge in ("rise", "fall"):
                        for tab in t.get_groups(f"{edge}_constraint"):
                            d["checks"].append({"kind": kind, "pin": name, "related": t["related_pin"].value,
                                                "edge": edge, "value": _at(tab)})
                    continue
                when = t["when"].value if t["when"] else ""
                key = (t["related_pin"].value, name, when)
                arc = arcs.setdefault(key, {"from": key[0], "to": name, "type": kind, "when": when,
                                            "sdf_cond": t["sdf_cond"].value if t["sdf_cond"] else ""})
                for k in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
                    for tab in t.get_groups(k):
                        arc[k] = _at(tab)
                        arc["slew"] = float(tab["index_1"][0].value.split(",")[REF_POINT[0]])
                        arc["load"] = float(tab["index_2"][0].value.split(",")[REF_POINT[1]])
        d["arcs"] = list(arcs.values())
        out[c.args[0]] = d
    return out


def _at(tab) -> float:
    """A table's value at REF_POINT (the middle of a 3 x 3 constraint table)."""
    vals = tab.get_array("values")
    i = min(REF_POINT[0], vals.shape[0] - 1)
    j = min(REF_POINT[1], vals.shape[1] - 1) if vals.ndim > 1 else None
    return float(vals[i, j] if j is not None else vals[i])
