# ---------------------------------------------------------------------------------------------
# run.py: omtix place, from schematic to checked views
# ---------------------------------------------------------------------------------------------
import os
import subprocess
import tempfile
from dataclasses import dataclass
from pathlib import Path

from .. import cellspec, netlist, tech
from ..layout import geometry, mag
from . import checker, model, solution_io

ROOT = tech.ROOT
MAGIC_DIR = ROOT / "omtix" / "layout" / "magic"
METHODS = ("staged", "joint", "split")
# CI's rebuild of a staged proof may spend this many times the work that it recorded.
RECHECK_FACTOR = 1.5


class PlaceError(Exception):
    """The placer could not prove a layout, or the layout failed the checker."""


@dataclass(frozen=True)
class Hint:
    """A solution file checked against the cell, offered to CP-SAT at its own width."""
    file: str
    solution: dict

    @property
    def width(self):
        return self.solution["width_sites"]


def cell_sources(cell, cells_dir=None):
    cells_dir = Path(cells_dir) if cells_dir else ROOT / "cells"
    cdl = cells_dir / f"{cell}.cdl"
    spec = cells_dir / f"{cell}.toml"
    if not cdl.is_file() and not spec.is_file():
        raise PlaceError(f"unknown cell {cell!r}: no {cdl} or {spec}")
    return cdl, spec


def problem_for(cell, template, cells_dir=None):
    cdl, spec_path = cell_sources(cell, cells_dir)
    spec = cellspec.read(spec_path)
    net = netlist.read(cdl, template, cell)
    return model.build(net, spec, template), spec


def widths_tried(prob, max_width=None):
    lb = prob.lower_bound_sites()
    return range(lb, (max_width or lb + 12) + 1)


def load_hint(path, prob, template, max_width=None) -> Hint:
    """The solution file at `path` as a hint for `prob`, or PlaceError naming its first
    fault. Only a layout of this cell's own devices, at a width the solver tries, can serve."""
    path = Path(path)
    try:
        sol = solution_io.load_solution(path, template)
    except solution_io.SolutionError as exc:
        raise PlaceError(f"{prob.cell}: hint refused: {exc}; nothing solved or written") \
            from None
    where = f"{prob.cell}: hint {path}"

    def fail(msg):
        raise PlaceError(f"{where}: {msg}; nothing solved or written")

    # cell and width
    if sol["cell"] != prob.cell:
        fail(f"a layout of {sol['cell']}, not of {prob.cell}")
    width = sol["width_sites"]
    tried = widths_tried(prob, max_width)
    if width not in tried:
        fail(f"{width} sites wide, and the solver tries {tried.start} to {tried.stop - 1} sites")
    cols = prob.gate_columns(width)
    span = f"the gate columns {cols.start} .. {cols.stop - 1} at {width} sites"

    # devices
    cell_devices = {d.name: d for d in prob.devices}
    seen = set()
    for n, item in enumerate(sol["devices"]):
        at = f"devices[{n}] ({item['name']})"
        d = cell_devices.get(item["name"])
        if d is None:
            fail(f"{at} is not a device of {prob.cell}")
        if d.name in seen:
            fail(f"{at} is placed twice")
        seen.add(d.name)
        for key, want in (("model", d.model), ("row", d.row), ("w_nm", d.w_nm),
                          ("l_nm", d.l_nm), ("gate", d.gate)):
            if item[key] != want:
                fail(f"{at} has {key} {item[key]!r}, the cell's device {want!r}")
        terms = (item["left"], item["right"])
        if terms not in ((d.a, d.b), (d.b, d.a)):
            fail(f"{at} joins {terms[0]} and {terms[1]}, the cell's device {d.a} and {d.b}")
        if "flip" in item and terms != ((d.b, d.a) if item["flip"] else (d.a, d.b)):
            fail(f"{at} has flip {item['flip']}, which does not put {terms[0]} on the left")
        if item["column"] not in cols:
            fail(f"{at} stands in column {item['column']}, outside {span}")
    missing = [d.name for d in prob.devices if d.name not in seen]
    if missing:
        fail(f"lacks the devices {', '.join(missing)}")

    # pads
    for n, pad in enumerate(sol["pads"]):
        at = f"pads[{n}] ({pad['net']})"
        if pad["net"] not in prob.gate_nets:
            fail(f"{at} is not on a gate net of {prob.cell}")
        if pad["column"] not in cols:
            fail(f"{at} stands in column {pad['column']}, outside {span}")
        for c in pad["gates"]:
            if c not in cols or abs(c - pad["column"]) > 1:
                fail(f"{at} in column {pad['column']} is reached from column {c}, which is not "
                     f"its own or a neighbouring gate column")

    # routing
    for key in ("li1", "bridges", "links", "met1", "mcons", "pins"):
        nets = prob.pin_nets if key == "pins" else prob.routed_nets
        for n, item in enumerate(sol[key]):
            if item["net"] not in nets:
                fail(f"{key}[{n}] is on {item['net']}, not a "
                     f"{'pin' if key == 'pins' else 'routed'} net of {prob.cell}")

    try:
        name = str(path.resolve().relative_to(ROOT))
    except ValueError:
        name = str(path)
    return Hint(name, sol)


