# ---------------------------------------------------------------------------------------------
# staged.py: the staged proof of width, placements and routing
# ---------------------------------------------------------------------------------------------
from dataclasses import dataclass

from . import cpsat, split

# Core-based search proves the least placement bound and a held placement's routing, where the
# LP search of the same models stalls, and the relaxation is decided faster without the LP
# (reports/placer-proof.md).
RELAXATION_SEARCH = {"linearization_level": 0}
PLACEMENT_SEARCH = {"optimize_with_core": True, "linearization_level": 0}
ROUTING_SEARCH = {"optimize_with_core": True, "linearization_level": 0}
LEAST_K = 2


class Undecided(Exception):
    """A step that ended UNKNOWN or spent the budget; nothing is written."""


class Budget:
    """One work budget for the whole proof, in CP-SAT's deterministic units."""

    def __init__(self, total):
        self.total = float(total)
        self.spent = 0.0

    def left(self):
        return self.total - self.spent

    def charge(self, solver):
        work = solver.deterministic_time
        self.spent += work
        return round(work, 3)


@dataclass(frozen=True)
class Placement:
    """Device columns and flips in netlist order, with the placement bound."""
    columns: tuple
    flips: tuple
    bound: int

    def order(self):
        return (self.bound, self.columns, self.flips)

    def devices(self, prob):
        return {d.name: [c, f] for d, c, f in zip(prob.devices, self.columns, self.flips)}


def placement_of(prob, solution):
    """The placement of a solution file; its bound is not known (-1)."""
    where = {item["name"]: item for item in solution["devices"]}
    columns, flips = [], []
    for d in prob.devices:
        item = where[d.name]
        columns.append(item["column"])
        flips.append(0 if (item["left"], item["right"]) == (d.a, d.b) else 1)
    return Placement(tuple(columns), tuple(flips), -1)


# =============================================================================================
# Step 1: the width of the placement relaxation
# =============================================================================================
def relaxation_width(prob, widths, budget, seed, log=print):
    """The least width whose placement relaxation is feasible, every narrower one proved
    infeasible; (width, steps)."""
    steps = []
    for width in widths:
        relax = cpsat.Encoding(prob, width, routing=False)
        s, status = cpsat.run_solver(relax.m, budget.left(), seed, **RELAXATION_SEARCH)
        work = budget.charge(s)
        steps.append({"step": "width", "width_sites": width, "model": "placement",
                      "status": status, "work": work})
        log(f"{prob.cell}: {width} sites, placement relaxation: {status} (work {work})")
        if status == "OPTIMAL":
            return width, steps
        if status != "INFEASIBLE":
            raise Undecided(f"{prob.cell}: the placement relaxation at {width} sites is "
                            f"{status} within the work budget {budget.total}")
    raise Undecided(f"{prob.cell}: no width up to {widths[-1]} sites passes the placement "
                    f"relaxation")


# =============================================================================================
# Step 2: placements in order of bound
# =============================================================================================
class Placements:
    """The placements of one width in order of their bound, and of their columns and flips
    where bounds are equal. Each solve finds the least bound among the placements not yet
    found, and the found one is cut off; a bound is complete when a solve returns a greater one
    or none, and only complete bounds are handed out, sorted."""

    def __init__(self, prob, width):
        self.prob = prob
        self.width = width
        self.enc = cpsat.Encoding(prob, width, routing=False)
        self.bound = split.Bound(self.enc)
        self.enc.m.Minimize(self.bound.total)
        self.ready = []
        self.level = []
        self.exhausted = False
        self.solves = 0
        self.work = 0.0

    def read(self, s):
        columns, flips = [], []
        for d in self.prob.devices:
            cf = [(c, f) for (i, c, f), v in self.enc.p.items()
                  if i == d.index and s.BooleanValue(v)]
            columns.append(cf[0][0])
            flips.append(cf[0][1])
        return Placement(tuple(columns), tuple(flips), int(round(s.ObjectiveValue())))

    def _next(self, budget, seed):
        """The least placement not yet found, or None when the relaxation has none left."""
        s, status = cpsat.run_solver(self.enc.m, budget.left(), seed, **PLACEMENT_SEARCH)
        work = budget.charge(s)
        self.solves += 1
        self.work += work
        if status == "INFEASIBLE":
            return None
        if status != "OPTIMAL":
            found = f", best bound {s.ObjectiveValue():.0f}" if status == "FEASIBLE" else ""
            raise Undecided(f"{self.prob.cell}: {self.width} sites, placement {self.solves}: "
                            f"{status}{found}, lower bound {s.BestObjectiveBound():.0f} after "
                            f"{work} units, within the work budget {budget.total}")
        found = self.read(s)
        p = self.enc.p
        self.enc.m.AddBoolOr([p[d.index, c, f].Not() for d, c, f
                              in zip(self.prob.devices, found.columns, found.flips)])
        return found

    def _close_level(self):
        self.ready += sorted(self.level, key=Placement.order)
        self.level = []

    def take(self, count, budget, seed):
        """The next `count` placements in order, fewer when the relaxation runs out."""
        while len(self.ready) < count and not self.exhausted:
            found = self._next(budget, seed)
            if found is None:
                self.exhausted = True
                self._close_level()
            elif self.level and found.bound > self.level[0].bound:
                self._close_level()
                self.level = [found]
            else:
                self.level.append(found)
        batch, self.ready = self.ready[:count], self.ready[count:]
        return batch


