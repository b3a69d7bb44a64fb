# ---------------------------------------------------------------------------------------------
# find_layout.py: a routed layout of the placer's model, unproved
# ---------------------------------------------------------------------------------------------
# The layout it saves is the best found within the work given, not a proof of the least
# capacitance, and its record says so.
import argparse
import json
import sys
from pathlib import Path

from omtix import tech
from omtix.place import cpsat, run, solution_io


def main(argv=None):
    ap = argparse.ArgumentParser()
    ap.add_argument("cell")
    ap.add_argument("width", type=int)
    ap.add_argument("work", type=float)
    ap.add_argument("--workers", type=int, default=1)
    ap.add_argument("--out", default=None)
    ap.add_argument("--placement", default=None,
                    help="a JSON list of {name, column, flip}: devices held where it puts them")
    ap.add_argument("--core", action="store_true", help="core-based search")
    ap.add_argument("--pads", default=None,
                    help="a solution file whose pads are held (column, level, net, gates)")
    ap.add_argument("--hint", default=None,
                    help="a solution file of this width, searched first (CP-SAT's hint)")
    ap.add_argument("--first", action="store_true",
                    help="stop at the first routed layout (linearization level 0)")
    args = ap.parse_args(argv)

    template = tech.load()
    prob, spec = run.problem_for(args.cell, template)
    seed = int(spec["place"]["seed"])
    enc = cpsat.Encoding(prob, args.width, routing=True)
    held = json.loads(Path(args.placement).read_text()) if args.placement else []
    index = {d.name: d.index for d in prob.devices}
    for item in held:
        enc.m.Add(enc.p[index[item["name"]], item["column"], item["flip"]] == 1)
    pads = json.loads(Path(args.pads).read_text())["pads"] if args.pads else []
    level = {y: lv for lv, y in enumerate(prob.levels_nm)}
    for pad in pads:
        lv = level[pad["level"]]
        enc.m.Add(enc.padlev[pad["net"], pad["column"], lv] == 1)
        for c in pad["gates"]:
            enc.m.Add(enc.reach[pad["net"], c, pad["column"], lv] == 1)
    hint = None
    if args.hint:
        hint = run.load_hint(args.hint, prob, template, max_width=args.width)
        enc.hint(hint.solution)
    params = {"linearization_level": 2}
    if args.core:
        params = {"linearization_level": 1, "optimize_with_core": True}
    if args.first:
        params = {"linearization_level": 0, "stop_after_first_solution": True}
    if args.workers > 1:
        params.update(num_workers=args.workers, interleave_search=True)
    s, status = cpsat.run_solver(enc.m, args.work, seed, **params)
    print(f"{args.cell}: {args.width} sites, {status}, work {s.deterministic_time:.1f}")
    if status not in ("FEASIBLE", "OPTIMAL"):
        return 1
    cost = int(round(s.ObjectiveValue()))
    bound = int(round(s.BestObjectiveBound()))
    print(f"{args.cell}: cost {cost}, bound {bound}")

    sol = enc.extract(s)
    sol["cell"] = prob.cell
    sol["solver"] = "cpsat"
    lb = prob.lower_bound_sites()
    sol["proof"] = {
        "cell": f"a routed layout of the joint model at {args.width} sites, {status}; "
                f"the least capacitance is not proved" if status != "OPTIMAL" else
                f"the joint model at {args.width} sites, OPTIMAL",
        "lower_bound_sites": lb,
        "search": f"{args.work:g} units, seed {seed}, {args.workers} worker(s), "
                  + ("the first routed layout, linearization level 0" if args.first else
                     "core-based search" if args.core else "linearization level 2")
                  + (f", placement held from {args.placement}" if held else "")
                  + (f", pads held from {args.pads}" if pads else "")
                  + (f", hint {hint.file}" if hint else ""),
        "cost": cost, "bound": bound,
        "width": f"{args.width} sites; the lower bound is {lb}",
    }
    run.checked_rects(sol, template, prob.pin_nets)
    out = args.out or f"cells/{args.cell}.json"
    solution_io.dump_solution(sol, out, template)
    print(f"{args.cell}: wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
