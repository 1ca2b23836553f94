"""CDL and Verilog views, written from the cell's PDKMaster circuit."""
from __future__ import annotations

from ..draw import DEVICES

POWER = ("VGND", "VNB", "VPB", "VPWR")
RESISTOR = "sky130_fd_pr__res_generic_po"     # what Magic extracts a poly resistor as


def ports(cv) -> list[str]:
    spec = cv.spec
    return list(spec.inputs) + list(spec.outputs) + [p for p in POWER if p in cv.pins]


def _devices(cv):
    """(name, model, d, g, s, b, w, l) from the PDKMaster circuit."""
    for inst in cv.ckt.instances:
        if inst.prim.name not in {p for p, _ in DEVICES.values()}:
            continue        # a resistor: _resistors
        conn = {}
        for net in cv.ckt.nets:
            for port in net.childports:
                if port.inst is inst:
                    conn[port.name] = net.name
        model = next(m for k, (p, m) in DEVICES.items() if p == inst.prim.name)
        yield (inst.name, model, conn["sourcedrain2"], conn["gate"], conn["sourcedrain1"],
               conn["bulk"], float(inst.params["w"]), float(inst.params["l"]))


def cdl(cv) -> str:
    """The cell as a SPICE subcircuit with the kit's device subcircuits (X
    calls, as the kit's own sky130_fd_sc_hd netlists and Magic write them)."""
    out = [f".SUBCKT {cv.name} {' '.join(ports(cv))}"]
    for name, model, d, g, s, b, w, l in _devices(cv):
        out.append(f"X{name} {d} {g} {s} {b} {model} w={w:.3f} l={l:.3f}")
    for name, a, b, w, l in cv.resistors:
        out.append(f"X{name} {a} {b} {RESISTOR} w={w:.3f} l={l:.3f}")
    if getattr(cv, "diode", None):
        area, pj = cv.diode
        # area and perimeter in the units Magic writes and the kit's subcircuit takes (scale 1e-6)
        out.append(f"X0 VNB {cv.spec.inputs[0]} sky130_fd_pr__diode_pw2nd_05v5_lvt area={area * 1e12:g} "
                   f"perim={pj * 1e6:g}")
    out.append(f".ENDS {cv.name}")
    return "\n".join(out) + "\n"


def cdl_library(cvs) -> str:
    return "* redly_sc7 netlists (CDL)\n\n" + "\n".join(cdl(cv) for cv in cvs)


def verilog(cv, arcs: list | None = None, checks: list | None = None, mpw: dict | None = None) -> str:
    """Behavioural model with a specify block.  `arcs` are the cell's
    characterised arcs (views.liberty.summary) whose delays (ns) the paths
    carry, conditional ones under their sdf_cond; without them the paths
    carry 0 until the cell is characterised."""
    spec = cv.spec
    sig = list(spec.inputs) + list(spec.outputs)
    power = [p for p in POWER if p in cv.pins]
    allp = sig + power
    out = ["`celldefine", f"module {cv.name} ("]
    out.append("`ifdef USE_POWER_PINS")
    out.append("    " + ", ".join(allp))
    out.append("`else")
    out.append("    " + ", ".join(sig))
    out.append("`endif")
    out.append(");")
    for p in spec.inputs:
        out.append(f"    input  {p};")
    for p in spec.outputs:
        out.append(f"    output {p};")
    out.append("`ifdef USE_POWER_PINS")
    for p in power:
        out.append(f"    inout  {p};")
    out.append("`endif")
    if spec.kind == "latch":
        out += _latch_body(spec, arcs, checks, mpw)
    elif spec.kind == "pulse":
        out += _pulse_body(spec, arcs)
    else:
        for o, expr in spec.function.items():
            out.append(f"    assign {o} = {expr};")
        paths = [(i, o) for o in spec.outputs for i in spec.inputs]
        if paths:
            out += ["    /* verilator lint_off SPECIFYIGN */", "    specify"]
            if arcs:
                for a in arcs:
                    cond = f"if ({a['sdf_cond']}) " if a["sdf_cond"] else ""
                    out.append(f"        {cond}({a['from']} => {a['to']}) = "
                               f"({a['cell_rise']:.4f}, {a['cell_fall']:.4f});")
            else:
                for i, o in paths:
                    out.append(f"        ({i} => {o}) = (0.0, 0.0);")
            out += ["    endspecify", "    /* verilator lint_on SPECIFYIGN */"]
    out.append("endmodule")
    out.append("`endcelldefine")
    return "\n".join(out) + "\n"


def _delay(arcs, frm, to):
    for a in arcs or []:
        if a["from"] == frm and a["to"] == to:
            return a
    return None


def _check(checks, kind, related, edge) -> float:
    for c in checks or []:
        if c["kind"] == kind and c["related"] == related and c["edge"] == edge:
            return c["value"]
    return 0.0


