"""Cell functions: one Verilog-style expression per output (~ & | ^, 1'b0/1'b1),
parsed once, evaluated for any input state and rewritten in Liberty syntax."""
from __future__ import annotations

import itertools
import re

TOKEN = re.compile(r"\s*(1'b[01]|[A-Za-z_][A-Za-z0-9_]*|[~&|^()])")


def _tokens(expr: str) -> list[str]:
    out, pos = [], 0
    expr = expr.strip()
    while pos < len(expr):
        m = TOKEN.match(expr, pos)
        if not m:
            raise ValueError(f"cannot read {expr!r} at {expr[pos:]!r}")
        out.append(m.group(1))
        pos = m.end()
    return out


def parse(expr: str):
    """AST: ('const', v) | ('var', n) | ('not', a) | (op, a, b) with op in &|^."""
    toks = _tokens(expr)
    pos = 0

    def peek():
        return toks[pos] if pos < len(toks) else None

    def take():
        nonlocal pos
        pos += 1
        return toks[pos - 1]

    def binary(level):
        ops = ["|", "^", "&"][level]
        node = binary(level + 1) if level < 2 else unary()
        while peek() == ops:
            take()
            rhs = binary(level + 1) if level < 2 else unary()
            node = (ops, node, rhs)
        return node

    def unary():
        t = take()
        if t == "~":
            return ("not", unary())
        if t == "(":
            node = binary(0)
            if take() != ")":
                raise ValueError(f"unbalanced parentheses in {expr!r}")
            return node
        if t.startswith("1'b"):
            return ("const", int(t[-1]))
        if t is None or not re.match(r"[A-Za-z_]", t):
            raise ValueError(f"unexpected {t!r} in {expr!r}")
        return ("var", t)

    node = binary(0)
    if pos != len(toks):
        raise ValueError(f"trailing {toks[pos:]} in {expr!r}")
    return node


def evaluate(node, state: dict) -> int:
    k = node[0]
    if k == "const":
        return node[1]
    if k == "var":
        return int(state[node[1]])
    if k == "not":
        return 1 - evaluate(node[1], state)
    a, b = evaluate(node[1], state), evaluate(node[2], state)
    return {"&": a & b, "|": a | b, "^": a ^ b}[k]


def liberty(node) -> str:
    k = node[0]
    if k == "const":
        return str(node[1])
    if k == "var":
        return node[1]
    if k == "not":
        inner = liberty(node[1])
        return f"!{inner}" if node[1][0] in ("var", "const") else f"!({inner})"
    return f"({liberty(node[1])}{k}{liberty(node[2])})"


def states(names):
    """Every assignment of the named inputs, as dicts, in binary order."""
    names = list(names)
    for bits in itertools.product((0, 1), repeat=len(names)):
        yield dict(zip(names, bits))


def when(state: dict) -> tuple[str, str]:
    """Liberty `when` and its `sdf_cond` for a state of side inputs."""
    if not state:
        return "", ""
    w = "&".join(n if v else f"!{n}" for n, v in state.items())
    s = " && ".join(f"{n}==1'b{v}" for n, v in state.items())
    return w, s


def arcs(spec):
    """Combinational arcs: for each output and input, one arc per state of
    the other inputs in which the input toggles the output (no `when` for a
    single-input cell).  Yields (input, output, sense, side_state)."""
    for out, expr in spec.function.items():
        node = parse(expr)
        for pin in spec.inputs:
            others = [p for p in spec.inputs if p != pin]
            for side in states(others):
                lo = evaluate(node, {**side, pin: 0})
                hi = evaluate(node, {**side, pin: 1})
                if lo != hi:
                    yield pin, out, ("positive_unate" if hi > lo else "negative_unate"), side
