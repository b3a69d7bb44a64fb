# ---------------------------------------------------------------------------------------------
# place_unchecked.py: a placement written without the geometry checker
# ---------------------------------------------------------------------------------------------
# Deliberate test tool of the placer faults: it writes the first routed layout that the model
# gives, skipping both the proof and the geometry checker, so that a broken model reaches
# sign-off's drc. It is run only in a fault's copy of the project.
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from omtix import tech                         # noqa: E402
from omtix.layout import geometry              # noqa: E402
from omtix.place import cpsat, run             # noqa: E402

FIRST_LAYOUT_WORK = 100.0


def main(cell):
    template = tech.load()
    prob, spec = run.problem_for(cell, template)
    seed = int(spec["place"]["seed"])
    for width in run.widths_tried(prob):
        enc = cpsat.Encoding(prob, width, routing=True)
        s, status = cpsat.run_solver(enc.m, FIRST_LAYOUT_WORK, seed,
                                     stop_after_first_solution=True)
        print(f"{cell}: {width} sites, {status}")
        if status in ("FEASIBLE", "OPTIMAL"):
            break
        if status != "INFEASIBLE":
            print(f"{cell}: undecided at {width} sites", file=sys.stderr)
            return 1
    else:
        print(f"{cell}: no layout", file=sys.stderr)
        return 1

    sol = enc.extract(s)
    sol["cell"] = cell
    sol["solver"] = "cpsat"
    rects = geometry.build(sol, template)
    run.write_views(sol, rects, template, prob.ports, spec["pins"], ROOT / "cells",
                    ROOT / "build" / "gds", ROOT / "lef")
    print(f"{cell}: {width} sites written to cells/{cell}.mag without the checker")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1]))
