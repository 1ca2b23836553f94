"""redly: the command line."""
from __future__ import annotations

import argparse
import sys
from pathlib import Path


def main(argv=None):
    ap = argparse.ArgumentParser(prog="redly", description="redly_sc7 standard-cell library generator for SKY130")
    sub = ap.add_subparsers(dest="cmd", required=True)
    sub.add_parser("list", help="list the cells the library offers")
    b = sub.add_parser("build", help="write every view of the cells (all if none named)")
    b.add_argument("cells", nargs="*")
    b.add_argument("--out", default="build", type=Path)
    b.add_argument("--no-pictures", action="store_true")
    d = sub.add_parser("datasheet", help="print a cell's datasheet (Markdown)")
    d.add_argument("cell")
    c = sub.add_parser("check", help="run a check: drc, lvs")
    c.add_argument("what", choices=["drc", "lvs", "func", "sta", "resim", "verify", "xor", "pins", "pair", "synth"])
    c.add_argument("--liberty", type=Path, help="resim: the Liberty file to hold the cells against; "
                                                "synth: the one to map onto (default the committed tt)")
    c.add_argument("cells", nargs="*")
    c.add_argument("--out", default="build", type=Path)
    c.add_argument("--report", type=Path)
    ch = sub.add_parser("char", help="characterise: extraction, ngspice at each corner, Liberty")
    ch.add_argument("--corners", nargs="+", default=["shipped"],
                    help="short (tt ss ff sf fs) or full names (ss_n40C_1v28); 'kit' the kit's 16, 'all' those "
                         "and sf, fs; 'shipped' (default) the corners the library's Liberty covers")
    ch.add_argument("--out", default="build", type=Path)
    ch.add_argument("--jobs", type=int, default=2)
    ch.add_argument("--libdir", type=Path, help="where the Liberty files go (default: the committed lib/)")
    ch.add_argument("--report", type=Path, help="where the time report goes")
    ch.add_argument("--rewrite", action="store_true",
                    help="write the Liberty files again from the saved data, without simulating")
    cp = sub.add_parser("compare", help="our cells beside sky130_fd_sc_hd on one bench")
    cp.add_argument("--corners", nargs="+", default=["tt", "ss"])
    cp.add_argument("--out", default="build", type=Path)
    cp.add_argument("--logic", action="store_true",
                    help="the logic family beside its sky130_fd_sc_hd namesakes instead: area, pin "
                         "capacitance, FO4 delay, energy, leakage; writes reports/compare_logic.md")
    mc = sub.add_parser("mc", help="mismatch Monte Carlo of the pulse width, every code")
    mc.add_argument("--out", default="build", type=Path)
    mc.add_argument("--runs", type=int, default=100)
    mc.add_argument("--report", type=Path, default=Path("reports/mc.md"))
    pr = sub.add_parser("pnr", help="place and route the block redly_pipeline; STA, DRC and LVS on it")
    pr.add_argument("--out", default="build", type=Path)
    pr.add_argument("--report", type=Path, default=Path("reports/pnr.md"))
    r = sub.add_parser("report", help="write a short report: area")
    r.add_argument("what", choices=["area"])
    r.add_argument("--out", type=Path)
    ag = sub.add_parser("agree", help="every number of two Liberty files side by side (method changes)")
    ag.add_argument("old", type=Path)
    ag.add_argument("new", type=Path)
    ag.add_argument("--limit", type=float, default=0.02)
    sub.add_parser("targets", help="measure the figures of targets.toml; print and write TARGETS.md")
    sub.add_parser("release", help="tag vVERSION if no figure is unmet and the tree is clean")
    args = ap.parse_args(argv)

    from .draw import DesignError
    from .kit import ToolError
    try:
        if args.cmd == "list":
            from . import library as L
            for n in L.names():
                s = L.SPECS[n]
                print(f"{n:28s} {s.kind:6s} {s.description}")
        elif args.cmd == "build":
            from .build import build
            build(args.cells, args.out, pictures=not args.no_pictures)
        elif args.cmd == "datasheet":
            from . import library as L
            from .views import datasheet
            print(datasheet.text(L.build(L.lookup(args.cell).name)))
        elif args.cmd == "char":
            from .char import run as char_run
            from .char.corners import expand
            try:
                expand(args.corners)
            except ValueError as e:
                raise DesignError(str(e)) from None
            kw = {"libdir": args.libdir} if args.libdir else {}
            if args.rewrite:
                for p in char_run.rewrite(args.out, args.corners, **kw):
                    print(f"[char] rewrote {p}", file=sys.stderr)
            else:
                char_run.run(args.out, args.corners, jobs=args.jobs, report=args.report, **kw)
        elif args.cmd == "mc":
            from .char import mc as mc_
            sys.exit(0 if mc_.run(args.out, args.report, runs=args.runs) else 1)
        elif args.cmd == "pnr":
            from .checks import pnr
            sys.exit(0 if pnr.run(args.out, args.report) else 1)
        elif args.cmd == "compare" and args.logic:
            from .char import compare_logic
            print(compare_logic.run(args.out, args.corners))
        elif args.cmd == "compare":
            from .char import compare
            print(compare.run(args.out, args.corners))
        elif args.cmd == "agree":
            from .char import agree
            lines, ok = agree.compare(args.old, args.new, args.limit)
            print("\n".join(lines))
            print("result: " + ("agree" if ok else f"DIFFER by more than {args.limit:.0%}"))
            sys.exit(0 if ok else 1)
        elif args.cmd in ("targets", "release"):
            from . import targets
            try:
                if args.cmd == "targets":
                    targets.run()
                else:
                    sys.exit(targets.release())
            except targets.ReportError as e:
                print(f"redly {args.cmd}: error: {e}", file=sys.stderr)
                sys.exit(2)
        elif args.cmd == "report":
            from . import reports
            text = reports.area()
            if args.out:
                from .files import write_text
                write_text(args.out, text)
            print(text)
        elif args.cmd == "check":
            from .build import resolve
            names = resolve(args.cells)
            if args.what == "drc":
                from .checks import drc
                ok = drc.run(names, args.out, args.report)
            elif args.what == "lvs":
                from .checks import lvs
                ok = lvs.run(names, args.out, args.report)
            elif args.what == "pins":
                from .checks import pins
                ok = pins.run(names, args.out, args.report)
            elif args.what == "xor":
                from .checks import xor
                ok = xor.run(names, args.out, args.report)
            elif args.what == "synth":
                from .checks import synth
                ok = synth.run(args.out, args.report, liberty=args.liberty)
            else:
                from .char import checks
                if args.what == "func":
                    ok = checks.func(names, args.out, args.report)
                elif args.what == "sta":
                    ok = checks.sta(args.out, args.report)
                elif args.what == "pair":
                    ok = checks.pair(args.out, args.report)
                elif args.what == "verify":
                    ok = checks.verify(args.out, args.report, names=names if args.cells else None,
                                       corner_writes=not args.cells)
                else:
                    ok = checks.resim_check(args.out, args.report, liberty=args.liberty,
                                            names=names if args.cells else None)
            sys.exit(0 if ok else 1)
    except (DesignError, ToolError) as e:
        print(f"redly: error: {e}", file=sys.stderr)
        sys.exit(2)
