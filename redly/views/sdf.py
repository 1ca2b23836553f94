"""SDF from OpenSTA made ready for Icarus Verilog.

OpenSTA writes one conditional IOPATH per trim code (COND with the
Liberty's sdf_cond).  Icarus 13 matches no COND entry to the models'
conditional paths (it annotates nothing and says nothing), but it annotates
an entry without COND onto every path from that input to that output.  So
for each instance the entries whose COND holds for its trim pins are kept,
without the COND; an edge-triggered path (the pulse generator's CLK) gets
its edge.  An arc whose rise and fall come from two Liberty timing groups
(a pulse's opening and closing) is written by OpenSTA as two entries, the
rising one with a single value, which SDF applies to every transition: the
two are merged into one entry with both.  The result carries exactly the
delays of the code in force."""
from __future__ import annotations

import re

# (cell type prefix, input) whose model paths are edge-sensitive
EDGE = {("pulsegen", "CLK"): "posedge"}


def _holds(cond: str, pins: dict) -> bool:
    """Whether an sdf_cond like "T0==1'b1 && T1==1'b0" holds for pins {T0: 1, ...}."""
    for term in cond.split("&&"):
        m = re.fullmatch(r"\s*(\w+)\s*==\s*1'b([01])\s*", term)
        if not m:
            raise ValueError(f"cannot read the SDF condition {cond!r}")
        pin, v = m.group(1), int(m.group(2))
        if pin not in pins:
            raise ValueError(f"the SDF condition {cond!r} names {pin}, whose value was not given")
        if pins[pin] != v:
            return False
    return True


def resolve(text: str, codes: dict[str, dict[str, int]]) -> str:
    """`text`: OpenSTA's SDF; `codes`: {instance: {trim pin: 0 or 1}} of every
    instance with conditional entries."""
    out, cell, inst = [], "", ""
    lines = text.splitlines()
    i = 0
    kept: dict[tuple, list] = {}          # (src, dst) -> [indent, [rise, fall]] of this instance
    out_entries: dict[tuple, list] = {}
    while i < len(lines):
        line = lines[i]
        m = re.search(r'\(CELLTYPE "(\w+)"\)', line)
        if m:
            cell = m.group(1)
        m = re.search(r"\(INSTANCE\s*([^)]*)\)", line)
        if m:
            inst = m.group(1).strip()
            kept = {}
        m = re.match(r"(\s*)\(COND (.*)$", line)
        if m:
            # the COND line, then its IOPATH line closed by one extra paren
            body = lines[i + 1]
            if inst not in codes:
                raise ValueError(f"instance {inst} ({cell}) has conditional delays and no trim code given")
            if _holds(m.group(2), codes[inst]):
                p = re.match(r"(\s*)\(IOPATH (\w+) (\w+) (.*)\)\)\s*$", body)
                if not p:
                    raise ValueError(f"cannot read the SDF entry {body.strip()!r}")
                src = p.group(2)
                edge = next((e for (fam, pin), e in EDGE.items() if fam in cell and pin == src), None)
                src = f"({edge} {src})" if edge else src
                vals = re.findall(r"\(([\d.:-]*)\)", p.group(4))
                key = (src, p.group(3))
                if key not in kept:
                    kept[key] = [m.group(1), ["", ""]]
                    out.append(("entry", inst, key))
                slot = kept[key][1]
                if len(vals) == 1:
                    slot[0] = vals[0] or slot[0]
                else:
                    slot[0], slot[1] = vals[0] or slot[0], vals[1] or slot[1]
                out_entries[(inst, key)] = kept[key]
            i += 2
            continue
        out.append(line)
        i += 1
    text_out = []
    for item in out:
        if isinstance(item, tuple):
            _, ins, key = item
            indent, (rise, fall) = out_entries[(ins, key)]
            text_out.append(f"{indent}(IOPATH {key[0]} {key[1]} ({rise}) ({fall}))")
        else:
            text_out.append(item)
    return "\n".join(text_out) + "\n"
