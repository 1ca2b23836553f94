"""`make test`: build once, then every check as its own make target, two at
a time (CI has two cores), longest first; a summary table of each stage, its
result and its time, and a closing line `N passed, M failed`.  Each stage's
output goes to build/ci/<stage>.log; a failed stage's tail and the damage
stage's whole record are printed."""
from __future__ import annotations

import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

# (make target, what it shows), longest first so that two workers finish together
STAGES = [
    ("regen", "every corner re-characterised: committed Liberty and LEF equal the regenerated ones, byte for byte"),
    ("pnr", "OpenROAD block: STA tt/ss/ff, router DRC, merged-GDS DRC (Magic, KLayout) and LVS"),
    ("verify", "trim verification at tt, ss, ff, sf, fs and the ss/ff temperature extremes: monotonic codes, capture at every code over the band's floor, setup < 0 and 20-cycle hold at the working code, trim authority"),
    ("func", "ngspice on extracted netlists vs Verilog models (Icarus), tt and ss"),
    ("pair", "pulse generator and ten latches: OpenSTA from the Liberty against ngspice, tt ss ff, every code"),
    ("damage", "damaged copies caught by their checks"),
    ("drc", "Magic drc(full) + KLayout sky130A_mr.drc, cells between taps and abutment array"),
    ("lvs", "netgen LVS of every cell vs its hand-written CDL"),
    ("resim", "one arc per cell re-simulated within 10 % of the tt Liberty"),
    ("unit", "refusals, byte stability, pin grid"),
    ("pins", "LEF pins against the layout"),
    ("xor", "KLayout XOR vs every sky130_fd_sc_hd cell"),
    ("sta", "OpenSTA reads every Liberty file without a warning"),
    ("area", "cell areas beside sky130_fd_sc_hd"),
]
# after every other stage, since it reads the reports they write
LAST = ("targets", "the figures not yet met, measured from the reports (TARGETS.md)")
SHOW_WHOLE = {"damage"}


def _make(target: str, logdir: Path) -> tuple[str, bool, float]:
    t0 = time.time()
    log = logdir / f"{target}.log"
    # -o lib: the library was built once, before the stages; do not rebuild it in
    # each (but never on the build itself: `make -o lib lib` does nothing at all)
    hold = [] if target == "lib" else ["-o", "lib"]
    with open(log, "w") as f:
        p = subprocess.run(["make", "--no-print-directory", *hold, target], cwd=ROOT,
                           stdout=f, stderr=subprocess.STDOUT)
    dt = time.time() - t0
    ok = p.returncode == 0
    print(f"[test] {target:7s} {'pass' if ok else 'FAIL'} in {dt:6.0f} s", flush=True)
    return target, ok, dt


def main(argv=None) -> int:
    names = list(argv if argv is not None else sys.argv[1:]) or [s for s, _ in STAGES]
    unknown = [n for n in names if n not in dict(STAGES)]
    if unknown:
        print(f"redly test: no stage {unknown}; stages are {[s for s, _ in STAGES]}", file=sys.stderr)
        return 2
    logdir = ROOT / "build" / "ci"
    logdir.mkdir(parents=True, exist_ok=True)
    t0 = time.time()
    print("[test] lib: every cell from source", flush=True)
    results = [_make("lib", logdir)]
    if results[0][1]:
        with ThreadPoolExecutor(2) as ex:
            results += list(ex.map(lambda n: _make(n, logdir), names))
        results.append(_make(LAST[0], logdir))
    total = time.time() - t0
    for target, ok, _ in results:
        text = (logdir / f"{target}.log").read_text(errors="replace").splitlines()
        if target in SHOW_WHOLE or not ok:
            print(f"\n----- {target}: {'whole record' if ok else 'last 40 lines'} ({logdir / (target + '.log')})")
            print("\n".join(text if ok else text[-40:]))
    what = dict(STAGES, lib="every view of every cell, rebuilt from source", targets=LAST[1])
    print(f"\n| stage | result | time (s) | what |\n|---|---|---:|---|")
    for target, ok, dt in results:
        print(f"| {target} | {'pass' if ok else 'FAIL'} | {dt:.0f} | {what[target]} |")
    passed = sum(ok for _, ok, _ in results)
    failed = len(results) - passed
    print(f"| total (wall, two at a time) | | {total:.0f} | |\n")
    print(f"{passed} passed, {failed} failed")
    tl = logdir / f"{LAST[0]}.log"
    if tl.exists():
        print(f"\n----- the figures not yet met (make targets; {tl})")
        print(tl.read_text(errors="replace").rstrip())
    return 0 if failed == 0 else 1


if __name__ == "__main__":
    sys.exit(main())