def _infeasible(steps, width, model_name, s, status):
    """Record a proof that `width` is infeasible; True when it is one."""
    if status != "INFEASIBLE":
        return False
    steps.append({"width_sites": width, "model": model_name, "status": status,
                  "work": round(s.deterministic_time, 3)})
    return True


def solve(prob, spec, solver="cpsat", max_width=None, log=print, hint=None, committed=None):
    """Width by width from the lower bound, and at the least routable width the least switched
    capacitance. Returns (solution dict, proof dict); anything short of a proof is a
    PlaceError. A `hint` (see `load_hint`) is offered to CP-SAT at its own width only."""
    if solver == "z3":
        return solve_z3(prob, spec, max_width=max_width, log=log, hint=hint,
                        committed=committed)
    if solver != "cpsat":
        raise PlaceError(f"unknown solver {solver!r} (cpsat or z3)")
    if hint is not None and hint.solution["cell"] != prob.cell:
        raise PlaceError(f"{prob.cell}: the hint {hint.file} is a layout of "
                         f"{hint.solution['cell']}")
    from . import cpsat, split
    budget = float(spec["place"]["budget_work"])
    seed = int(spec["place"]["seed"])
    method = method_of(prob, spec)
    if method != "joint" and hint is not None:
        raise PlaceError(f"{prob.cell}: a hint serves the joint model only, and the cell spec "
                         f"asks for the {method}")
    if method == "staged":
        return solve_staged(prob, spec, max_width=max_width, log=log, committed=committed)
    spent = 0.0
    steps = []
    tried = widths_tried(prob, max_width)
    lb, limit = tried.start, tried.stop - 1
    width = lb
    hinted = False
    while True:
        if width > limit:
            raise PlaceError(f"{prob.cell}: no layout up to {limit} sites")
        left = budget - spent
        if left <= 0:
            raise PlaceError(f"{prob.cell}: work budget {budget} spent at {width} sites; "
                             f"nothing written")
        relax = cpsat.Encoding(prob, width, routing=False)
        if hint is not None and width == hint.width:
            relax.hint(hint.solution)
        s, status = relax.solve(left, seed)
        spent += s.deterministic_time
        if _infeasible(steps, width, "placement", s, status):
            width += 1
            continue
        if status != "OPTIMAL":
            raise PlaceError(f"{prob.cell}: placement at {width} sites not decided ({status}) "
                             f"within the work budget {budget}; nothing written")
        left = budget - spent
        if method == "split":
            status, enc, s, cost, work, record = split.solve_width(prob, width, left, seed,
                                                                   log=log)
            spent += work
            log(f"{prob.cell}: {width} sites, split: {status} (work {work:.1f}, "
                f"{record['rounds']} rounds)")
            step = {"width_sites": width, "model": "split", "status": status,
                    "work": round(work, 3), **record}
            if status == "INFEASIBLE":
                steps.append(step)
                width += 1
                continue
            if status != "OPTIMAL":
                raise PlaceError(f"{prob.cell}: the least capacitance at {width} sites is not "
                                 f"proved by the split ({status}, {record['rounds']} rounds) "
                                 f"within the work budget {budget}; nothing written")
            steps.append({**step, "objective": "switched wire capacitance", "value": cost})
            break
        enc = cpsat.Encoding(prob, width, routing=True)
        if hint is not None and width == hint.width:
            count = enc.hint(hint.solution)
            hinted = True
            log(f"{prob.cell}: {width} sites, joint model: {count} variables hinted from "
                f"{hint.file}")
        s, status = enc.solve(left, seed)
        spent += s.deterministic_time
        log(f"{prob.cell}: {width} sites, joint model: {status} "
            f"(work {s.deterministic_time:.1f})")
        if _infeasible(steps, width, "joint", s, status):
            width += 1
            continue
        if status != "OPTIMAL":
            raise PlaceError(f"{prob.cell}: the least capacitance at {width} sites is not "
                             f"proved ({status}) within the work budget {budget}; nothing "
                             f"written")
        cost = int(round(s.ObjectiveValue()))
        steps.append({"width_sites": width, "model": "joint", "status": "OPTIMAL",
                      "objective": "switched wire capacitance", "value": cost,
                      "work": round(s.deterministic_time, 3)})
        break
    # No tie-break (DR-18): one worker and a fixed seed make the optimum found repeatable.
    sol = enc.extract(s)
    sol["cell"] = prob.cell
    sol["solver"] = solver
    proof = {"lower_bound_sites": lb, "method": method, "steps": steps,
             "work_total": round(spent, 3), "budget_work": budget, "seed": seed, "workers": 1}
    if hint is not None:
        # A hint changes what is searched first, never the steps, so it is recorded apart.
        proof["hint"] = {"file": hint.file, "width_sites": hint.width, "used": hinted}
    return sol, proof