def _latch_body(spec, arcs, checks=None, mpw=None) -> list[str]:
    """A latch that writes a 1 while P is high and a 0 while PN is low (the
    two paths of the cell); an open path with an unknown D, or an unknown
    enable where it could write, gives X, and so does a timing-check
    violation (notifier).  Paths and checks carry the tt Liberty values; an
    SDF annotates others.  Icarus 13 ignores timing checks (it says so at
    compile time); simulators that run them report the violation."""
    q = spec.outputs[0]
    mpw = mpw or {}
    out = ["    reg state, notifier, seen;",
           "    /* verilator lint_off LATCH */",
           "    always @(D or P or PN or notifier) begin",
           "        if (notifier !== seen) begin seen = notifier; state = 1'bx; end",
           "        else if (D === 1'b1) begin",
           "            if (P === 1'b1) state = 1'b1;",
           "            else if (P !== 1'b0 && state !== 1'b1) state = 1'bx;",
           "        end else if (D === 1'b0) begin",
           "            if (PN === 1'b0) state = 1'b0;",
           "            else if (PN !== 1'b1 && state !== 1'b0) state = 1'bx;",
           "        end else if (P !== 1'b0 || PN !== 1'b1) state = 1'bx;",
           "    end",
           "    /* verilator lint_on LATCH */",
           f"    assign {q} = state;",
           "    /* verilator lint_off SPECIFYIGN */",
           "    specify"]
    dq, pq, nq = _delay(arcs, "D", q), _delay(arcs, "P", q), _delay(arcs, "PN", q)
    r, f = (dq["cell_rise"], dq["cell_fall"]) if dq else (0.0, 0.0)
    out.append(f"        (D => {q}) = ({r:.4f}, {f:.4f});")
    r = pq["cell_rise"] if pq else 0.0
    out.append(f"        (posedge P => ({q} +: D)) = ({r:.4f}, {r:.4f});")
    f = nq["cell_fall"] if nq else 0.0
    out.append(f"        (negedge PN => ({q} +: D)) = ({f:.4f}, {f:.4f});")
    out.append(f"        $setuphold (negedge P, posedge D, {_check(checks, 'setup_falling', 'P', 'rise'):.4f}, "
               f"{_check(checks, 'hold_falling', 'P', 'rise'):.4f}, notifier);")
    out.append(f"        $setuphold (posedge PN, negedge D, {_check(checks, 'setup_rising', 'PN', 'fall'):.4f}, "
               f"{_check(checks, 'hold_rising', 'PN', 'fall'):.4f}, notifier);")
    out.append(f"        $width (posedge P, {mpw.get(('P', 'high'), 0.0):.4f}, 0, notifier);")
    out.append(f"        $width (negedge PN, {mpw.get(('PN', 'low'), 0.0):.4f}, 0, notifier);")
    out += ["    endspecify", "    /* verilator lint_on SPECIFYIGN */"]
    return out


def _pulse_body(spec, arcs) -> list[str]:
    """A one-shot: after each rising CLK edge P pulses high and PN low.  The
    pulse opens on CLK and closes once the output has opened; the module
    paths, one per width code, place both edges after the CLK edge (an SDF
    from another corner moves them), and an unknown trim code gives X."""
    bits = [p for p in spec.inputs if p.startswith("T")]
    out = ["    reg p = 1'b0, pn = 1'b1;",
           "    wire known = ^{" + ", ".join(reversed(bits)) + "} !== 1'bx;",
           "    always @(posedge CLK or posedge P)",
           "        if (P === 1'b1) p <= 1'b0;",
           "        else if (CLK === 1'b1) p <= 1'b1;",
           "    always @(posedge CLK or negedge PN)",
           "        if (PN === 1'b0) pn <= 1'b1;",
           "        else if (CLK === 1'b1) pn <= 1'b0;",
           "    assign P = known ? p : 1'bx;",
           "    assign PN = known ? pn : 1'bx;",
           "    /* verilator lint_off SPECIFYIGN */",
           "    specify"]
    for a in sorted(arcs or [], key=lambda a: (a["to"], a["when"])):
        if not a["sdf_cond"]:
            continue
        rise, fall = a.get("cell_rise", 0.0), a.get("cell_fall", 0.0)
        pol = "1'b1" if a["to"] == "P" else "1'b0"
        out.append(f"        if ({a['sdf_cond']}) (posedge CLK => ({a['to']} +: {pol})) = ({rise:.4f}, {fall:.4f});")
    if not arcs:
        out += ["        (posedge CLK => (P +: 1'b1)) = (0.0, 0.0);", "        (posedge CLK => (PN +: 1'b0)) = (0.0, 0.0);"]
    out += ["    endspecify", "    /* verilator lint_on SPECIFYIGN */"]
    return out


def verilog_library(cvs, timing: dict | None = None) -> str:
    head = ("// redly_sc7 behavioural models; path delays in ns from the tt Liberty\n"
            "`timescale 1ns/1ps\n\n")
    t = timing or {}
    return head + "\n".join(verilog(cv, **timing_args(t.get(cv.name, {}))) for cv in cvs)


def timing_args(d: dict) -> dict:
    return {"arcs": d.get("arcs"), "checks": d.get("checks"), "mpw": d.get("mpw")}
