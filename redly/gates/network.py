"""Series-parallel transistor networks and the diffusion strips that lay them out.

A static CMOS stage drives its output through a pull-down network of nfets
and a pull-up network of pfets.  Each is written as a positive expression of
the input nets: in the pull-down `&` is a series connection and `|` a
parallel one (Y = !(A & B) pulls down through A and B in series); the
pull-up is the dual unless a stage gives its own.

A network is laid in diffusion as an Euler trail of its transistor graph
(nets are vertices, transistors edges): consecutive transistors share a
source/drain, so a trail is a strip of alternating diffusion nodes and
gates.  The nfet and pfet rows share poly where their gate sequences agree,
so the two networks are searched together for trails with one gate order
(Uehara and VanCleemput's method, here by enumeration: the networks of one
stage hold a few transistors).
"""
from __future__ import annotations

import itertools
from dataclasses import dataclass

from .. import logic


@dataclass(frozen=True)
class Edge:
    gate: str
    a: str
    b: str


def sp_tree(expr: str):
    """('g', net) | ('s', kids) | ('p', kids) of a positive expression (& series, | parallel)."""
    def walk(node):
        k = node[0]
        if k == "var":
            return ("g", node[1])
        if k in "&|":
            kids = []
            for side in node[1:]:
                sub = walk(side)
                # flatten A & (B & C): one series chain
                kids += sub[1] if sub[0] == ("s" if k == "&" else "p") else [sub]
            return ("s" if k == "&" else "p", kids)
        raise ValueError(f"{expr!r}: a network is a positive expression of nets (& and |), not {k!r}")
    return walk(logic.parse(expr))


def dual(tree):
    if tree[0] == "g":
        return tree
    return ("p" if tree[0] == "s" else "s", [dual(k) for k in tree[1]])


def text(tree) -> str:
    if tree[0] == "g":
        return tree[1]
    op = "&" if tree[0] == "s" else "|"
    return "(" + op.join(text(k) for k in tree[1]) + ")"


def edges(tree, top: str, bottom: str, prefix: str) -> list[Edge]:
    """The transistors of `tree` between nets top and bottom; inner series
    nodes are named prefix0, prefix1 ..."""
    out: list[Edge] = []
    count = itertools.count()

    def walk(t, a, b):
        if t[0] == "g":
            out.append(Edge(t[1], a, b))
        elif t[0] == "p":
            for k in t[1]:
                walk(k, a, b)
        else:
            nodes = [a] + [f"{prefix}{next(count)}" for _ in t[1][:-1]] + [b]
            for k, (x, y) in zip(t[1], zip(nodes, nodes[1:])):
                walk(k, x, y)
    walk(tree, top, bottom)
    return out


def trails(es: list[Edge], limit: int = 4000) -> list[list[list]]:
    """Covers of the graph by the fewest edge-disjoint trails, each trail
    [net, gate, net, gate, ..., net], up to `limit` of them."""
    deg: dict[str, int] = {}
    for e in es:
        deg[e.a] = deg.get(e.a, 0) + 1
        deg[e.b] = deg.get(e.b, 0) + 1
    odd = sorted(n for n, d in deg.items() if d % 2)
    need = max(1, len(odd) // 2)
    found: list[list[list]] = []

    def extend(used: frozenset, done: list, cur: list):
        if len(found) >= limit:
            return
        end = cur[-1]
        moved = False
        for i, e in enumerate(es):
            if i in used or end not in (e.a, e.b):
                continue
            moved = True
            nxt = e.b if end == e.a else e.a
            extend(used | {i}, done, cur + [e.gate, nxt])
        if not moved or len(used) == len(es):
            strips = done + [cur]
            if len(used) == len(es):
                if len(strips) == need:
                    found.append(strips)
            elif len(strips) < need:
                for s in sorted(deg):
                    if any(j not in used and s in (es[j].a, es[j].b) for j in range(len(es))):
                        extend(used, strips, [s])
    for s in sorted(deg):
        if not odd or s in odd:
            extend(frozenset(), [], [s])
    return found


def gates_of(strips: list[list]) -> list[str]:
    return [g for s in strips for g in s[1::2]]


def common_orders(n_edges: list[Edge], p_edges: list[Edge]) -> list[tuple[list, list]]:
    """(n strips, p strips) pairs whose gate sequences agree, fewest breaks first."""
    pn = trails(n_edges)
    pp = trails(p_edges)
    by_gates: dict[tuple, list] = {}
    for t in pp:
        by_gates.setdefault(tuple(gates_of(t)), []).append(t)
    out = []
    for t in pn:
        for u in by_gates.get(tuple(gates_of(t)), []):
            out.append((t, u))
    out.sort(key=lambda tu: (len(tu[0]) + len(tu[1]), _breaks_apart(*tu)))
    return out


def _breaks_apart(n: list, p: list) -> int:
    """How many strip breaks of one row fall where the other row runs on."""
    def cuts(strips):
        pos, out = 0, set()
        for s in strips[:-1]:
            pos += len(s) // 2
            out.add(pos)
        return out
    return len(cuts(n) ^ cuts(p))


def inner(net: str) -> bool:
    """An inner series node of a network (edges() names them out_n0, out_p1 ...)."""
    return "_" in net


def fold(strip: list, fingers: int, common: set = frozenset()) -> list:
    """A strip repeated `fingers` times, every other copy reversed, each
    sharing its end node with the next: the folded transistor of a wider
    device.  A node where three or more transistors meet (`common`: where a
    parallel group joins a series chain) is one node in every finger, as in
    the unfolded network; a series node between two single transistors is
    each finger's own (a stack per finger, as drawn: no wire joins them),
    but for the node two fingers meet on, which is theirs in common."""
    out = list(strip)
    for k in range(1, fingers):
        nxt = list(reversed(strip)) if k % 2 else list(strip)
        name = {t: f"{t}f{k}" for t in nxt[0::2] if inner(t) and t not in common}
        name[nxt[0]] = out[-1]
        out += [name.get(t, t) if i % 2 == 0 else t for i, t in enumerate(nxt)][1:]
    return out


def junctions(es: list) -> set:
    """Inner nodes where three or more transistors meet."""
    deg: dict = {}
    for e in es:
        for v in (e.a, e.b):
            deg[v] = deg.get(v, 0) + 1
    return {v for v, d in deg.items() if inner(v) and d >= 3}


def joins(strip: list, fingers: int) -> list:
    """The nodes consecutive fingers of a folded strip meet on."""
    return [strip[-1] if k % 2 else strip[0] for k in range(1, fingers)]