def method_of(prob, spec):
    method = spec["place"].get("method", "staged")
    if method not in METHODS:
        raise PlaceError(f"{prob.cell}: the cell spec's place.method is {method!r}; the placer "
                         f"knows {', '.join(METHODS)}")
    return method


def placements_k(prob, spec):
    """K of the staged method, `[place] placements`: a whole number of at least 2."""
    from . import staged
    count = spec["place"].get("placements")
    if count is None:
        raise PlaceError(f"{prob.cell}: the staged method needs [place] placements in the cell "
                         f"spec (K, the placements routed at a time); nothing solved or written")
    if type(count) is not int or count < staged.LEAST_K:
        raise PlaceError(f"{prob.cell}: the cell spec's place.placements is {count!r}; it must "
                         f"be a whole number of at least {staged.LEAST_K}; nothing solved or "
                         f"written")
    return count


def solve_staged(prob, spec, max_width=None, log=print, committed=None):
    """Width, placements and routing in turn (layout style section 12); the committed
    routing of the chosen placement is the layout. With `[place] placement = "committed"`
    the committed solution's placement takes the place of step 2. Anything undecided is a
    PlaceError."""
    from . import staged
    count = placements_k(prob, spec)
    budget = staged.Budget(spec["place"]["budget_work"])
    seed = int(spec["place"]["seed"])
    tried = widths_tried(prob, max_width)
    source = spec["place"].get("placement", "listed")
    if source not in ("listed", "committed"):
        raise PlaceError(f"{prob.cell}: the cell spec's place.placement is {source!r}; it is "
                         f"\"listed\" (step 2) or \"committed\" (the committed solution's)")
    given = None
    if source == "committed":
        if committed is None:
            raise PlaceError(f"{prob.cell}: the cell spec takes the committed placement, and "
                             f"there is no committed solution; nothing solved or written")
        given = (committed["width_sites"], staged.placement_of(prob, committed))
    try:
        enc, s, record = staged.solve(prob, count, list(tried), budget, seed, log=log,
                                      given=given)
    except staged.Undecided as exc:
        raise PlaceError(f"{exc}; nothing written") from None
    sol = enc.extract(s)
    sol["cell"] = prob.cell
    sol["solver"] = "cpsat"
    proof = {"lower_bound_sites": tried.start, **record, "work_total": round(budget.spent, 3),
             "budget_work": budget.total, "seed": seed, "workers": 1}
    return sol, proof


