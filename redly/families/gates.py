"""The logic family: every gate as data -- its stages, pins and drives -- drawn
by the stage generator (redly/gates).

A stage is an output net and its pull-down network written as an
expression (`&` series, `|` parallel; the pull-up is the dual).  In a
series stack the first input named sits nearest the output: A of nand2,
A1 of aoi21 are the fast inputs, as in the kit.  Pull-downs are
nfet_01v8_lvt at W 0.52 and pull-ups pfet_01v8 at W 0.79 (the rows' full
heights); drive D is D fingers of every device of the output stage.
Cells of two or more stages drive their inner nets from stages of one or
two fingers.
"""
from __future__ import annotations

from ..cell import CellSpec
from ..gates.layout import Cell, Stage, draw as draw_stages

# name: (function per output, inputs, stages as (out, pull-down, fingers: 'D' = the drive), drives)
# fingers may be a number or a function of the drive
D = "D"


def _half(d):
    return max(1, d // 2)


TABLE = {
    "nand2": ({"Y": "~(A&B)"}, ("A", "B"), [("Y", "A&B", D)], (1, 2, 4, 8)),
    "nand3": ({"Y": "~(A&B&C)"}, ("A", "B", "C"), [("Y", "A&B&C", D)], (1, 2, 4)),
    "nand4": ({"Y": "~(A&B&C&D)"}, ("A", "B", "C", "D"), [("Y", "A&B&C&D", D)], (1, 2, 4)),
    "nor2": ({"Y": "~(A|B)"}, ("A", "B"), [("Y", "A|B", D)], (1, 2, 4, 8)),
    "nor3": ({"Y": "~(A|B|C)"}, ("A", "B", "C"), [("Y", "A|B|C", D)], (1, 2, 4)),
    "nor4": ({"Y": "~(A|B|C|D)"}, ("A", "B", "C", "D"), [("Y", "A|B|C|D", D)], (1, 2, 4)),
    "and2": ({"X": "A&B"}, ("A", "B"), [("Xb", "A&B", _half), ("X", "Xb", D)], (1, 2, 4)),
    "and3": ({"X": "A&B&C"}, ("A", "B", "C"), [("Xb", "A&B&C", _half), ("X", "Xb", D)], (1, 2, 4)),
    "or2": ({"X": "A|B"}, ("A", "B"), [("Xb", "A|B", _half), ("X", "Xb", D)], (1, 2, 4)),
    "or3": ({"X": "A|B|C"}, ("A", "B", "C"), [("Xb", "A|B|C", _half), ("X", "Xb", D)], (1, 2, 4)),
    "aoi21": ({"Y": "~((A1&A2)|B1)"}, ("A1", "A2", "B1"), [("Y", "(A1&A2)|B1", D)], (1, 2)),
    "oai21": ({"Y": "~((A1|A2)&B1)"}, ("A1", "A2", "B1"), [("Y", "(A1|A2)&B1", D)], (1, 2)),
    "aoi22": ({"Y": "~((A1&A2)|(B1&B2))"}, ("A1", "A2", "B1", "B2"), [("Y", "(A1&A2)|(B1&B2)", D)], (1, 2)),
    "oai22": ({"Y": "~((A1|A2)&(B1|B2))"}, ("A1", "A2", "B1", "B2"), [("Y", "(A1|A2)&(B1|B2)", D)], (1, 2)),
    "a21o": ({"X": "(A1&A2)|B1"}, ("A1", "A2", "B1"), [("Xb", "(A1&A2)|B1", 1), ("X", "Xb", D)], (1, 2)),
    "o21a": ({"X": "(A1|A2)&B1"}, ("A1", "A2", "B1"), [("Xb", "(A1|A2)&B1", 1), ("X", "Xb", D)], (1, 2)),
    "xor2": ({"X": "A^B"}, ("A", "B"), [("Xn", "A|B", 1), ("X", "(A&B)|Xn", D)], (1, 2)),
    "xnor2": ({"Y": "~(A^B)"}, ("A", "B"), [("Yn", "A&B", 1), ("Y", "(A|B)&Yn", D)], (1, 2)),
    "mux2i": ({"Y": "~((A0&~S)|(A1&S))"}, ("A0", "A1", "S"),
              [("Sb", "S", 1), ("Y", "(A0&Sb)|(A1&S)", D)], (1, 2)),
    "mux2": ({"X": "(A0&~S)|(A1&S)"}, ("A0", "A1", "S"),
             [("Sb", "S", 1), ("Xb", "(A0&Sb)|(A1&S)", _half), ("X", "Xb", D)], (1, 2, 4)),
    "maj3": ({"X": "(A&B)|(A&C)|(B&C)"}, ("A", "B", "C"),
             [("Xb", "(A&(B|C))|(B&C)", 1), ("X", "Xb", D)], (1, 2)),
    "ha": ({"COUT": "A&B", "SUM": "A^B"}, ("A", "B"),
           [("Cb", "A&B", 1), ("COUT", "Cb", D), ("Sb", "(A|B)&Cb", 1), ("SUM", "Sb", D)], (1, 2)),
    "fa": ({"COUT": "(A&B)|(A&CIN)|(B&CIN)", "SUM": "A^B^CIN"}, ("A", "B", "CIN"),
           [("Cb", "(A&(B|CIN))|(B&CIN)", 1), ("COUT", "Cb", D),
            ("Sb", "((A|B|CIN)&Cb)|(A&B&CIN)", 1), ("SUM", "Sb", D)], (1, 2)),
    "clkinv": ({"Y": "~A"}, ("A",), [("Y", "A", D)], (1, 2, 4, 8)),
    "clkbuf": ({"X": "A"}, ("A",), [("Xb", "A", _half), ("X", "Xb", D)], (1, 2, 4, 8, 16)),
    # hold repair: four inverters, the middle two of long channels
    # (L 0.8 um: delay from the channel, not from area spent on load; the
    # widths stay the rows' own, which the strip bands' contacts land on)
    "dly": ({"X": "A"}, ("A",), [("d1", "A", 1), ("d2", "d1", 1, {"l": 0.8}),
                                 ("d3", "d2", 1, {"l": 0.8}), ("X", "d3", D)], (1, 2, 4)),
}


# What the logic family is to hold beyond the table: cells of other kinds
# than a static CMOS stage list, drawn by modules of their own -- those
# drawn (OTHERS: both constants in one cell, families/tie.py) and those to
# come (PLANNED: flip-flops).  The figures list counts the family against
# TABLE and both.
OTHERS = {"conb": (1,)}
PLANNED = {"dfxtp": (1, 2), "dfrtp": (1, 2)}

# Cells of the table the stage generator does not wire yet (its li1/met1
# router finds no wiring in MAX_TRIES widenings): left out of the library,
# and standing in the figures list (TARGETS.md) until drawn.
UNWIRED = ("nand4_4", "nor4_4", "xnor2_2", "mux2i_2", "mux2_4", "ha_1", "ha_2", "fa_1", "fa_2")


# Cells drawn clean (DRC, LVS and the function check passed on them) but held
# out of the library for now: characterising the whole family at every
# shipped corner takes CI past its hour on two cores (issue 13's figure);
# they come back as characterisation gets faster.  The library keeps drive 1
# of every function, the inverters, buffers and delays for clock and hold.
DEFERRED = ("nand2_8", "nor2_8", "nand3_4", "nor3_4", "nand4_2", "nor4_2", "aoi22_2", "oai22_2",
            "mux2_2", "maj3_2", "clkbuf_16",
            "nand2_4", "nor2_4", "nand3_2", "nor3_2", "and2_2", "and2_4", "and3_2", "and3_4",
            "or2_2", "or2_4", "or3_2", "or3_4", "aoi21_2", "oai21_2", "aoi22_1", "oai22_1",
            "a21o_2", "o21a_2", "xor2_2")


def _fingers(f, d):
    return d if f == D else f(d) if callable(f) else f


def cell(spec: CellSpec) -> Cell:
    stages = [Stage(out, net, fingers=_fingers(f, spec.drive), **(extra[0] if extra else {}))
              for out, net, f, *extra in spec.params["stages"]]
    return Cell(spec.name, stages, spec.inputs, spec.outputs)


def draw(spec: CellSpec):
    return draw_stages(cell(spec))


def _depth(tree) -> int:
    """Transistors in series on the longest path through a network."""
    if tree[0] == "g":
        return 1
    kids = [_depth(k) for k in tree[1]]
    return sum(kids) if tree[0] == "s" else max(kids)


def _timing(function, stages) -> dict:
    """What the characterisation window needs to know (nldm.window_ns): the
    output stage's deepest stack (its edge is that many times slower into a
    load, and a stack's inner nodes draw out the edge's last millivolts) and
    the delay of the stages (0.4 ns at 1.8 V each per fet in the stack, a
    long channel stage four times that)."""
    from ..gates import network as N
    stack, settle = 1, 0.0
    for out, net, f, *extra in stages:
        tree = N.sp_tree(net)
        depth = max(_depth(tree), _depth(N.dual(tree)))
        if out in function:
            stack = max(stack, depth)
        settle += 0.4 * depth * (4 if extra and extra[0].get("l", 0) > 0.5 else 1)
    return {"stack": stack, "settle": round(settle, 2)}


def specs():
    for fam, (function, inputs, stages, drives) in TABLE.items():
        for d in drives:
            if f"{fam}_{d}" in UNWIRED + DEFERRED:
                continue
            yield CellSpec(fam, d, draw, function=dict(function), inputs=inputs, outputs=tuple(function),
                           description=f"{fam}, drive {d}", params=dict(stages=stages, **_timing(function, stages)))


def wanted() -> list[str]:
    """Every cell the logic family is to hold, by short name."""
    return ([f"{f}_{d}" for f, row in TABLE.items() for d in row[3]]
            + [f"{f}_{d}" for table in (OTHERS, PLANNED) for f, drives in table.items() for d in drives])