# =============================================================================================
# Step 3: routing of one placement
# =============================================================================================
def route(prob, width, placement, budget, seed, pads=None):
    """The least-capacitance routing of a held placement, its contacts free or held as `pads`
    ((net, column, level index) of every pad); (status, cost, solver, encoding, work)."""
    enc = cpsat.Encoding(prob, width, routing=True, held=placement)
    if pads is not None:
        for key, v in enc.padlev.items():
            enc.m.AddBoolAnd([v if key in pads else v.Not()])
    s, status = cpsat.run_solver(enc.m, budget.left(), seed, **ROUTING_SEARCH)
    work = budget.charge(s)
    cost = int(round(s.ObjectiveValue())) if status == "OPTIMAL" else None
    return status, cost, s, enc, work


def pads_of(prob, solution):
    level = {y: lv for lv, y in enumerate(prob.levels_nm)}
    return {(p["net"], p["column"], level[p["level"]]) for p in solution["pads"]}


# =============================================================================================
# The proof
# =============================================================================================
def _route_listed(prob, width, placement, budget, seed, listed, steps, log):
    """Step 3 for one placement, recorded; its (cost, encoding, solver), cost None when it
    does not route."""
    status, cost, s, enc, work = route(prob, width, placement, budget, seed)
    which = f"bound {placement.bound}" if placement.bound >= 0 else "the committed placement"
    log(f"{prob.cell}: {width} sites, {which}: routing {status}"
        + (f" {cost}" if cost is not None else "") + f" (work {work})")
    if status not in ("OPTIMAL", "INFEASIBLE"):
        raise Undecided(f"{prob.cell}: {width} sites, the routing of placement "
                        f"{len(listed) + 1} ({which}) is {status} within the work budget "
                        f"{budget.total}")
    entry = {"rank": len(listed) + 1, "width_sites": width, "status": status, "work": work,
             "devices": placement.devices(prob)}
    if placement.bound >= 0:
        entry["bound"] = placement.bound
    if cost is not None:
        entry["cost"] = cost
    listed.append(entry)
    steps.append({"step": "routing", "width_sites": width, "rank": entry["rank"],
                  "status": status, "work": work})
    return cost, enc, s


def solve(prob, count, widths, budget, seed, log=print, given=None):
    """Width, placements and routing in turn. Returns (encoding, solver, record) of the
    committed routing: the least-capacitance placement of the first K that route, routed
    again with its contacts held so that the layout can be rebuilt from the solution file.
    A `given` (width, placement) takes the place of step 2, and the record says so."""
    if type(count) is not int or count < LEAST_K:
        raise ValueError(f"{prob.cell}: the cell spec's place.placements is {count!r}; the "
                         f"staged method takes a whole number of at least {LEAST_K}")
    width, steps = relaxation_width(prob, widths, budget, seed, log)
    relaxed = width
    listed = []
    best = None
    if given is not None:
        width, placement = given
        steps.append({"step": "placements", "width_sites": width, "found": 1, "solves": 0,
                      "work": 0.0, "source": "committed solution"})
        cost, enc, s = _route_listed(prob, width, placement, budget, seed, listed, steps, log)
        if cost is None:
            raise Undecided(f"{prob.cell}: the committed placement does not route at {width} "
                            f"sites")
        best = (cost, placement, enc.extract(s))
    while best is None:
        if width > widths[-1]:
            raise Undecided(f"{prob.cell}: no placement routes up to {widths[-1]} sites")
        placements = Placements(prob, width)
        while best is None:
            before = placements.work
            batch = placements.take(count, budget, seed)
            steps.append({"step": "placements", "width_sites": width, "found": len(batch),
                          "solves": placements.solves,
                          "work": round(placements.work - before, 3)})
            log(f"{prob.cell}: {width} sites, {len(batch)} placements, bounds "
                f"{[p.bound for p in batch]} (work {placements.work - before:.1f})")
            if not batch:
                break
            for placement in batch:
                cost, enc, s = _route_listed(prob, width, placement, budget, seed, listed,
                                             steps, log)
                if cost is not None and (best is None or cost < best[0]):
                    best = (cost, placement, enc.extract(s))
        if best is None:
            steps.append({"step": "widen", "width_sites": width,
                          "reason": "no placement of the relaxation routes"})
            width += 1

    cost, placement, first = best
    status, held_cost, s, enc, work = route(prob, width, placement, budget, seed,
                                            pads=pads_of(prob, first))
    steps.append({"step": "committed routing", "width_sites": width, "status": status,
                  "work": work})
    if status != "OPTIMAL" or held_cost != cost:
        raise Undecided(f"{prob.cell}: the chosen placement routed with its contacts held is "
                        f"{status} ({held_cost}), not {cost}")
    claim = (f"least capacitance over the {count} placements of least bound" if given is None
             else "least capacitance of the committed placement; the placements of least "
                  "bound are not listed")
    record = {"method": "staged", "claim": claim, "placements_k": count,
              "relaxation_width_sites": relaxed, "width_sites": width,
              "gap_sites": width - relaxed, "value": cost,
              "objective": "switched wire capacitance, units of cost_unit_af",
              "placements": listed, "steps": steps,
              "devices": placement.devices(prob),
              "committed_routing_work": work}
    return enc, s, record