def recheck(prob, spec, solution, log=print):
    """Step 1 and the committed routing of a staged proof again, within 1.5 times their
    recorded work: the same relaxation width and the same cost from the committed placement
    and contacts. Returns (solution, proof) of the rebuilt layout."""
    from . import staged
    record = spec.get("proof")
    if not record or record.get("method") != "staged":
        raise PlaceError(f"{prob.cell}: the cell spec has no [proof] of the staged method to "
                         f"check the committed layout against; nothing written")
    if solution.get("proof") != record:
        raise PlaceError(f"{prob.cell}: the committed solution's proof differs from the cell "
                         f"spec's [proof]; nothing written")
    width_steps = [step for step in record["steps"] if step["step"] == "width"]
    recorded = sum(step["work"] for step in width_steps) + record["committed_routing_work"]
    budget = staged.Budget(RECHECK_FACTOR * recorded)
    seed = int(spec["place"]["seed"])
    if seed != record["seed"]:
        raise PlaceError(f"{prob.cell}: the cell spec's seed {seed} is not the proof's "
                         f"{record['seed']}; nothing written")
    tried = widths_tried(prob)
    try:
        width, steps = staged.relaxation_width(prob, list(tried), budget, seed, log=log)
    except staged.Undecided as exc:
        raise PlaceError(f"{exc}; nothing written") from None
    if width != record["relaxation_width_sites"]:
        raise PlaceError(f"{prob.cell}: the placement relaxation gives {width} sites, the "
                         f"proof {record['relaxation_width_sites']}; nothing written")
    placement = staged.placement_of(prob, solution)
    status, cost, s, enc, work = staged.route(prob, solution["width_sites"], placement, budget,
                                              seed, pads=staged.pads_of(prob, solution))
    steps.append({"step": "committed routing", "width_sites": solution["width_sites"],
                  "status": status, "work": work})
    log(f"{prob.cell}: the committed placement and contacts routed: {status}"
        + (f" {cost}" if cost is not None else "") + f" (work {work})")
    if status != "OPTIMAL" or cost != record["value"]:
        raise PlaceError(f"{prob.cell}: the committed placement and contacts route {status}"
                         + (f" at {cost}" if cost is not None else "")
                         + f", and the proof's cost is {record['value']} (work cap "
                           f"{budget.total:.3f}); nothing written")
    sol = enc.extract(s)
    sol["cell"] = prob.cell
    sol["solver"] = "cpsat"
    return sol, dict(record)


def z3_rlimit(prob, spec):
    """The cell's Z3 work limit, `[place] z3_rlimit`: one count for every check of the cell."""
    from . import smt
    if "z3_rlimit" not in spec["place"]:
        raise PlaceError(f"{prob.cell}: --solver z3 needs [place] z3_rlimit in the cell spec "
                         f"(Z3's rlimit for the whole cell, a count), and it has none; nothing "
                         f"solved or written")
    limit = spec["place"]["z3_rlimit"]
    if type(limit) is not int or not 0 < limit <= smt.RLIMIT_MAX:
        raise PlaceError(f"{prob.cell}: the cell spec's place.z3_rlimit is {limit!r}; it must be "
                         f"a whole count from 1 to {smt.RLIMIT_MAX} (Z3 takes a check's rlimit "
                         f"as 32 bits); nothing solved or written")
    return limit


