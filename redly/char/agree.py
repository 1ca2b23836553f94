"""`redly agree OLD NEW`: every number of two Liberty files side by side.

A change of characterisation method must keep the numbers: this reads both
files into flat {path: values} maps (path: cell / pin / timing's related pin,
when and type / table or attribute) and reports, per cell and kind of
figure, the largest relative difference, with a limit."""
from __future__ import annotations

import re
from pathlib import Path

# groups whose arguments name them; timing and internal_power are named by their attributes
_GROUP = re.compile(r"^\s*(\w+)\s*\(([^)]*)\)\s*\{\s*$")
_ATTR = re.compile(r"^\s*(\w+)\s*:\s*(.*?)\s*;\s*$")
_VALUES = re.compile(r"values\s*\((.*?)\)\s*;", re.S)
NAMING = ("related_pin", "when", "timing_type", "related_pg_pin")


def flatten(text: str) -> dict[tuple, list[float]]:
    """Numbers of a Liberty file by their place in it."""
    out: dict[tuple, list[float]] = {}
    stack: list[list] = []          # [name, args, attrs, entries]
    text = re.sub(r"\\\n", " ", text)
    lines = text.splitlines()
    i = 0
    while i < len(lines):
        line = lines[i]
        m = _GROUP.match(line)
        if m:
            stack.append([m.group(1), m.group(2).strip().strip('"'), {}, []])
        elif line.strip() == "}":
            name, args, attrs, entries = stack.pop()
            label = f"{name}({args})" if args and name not in ("timing", "internal_power") else \
                name + "[" + ",".join(f"{k}={attrs[k]}" for k in NAMING if k in attrs) + "]"
            for key, vals in entries:
                if stack:
                    stack[-1][3].append(((label, *key), vals))
                elif name != "library":
                    out[(label, *key)] = vals
                else:
                    out[key] = vals
            if not stack:
                pass
        else:
            a = _ATTR.match(line)
            if a and stack:
                k, v = a.group(1), a.group(2).strip('"')
                stack[-1][2][k] = v
                try:
                    stack[-1][3].append(((k,), [float(v)]))
                except ValueError:
                    pass
            elif "values" in line and stack:
                chunk = line
                while ");" not in chunk:
                    i += 1
                    chunk += lines[i]
                nums = [float(x) for x in re.findall(r"[-+]?\d+\.?\d*(?:[eE][-+]?\d+)?",
                                                      _VALUES.search(chunk).group(1))]
                stack[-1][3].append((("values",), nums))
        i += 1
    return out


def compare(old: Path, new: Path, limit: float = 0.02, floor: float = 1e-3) -> tuple[list[str], bool]:
    """Rows of the largest relative difference per cell and figure kind.
    `floor`: differences below this absolute value (ns, pF, pJ, nW) count as
    equal, since a relative difference of two near-zero numbers means nothing."""
    a, b = flatten(Path(old).read_text()), flatten(Path(new).read_text())
    missing = sorted(set(a) ^ set(b))
    worst: dict[tuple, tuple] = {}
    for key in sorted(set(a) & set(b)):
        cell = next((k for k in key if k.startswith("cell(")), "library")
        kind = (key[-2] if key[-1] == "values" else key[-1]).split("(")[0]
        for x, y in zip(a[key], b[key]):
            d = abs(x - y)
            r = 0.0 if d <= floor else d / max(abs(x), abs(y))
            if r >= worst.get((cell, kind), (-1,))[0]:
                worst[(cell, kind)] = (r, x, y, key)
    ok = not missing and all(w[0] <= limit for w in worst.values())
    lines = [f"| cell | figure | max relative difference | old | new |", "|---|---|---:|---:|---:|"]
    for (cell, kind), (r, x, y, key) in sorted(worst.items()):
        lines.append(f"| {cell[5:-1].split('__')[-1] if cell != 'library' else cell} | {kind} | "
                     f"{100 * r:.2f} %{' OVER' if r > limit else ''} | {x:g} | {y:g} |")
    for k in missing[:20]:
        lines.append(f"| missing in one file | {' / '.join(k)} | | | |")
    return lines, ok
