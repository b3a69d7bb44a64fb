# ---------------------------------------------------------------------------------------------
# cli.py: the omtix command
# ---------------------------------------------------------------------------------------------
import argparse
import subprocess
import sys


def _place(args):
    from . import tech
    from .place import run
    try:
        template = tech.load(args.template)
        run.place(args.cell, solver=args.solver, out=args.out, template=template,
                  hint=args.hint, cells_dir=args.cells, committed=args.committed)
    except Exception as exc:           # every failure of the command is a clear message
        name = type(exc).__name__
        print(f"omtix place {args.cell}: {name}: {exc}", file=sys.stderr)
        return 1
    return 0


def _prove(args):
    from . import tech
    from .place import run
    try:
        run.prove(args.cell, template=tech.load(args.template), cells_dir=args.cells,
                  out=args.out)
    except Exception as exc:           # every failure of the command is a clear message
        print(f"omtix prove {args.cell}: {type(exc).__name__}: {exc}", file=sys.stderr)
        return 1
    return 0


def _draw(args):
    from . import draw, tech
    try:
        draw.draw(args.solution, args.out, template=tech.load(args.template),
                  cells_dir=args.cells)
    except Exception as exc:           # every failure of the command is a clear message
        print(f"omtix draw {args.solution}: {type(exc).__name__}: {exc}", file=sys.stderr)
        return 1
    return 0


def _char(args):
    from .char import run
    try:
        run.characterise(args.cell or run.drawn_cells(), args.corner or ["tt", "ss"],
                         out=args.out, jobs=args.jobs)
    except Exception as exc:           # every failure of the command is a clear message
        print(f"omtix char: {type(exc).__name__}: {exc}", file=sys.stderr)
        return 1
    return 0


def _compare(args):
    from .compare import bench, run
    try:
        figures = run.compare(args.cell, out=args.out, jobs=args.jobs, netlist=args.netlist)
    except Exception as exc:           # every failure of the command is a clear message
        print(f"omtix compare: {type(exc).__name__}: {exc}", file=sys.stderr)
        return 1
    print(f"energy_gain_share_pct = {figures['energy_gain_share_pct']:.1f}")
    for line in bench.misses(figures):
        print(line)
    return 0


def _datasheet(args):
    from . import datasheet
    try:
        datasheet.build(args.cell, out=args.out)
    except Exception as exc:           # every failure of the command is a clear message
        print(f"omtix datasheet {args.cell}: {type(exc).__name__}: {exc}", file=sys.stderr)
        return 1
    return 0


def _tune(args):
    from .tune import run
    try:
        if args.calibrate:
            run.calibrate(out=args.out)
            return 0
        if not args.cell:
            raise ValueError("name a CELL, or --calibrate")
        if args.again:
            figures = run.again(args.cell)
        else:
            figures = run.study(args.cell, out=args.out, jobs=args.jobs)
    except Exception as exc:           # every failure of the command is a clear message
        print(f"omtix tune: {type(exc).__name__}: {exc}", file=sys.stderr)
        return 1
    print(f"{figures['cell']}: chosen {figures['chosen'] or 'none'}")
    return 0


def _vt_study(args):
    from .study import run
    try:
        figures = run.study(args.cell, out=args.out, jobs=args.jobs, only=args.only,
                            mix_names=args.mix)
    except Exception as exc:           # every failure of the command is a clear message
        print(f"omtix vt-study {args.cell}: {type(exc).__name__}: {exc}", file=sys.stderr)
        return 1
    own = figures["sides"]["own"]
    for mix, got in own["leakage"].items():
        print(f"{args.cell} {mix}: leakage mean {got['mean_nw']:.4g} nW, worst {got['worst']} "
              f"({got['worst_nw']:.4g} nW), best {got['best']} ({got['best_nw']:.4g} nW)")
    for item in figures.get("findings", []):
        print(f"finding {item['number']} ({item['name']}): {item['verdict']}")
    return 0


def _check(args):
    """signoff extract for the cell, then signoff run on the drawn checks; signoff's own lines
    and exit status, unchanged."""
    config = "signoff/omtix.toml"
    r = subprocess.run(["signoff", "extract", config, args.cell])
    if r.returncode != 0:
        return r.returncode
    r = subprocess.run(["signoff", "run", config, "--only",
                        "drc,abutment,lvs,pex,lef,original"])
    return r.returncode