class _Z3:
    """Z3 checks of one cell under one rlimit, each recorded as a step."""

    def __init__(self, prob, spec, log):
        from . import smt
        self.smt = smt
        self.prob = prob
        self.budget = z3_rlimit(prob, spec)
        self.seed = int(spec["place"]["seed"])
        self.log = log
        self.spent = 0
        self.steps = []

    def load(self, enc, width, name):
        try:
            z = self.smt.Model(enc.m.Proto(), self.seed)
        except self.smt.TranslationError as exc:
            raise PlaceError(f"{self.prob.cell}: {width} sites, {name}: {exc}; nothing solved "
                             f"or written") from None
        self.spent += z.count()
        return z

    def check(self, z, width, name, bound=None):
        """One check under what is left of the cell's rlimit; its step, recorded."""
        cell, budget = self.prob.cell, self.budget
        step_name = name if bound is None else f"{name}, cost <= {bound}"
        left = budget - self.spent
        if left <= 0:
            raise PlaceError(f"{cell}: Z3 rlimit {budget} spent before {step_name} at "
                             f"{width} sites; nothing written")
        status, used, reason = z.check(min(left, self.smt.RLIMIT_MAX))
        self.spent += used
        step = {"width_sites": width, "model": name, "status": status, "rlimit": used}
        if bound is not None:
            step["bound"] = bound
        if status == "sat" and z.objective is not None:
            step["value"] = z.cost()
        self.log(f"{cell}: {width} sites, Z3 {step_name}: {status} (rlimit {used}"
                 + (f", cost {step['value']}" if "value" in step else "") + ")")
        if status == "rlimit":
            raise PlaceError(f"{cell}: Z3 rlimit {budget} spent at {width} sites, "
                             f"{step_name} undecided (rlimit used {self.spent}); nothing "
                             f"written")
        if status == "unknown":
            raise PlaceError(f"{cell}: Z3 returned unknown ({reason}) at {width} sites, "
                             f"{step_name} (rlimit used {self.spent} of {budget}); nothing "
                             f"written")
        self.steps.append(step)
        return status

    def descend(self, z, width, name):
        """Each layout's cost less one as the next bound, until it is unsat; the least cost."""
        while True:
            best = z.cost()
            z.bound(best - 1)
            if self.check(z, width, name, bound=best - 1) == "unsat":
                return best

    def proof(self, lb, method, best):
        return {"solver": "z3", "lower_bound_sites": lb, "method": method, "steps": self.steps,
                "objective": "switched wire capacitance", "value": best,
                "rlimit_total": self.spent, "z3_rlimit": self.budget, "seed": self.seed,
                "z3_version": self.smt.z3.get_version_string()}


def solve_z3(prob, spec, max_width=None, log=print, hint=None, committed=None):
    """The same model as `solve` with CP-SAT, encoded for Z3 (smt.py). With the joint method:
    width by width from the lower bound, the placement relaxation and then the joint model,
    each unsat below the first feasible width; there a descending search, each layout's cost
    less one as the next bound, until that bound is unsat. With the staged method, steps 1
    and 3 of the `committed` solution (see `solve_z3_staged`). Every check draws on one rlimit
    for the cell; any other outcome (unknown, the rlimit spent) is a PlaceError naming the
    width and the step."""
    from . import cpsat
    if hint is not None:
        raise PlaceError(f"{prob.cell}: a hint serves CP-SAT only (--solver cpsat); nothing "
                         f"solved or written")
    method = method_of(prob, spec)
    if method == "staged":
        return solve_z3_staged(prob, spec, committed, log=log)
    if method != "joint":
        log(f"{prob.cell}: the cell spec asks for the {method}, a method of the CP-SAT "
            f"encoding; Z3 proves with the joint model")
    z3run = _Z3(prob, spec, log)
    tried = widths_tried(prob, max_width)
    lb, limit = tried.start, tried.stop - 1
    width = lb
    while True:
        if width > limit:
            raise PlaceError(f"{prob.cell}: no layout up to {limit} sites")
        relax = z3run.load(cpsat.Encoding(prob, width, routing=False), width, "placement")
        if z3run.check(relax, width, "placement") == "unsat":
            width += 1
            continue
        del relax
        enc = cpsat.Encoding(prob, width, routing=True)
        z = z3run.load(enc, width, "joint")
        if z3run.check(z, width, "joint") == "unsat":
            width += 1
            continue
        best = z3run.descend(z, width, "joint")
        break
    sol = enc.extract(z)            # the last sat model, whose cost is `best`
    sol["cell"] = prob.cell
    sol["solver"] = "z3"
    return sol, z3run.proof(lb, "joint", best)


