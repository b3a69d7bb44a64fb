# ---------------------------------------------------------------------------------------------
# step2_placement.py: the best placement of step 2's first solve, routed
# ---------------------------------------------------------------------------------------------
# The placement is the least bound that the solve found within the work given, not a proved
# least, so it serves only as a committed placement ([place] placement = "committed").
import argparse
import json
import sys

from omtix import tech
from omtix.place import cpsat, run, solution_io, staged


def main(argv=None):
    ap = argparse.ArgumentParser()
    ap.add_argument("cell")
    ap.add_argument("width", type=int)
    ap.add_argument("work", type=float, help="work of the placement solve")
    ap.add_argument("routing_work", type=float, help="work of the routing, contacts free")
    ap.add_argument("--out", required=True, help="the solution file to write")
    args = ap.parse_args(argv)

    template = tech.load()
    prob, spec = run.problem_for(args.cell, template)
    seed = int(spec["place"]["seed"])

    # placement bound, as step 2's first solve
    placements = staged.Placements(prob, args.width)
    s, status = cpsat.run_solver(placements.enc.m, args.work, seed, **staged.PLACEMENT_SEARCH)
    print(f"{args.cell}: {args.width} sites, placement {status}, work "
          f"{s.deterministic_time:.1f}")
    if status not in ("FEASIBLE", "OPTIMAL"):
        return 1
    placement = placements.read(s)
    print(f"{args.cell}: bound {placement.bound}, lower bound {s.BestObjectiveBound():.0f}")
    print(json.dumps(placement.devices(prob)))

    # routing, contacts free, as step 3
    budget = staged.Budget(args.routing_work)
    status, cost, s, enc, work = staged.route(prob, args.width, placement, budget, seed)
    print(f"{args.cell}: routing {status}, cost {cost}, work {work}")
    if cost is None:
        return 1
    sol = enc.extract(s)
    sol["cell"] = prob.cell
    sol["solver"] = "cpsat"
    solution_io.dump_solution(sol, args.out, template)
    return 0


if __name__ == "__main__":
    sys.exit(main())