def main(argv=None):
    ap = argparse.ArgumentParser(prog="omtix", description="Omtix cell library tools")
    sub = ap.add_subparsers(dest="command", required=True)
    p = sub.add_parser("place", help="exact placement and routing of one cell")
    p.add_argument("cell")
    p.add_argument("--solver", choices=["cpsat", "z3"], default="cpsat")
    p.add_argument("--out", default=None, help="write under DIR instead of the committed views")
    p.add_argument("--hint", default=None, metavar="FILE",
                   help="a solution file of the cell, searched first at its own width")
    p.add_argument("--cells", default=None, metavar="DIR",
                   help="the folder of CELL.cdl and CELL.toml (default cells/)")
    p.add_argument("--committed", action="store_true",
                   help="step 1 and the committed routing of the staged proof again, from "
                        "CELL.json and the spec's [proof]")
    p.add_argument("--template", default=None, help=argparse.SUPPRESS)
    p.set_defaults(func=_place)
    r = sub.add_parser("prove", help="the staged proof of one cell, Z3's steps 1 and 3, and "
                                     "the record in its cell spec")
    r.add_argument("cell")
    r.add_argument("--cells", default=None, metavar="DIR",
                   help="the folder of CELL.cdl and CELL.toml (default cells/)")
    r.add_argument("--out", default=None, help="write the views under DIR")
    r.add_argument("--template", default=None, help=argparse.SUPPRESS)
    r.set_defaults(func=_prove)
    d = sub.add_parser("draw", help="a solution file drawn as .mag, GDS and LEF, checked first")
    d.add_argument("solution")
    d.add_argument("--out", required=True, help="writes DIR/mag, DIR/gds and DIR/lef")
    d.add_argument("--cells", default=None, metavar="DIR",
                   help="the folder of the cell's CDL and spec (default cells/)")
    d.add_argument("--template", default=None, help=argparse.SUPPRESS)
    d.set_defaults(func=_draw)
    h = sub.add_parser("char", help="ngspice characterisation into Liberty and Verilog")
    h.add_argument("--corner", action="append", help="tt or ss (default both)")
    h.add_argument("--cell", action="append", help="default: every drawn cell (lef/*.lef)")
    h.add_argument("--out", default=None, help="write DIR/lib and DIR/verilog")
    h.add_argument("--jobs", type=int, default=None, help="ngspice processes (default nproc)")
    h.set_defaults(func=_char)
    k = sub.add_parser("compare", help="the central cells against their kit counterparts")
    k.add_argument("--cell", action="append", help="default: every central cell")
    k.add_argument("--out", default=None,
                   help="write DIR/kit-compare.md and .json, runs under DIR/runs")
    k.add_argument("--jobs", type=int, default=None, help="ngspice processes (default nproc)")
    k.add_argument("--netlist", default=None, metavar="FILE",
                   help="the Omtix cells' netlists (default: signoff extract of each)")
    k.set_defaults(func=_compare)
    s = sub.add_parser("datasheet", help="one datasheet page of a cell")
    s.add_argument("cell")
    s.add_argument("--out", default=None,
                   help="write DIR/CELL.md and its pictures (default doc/datasheets)")
    s.set_defaults(func=_datasheet)
    u = sub.add_parser("tune", help="the design study of one cell on the comparison's bench")
    u.add_argument("cell", nargs="?")
    u.add_argument("--calibrate", action="store_true",
                   help="fit the parasitic estimate to the drawn cells' extracted netlists")
    u.add_argument("--again", action="store_true",
                   help="the rule and the report again from build/tune/CELL/figures.json")
    u.add_argument("--out", default=None,
                   help="runs and reports under DIR (default build/tune/CELL, reports/tune)")
    u.add_argument("--jobs", type=int, default=None, help="ngspice processes (default nproc)")
    u.set_defaults(func=_tune)
    v = sub.add_parser("vt-study", help="device mixes of one cell beside its kit counterpart")
    v.add_argument("cell")
    v.add_argument("--out", default=None,
                   help="write DIR/CELL.md and .csv (default reports/vt); runs under build/vt")
    v.add_argument("--jobs", type=int, default=None, help="ngspice processes (default nproc)")
    v.add_argument("--only", choices=["leakage"], default=None,
                   help="only the cell's leakage run, summarised and not reported")
    v.add_argument("--mix", action="append", default=None,
                   help="with --only: the mixes to run (default all)")
    v.set_defaults(func=_vt_study)
    c = sub.add_parser("check", help="signoff extract and the drawn checks for one cell")
    c.add_argument("cell")
    c.set_defaults(func=_check)
    args = ap.parse_args(argv)
    return args.func(args)


if __name__ == "__main__":
    sys.exit(main())