def solve_z3_staged(prob, spec, committed, log=print):
    """Z3's second opinion on steps 1 and 3 of a staged proof: the placement relaxation
    unsat one site under the proof's relaxation width and sat at it, and the committed
    placement routed with its contacts free to the proof's cost by a descending search."""
    from . import cpsat, staged
    if committed is None or (committed.get("proof") or {}).get("method") != "staged":
        raise PlaceError(f"{prob.cell}: Z3 proves steps 1 and 3 of the staged method on the "
                         f"committed layout, and there is no committed solution with a staged "
                         f"proof; nothing solved or written")
    record = committed["proof"]
    z3run = _Z3(prob, spec, log)
    lb = prob.lower_bound_sites()
    relaxed = record["relaxation_width_sites"]
    for width in (relaxed - 1, relaxed):
        if width < lb:
            continue
        z = z3run.load(cpsat.Encoding(prob, width, routing=False), width, "placement")
        want = "unsat" if width < relaxed else "sat"
        if z3run.check(z, width, "placement") != want:
            raise PlaceError(f"{prob.cell}: Z3 finds the placement relaxation "
                             f"{z3run.steps[-1]['status']} at {width} sites, where CP-SAT's "
                             f"proof found it {want}; nothing written")
        del z
    width = committed["width_sites"]
    placement = staged.placement_of(prob, committed)
    enc = cpsat.Encoding(prob, width, routing=True, held=placement)
    z = z3run.load(enc, width, "routing")
    if z3run.check(z, width, "routing") != "sat":
        raise PlaceError(f"{prob.cell}: Z3 finds the committed placement unroutable at "
                         f"{width} sites; nothing written")
    best = z3run.descend(z, width, "routing")
    if best != record["value"]:
        raise PlaceError(f"{prob.cell}: Z3 routes the committed placement at {best}, CP-SAT's "
                         f"proof at {record['value']}; nothing written")
    sol = enc.extract(z)
    sol["cell"] = prob.cell
    sol["solver"] = "z3"
    return sol, z3run.proof(lb, "staged", best)


def run_magic(script, cell, mag_dir, out_env, product):
    """Run one of the Magic Tcl scripts; raise PlaceError with its log unless it exits 0 and
    writes `product` (Magic may leave a script that failed with status 0)."""
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise PlaceError("PDK_ROOT is not set")
    rc = Path(pdk) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    product = Path(product).resolve()
    source = Path(mag_dir).resolve() / f"{cell}.mag"
    if not source.is_file():
        raise PlaceError(f"magic {script}: no {source}")
    if product.exists():
        product.unlink()
    env = dict(os.environ, CELL=cell, MAG_DIR=str(Path(mag_dir).resolve()),
               **{k: str(Path(v).resolve()) for k, v in out_env.items()})
    with tempfile.TemporaryDirectory() as tmp:
        r = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc),
                            str(MAGIC_DIR / script)], env=env, cwd=tmp,
                           capture_output=True, text=True, stdin=subprocess.DEVNULL)
    if r.returncode != 0 or not product.is_file() or product.stat().st_size == 0:
        raise PlaceError(f"magic {script} failed for {cell} (exit {r.returncode}, "
                         f"{product} {'written' if product.is_file() else 'not written'}):\n"
                         f"{r.stdout[-2000:]}\n{r.stderr[-2000:]}")


