"""CDL and Verilog views, written from the cell's PDKMaster circuit."""
from __future__ import annotations

from ..draw import DEVICES

POWER = ("VGND", "VNB", "VPB", "VPWR")


def ports(cv) -> list[str]:
    spec = cv.spec
    return list(spec.inputs) + list(spec.outputs) + [p for p in POWER if p in cv.pins]


def _devices(cv):
    """(name, model, d, g, s, b, w, l) from the PDKMaster circuit."""
    for inst in cv.ckt.instances:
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
    out.append(f".ENDS {cv.name}")
    return "\n".join(out) + "\n"


def cdl_library(cvs) -> str:
    return "* redly_sc7 netlists (CDL)\n\n" + "\n".join(cdl(cv) for cv in cvs)


def verilog(cv, arcs: list | None = None) -> str:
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
        out += _latch_body(spec, arcs)
    elif spec.kind == "pulse":
        out += _pulse_body(spec, arcs)
    else:
        for o, expr in spec.function.items():
            out.append(f"    assign {o} = {expr};")
        paths = [(i, o) for o in spec.outputs for i in spec.inputs]
        if paths:
            out.append("    specify")
            if arcs:
                for a in arcs:
                    cond = f"if ({a['sdf_cond']}) " if a["sdf_cond"] else ""
                    out.append(f"        {cond}({a['from']} => {a['to']}) = "
                               f"({a['cell_rise']:.4f}, {a['cell_fall']:.4f});")
            else:
                for i, o in paths:
                    out.append(f"        ({i} => {o}) = (0.0, 0.0);")
            out.append("    endspecify")
    out.append("endmodule")
    out.append("`endcelldefine")
    return "\n".join(out) + "\n"


def _delay(arcs, frm, to, kind=None):
    for a in arcs or []:
        if a["from"] == frm and a["to"] == to and (kind is None or a.get("type") == kind):
            return a
    return None


def _latch_body(spec, arcs) -> list[str]:
    """A latch transparent while P is high (PN is its complement and
    carries no function of its own)."""
    q = spec.outputs[0]
    out = ["    reg state;",
           "    always @(D or P) if (P) state <= D;",
           f"    assign {q} = state;",
           "    specify"]
    dq, pq = _delay(arcs, "D", q), _delay(arcs, "P", q)
    r, f = (dq["cell_rise"], dq["cell_fall"]) if dq else (0.0, 0.0)
    out.append(f"        (D => {q}) = ({r:.4f}, {f:.4f});")
    r, f = (pq["cell_rise"], pq["cell_fall"]) if pq else (0.0, 0.0)
    out.append(f"        (posedge P => ({q} +: D)) = ({r:.4f}, {f:.4f});")
    out.append("    endspecify")
    return out


def _pulse_body(spec, arcs) -> list[str]:
    """A one-shot: on each rising CLK edge P goes high and PN low, each with
    its own opening and closing time for the code (ns, from the Liberty)."""
    bits = [p for p in spec.inputs if p.startswith("T")]
    timing = {}
    for a in arcs or []:
        if a["when"]:
            code = sum(1 << int(t[1:]) for t in a["when"].split("&") if not t.startswith("!"))
            # P: opens on its rise, closes on its fall; PN the other way round
            o, c = (a["cell_rise"], a["cell_fall"]) if a["to"] == "P" else (a["cell_fall"], a["cell_rise"])
            timing.setdefault(code, {})[a["to"]] = (o, c - o)
    out = ["    reg p, pn;", "    real po, pw, no, nw;", "    initial begin p = 1'b0; pn = 1'b1; end",
           "    always @(posedge CLK) begin",
           f"        case ({{{', '.join(reversed(bits))}}})"]
    for code in range(2 ** len(bits)):
        (po, pw), (no, nw) = timing.get(code, {}).get("P", (0.0, 0.1)), timing.get(code, {}).get("PN", (0.0, 0.1))
        out.append(f"            {len(bits)}'d{code}: begin po = {po:.4f}; pw = {pw:.4f}; "
                   f"no = {no:.4f}; nw = {nw:.4f}; end")
    out += ["            default: begin po = 0.0; pw = 0.1; no = 0.0; nw = 0.1; end", "        endcase",
            "        fork",
            "            begin #(po) p = 1'b1; #(pw) p = 1'b0; end",
            "            begin #(no) pn = 1'b0; #(nw) pn = 1'b1; end",
            "        join",
            "    end",
            "    assign P = p;", "    assign PN = pn;"]
    return out


def verilog_library(cvs, timing: dict | None = None) -> str:
    head = ("// redly_sc7 behavioural models; path delays in ns from the tt Liberty\n"
            "`timescale 1ns/1ps\n\n")
    return head + "\n".join(verilog(cv, (timing or {}).get(cv.name, {}).get("arcs")) for cv in cvs)