def checked_rects(sol, template, pin_nets, error=None):
    """The solution's rectangles, or `error` (PlaceError by default) with the geometry
    checker's findings; nothing is written either way. Each pin is judged at its label's
    centre, and a pin net without a label by its name."""
    rects = geometry.build(sol, template)
    labels = {}
    for p in geometry.pins(sol, template):
        if p.net in pin_nets:
            labels.setdefault(p.net, (p.net, (p.x0 + p.x1) // 2, (p.y0 + p.y1) // 2))
    pins = [labels.get(net, net) for net in pin_nets]
    findings = checker.check(sol["width_sites"], rects, pins, template)
    if findings:
        text = "\n".join(f"  {f}" for f in findings)
        raise (error or PlaceError)(f"{sol['cell']}: the geometry checker refused the layout; "
                                    f"nothing written:\n{text}")
    return rects


def write_views(sol, rects, template, ports, directions, mag_dir, gds_dir, lef_dir, magic=True):
    """MAG_DIR/CELL.mag, then GDS and LEF through Magic."""
    cell = sol["cell"]
    for folder in (mag_dir, gds_dir, lef_dir):
        Path(folder).mkdir(parents=True, exist_ok=True)
    mag.write_mag(cell, rects, geometry.pins(sol, template), template,
                  Path(mag_dir) / f"{cell}.mag", ports, directions=directions)
    if magic:
        run_magic("gds.tcl", cell, mag_dir, {"GDS_DIR": gds_dir}, Path(gds_dir) / f"{cell}.gds")
        run_magic("lef.tcl", cell, mag_dir, {"LEF_DIR": lef_dir}, Path(lef_dir) / f"{cell}.lef")


def committed_solution(cell, template, cells_dir=None):
    """The committed solution file CELL.json beside the cell's sources."""
    path = cell_sources(cell, cells_dir)[0].with_suffix(".json")
    try:
        return solution_io.load_solution(path, template)
    except solution_io.SolutionError as exc:
        raise PlaceError(f"{cell}: {exc}; nothing solved or written") from None


def place(cell, solver="cpsat", out=None, template=None, log=print, cells_dir=None,
          magic=True, hint=None, committed=False):
    """The whole command; `hint` is the path of a solution file. With `committed`, step 1 and
    the committed routing of a staged proof again (`recheck`), not the whole proof. Returns
    the solution dict."""
    template = template or tech.load()
    prob, spec = problem_for(cell, template, cells_dir)
    checked = load_hint(hint, prob, template) if hint is not None else None
    staged = method_of(prob, spec) == "staged"
    source = None
    if committed or (staged and (solver == "z3"
                                 or spec["place"].get("placement") == "committed")):
        source = committed_solution(cell, template, cells_dir)
    if committed and solver == "cpsat":
        if checked is not None:
            raise PlaceError(f"{cell}: a hint serves the whole proof, not its recheck")
        sol, proof = recheck(prob, spec, source, log=log)
    else:
        sol, proof = solve(prob, spec, solver, log=log, hint=checked, committed=source)
    sol["proof"] = proof
    solution_io.check_solution(sol, template)
    rects = checked_rects(sol, template, prob.pin_nets)

    out = Path(out) if out else None
    place_dir = (out or ROOT / "build") / "place"
    mag_dir = out / "mag" if out else ROOT / "cells"
    gds_dir = (out or ROOT / "build") / "gds"
    lef_dir = out / "lef" if out else ROOT / "lef"
    place_dir.mkdir(parents=True, exist_ok=True)
    solution_io.dump_solution(sol, place_dir / f"{cell}.json")
    if out is None and solver == "cpsat" and not committed:
        # The committed solution and the spec's record change together, so that --committed
        # finds them equal; Z3's record of an earlier layout is dropped.
        from . import record
        cdl, spec_path = cell_sources(cell, cells_dir)
        solution_io.dump_solution(sol, cdl.with_suffix(".json"))
        if proof["method"] == "staged":
            record.write(spec_path, {"proof": proof})
    write_views(sol, rects, template, prob.ports, spec["pins"], mag_dir, gds_dir, lef_dir, magic)
    if solver == "z3":
        spent = f"Z3 rlimit {proof['rlimit_total']} of {proof['z3_rlimit']}"
    elif committed:
        spent = "step 1 and the committed routing proved again"
    else:
        spent = f"work {proof['work_total']} of {proof['budget_work']}"
    claim = "proved optimal"
    if proof["method"] == "staged":
        claim = proof["claim"] if solver == "cpsat" else "steps 1 and 3 of the staged proof"
    log(f"{cell}: {sol['width_sites']} sites, {claim}; {spent}; wrote "
        f"{mag_dir / (cell + '.mag')}")
    return sol


def prove(cell, template=None, log=print, cells_dir=None, out=None, z3_out=None, magic=True):
    """The whole staged proof with CP-SAT, its layout as the committed views (or under
    `out`), then Z3's steps 1 and 3 on it (under `z3_out`, build/z3 by default). The CP-SAT
    proof is kept in the cell spec's [proof] as soon as it is written, and Z3's in
    [proof_z3]."""
    from . import record
    template = template or tech.load()
    cdl, spec_path = cell_sources(cell, cells_dir)
    sol = place(cell, "cpsat", out=out, template=template, log=log, cells_dir=cells_dir,
                magic=magic)
    if out is not None:
        solution_io.dump_solution(sol, cdl.with_suffix(".json"), template)
        record.write(spec_path, {"proof": sol["proof"]})
    z3_sol = place(cell, "z3", out=z3_out or ROOT / "build" / "z3", template=template, log=log,
                   cells_dir=cells_dir, magic=magic)
    record.write(spec_path, {"proof": sol["proof"], "proof_z3": z3_sol["proof"]})
    return sol, z3_sol
