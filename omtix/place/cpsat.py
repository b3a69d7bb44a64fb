# ---------------------------------------------------------------------------------------------
# cpsat.py: CP-SAT encoding of the exact placer
# ---------------------------------------------------------------------------------------------
from ortools.sat.python import cp_model

from . import model as pm
from .encoding.connectivity import Connectivity
from .encoding.cuts import Cuts
from .encoding.gates import Gates
from .encoding.literals import Literals
from .encoding.placement import Placement, terms
from .encoding.routing import Routing

STATUS = {cp_model.OPTIMAL: "OPTIMAL", cp_model.FEASIBLE: "FEASIBLE",
          cp_model.INFEASIBLE: "INFEASIBLE", cp_model.MODEL_INVALID: "MODEL_INVALID",
          cp_model.UNKNOWN: "UNKNOWN"}
ROUTING = ("li1", "bridges", "links", "met1", "mcons", "pins")


def run_solver(model, budget_work, seed, **parameters):
    """One worker, a fixed seed and a work budget, with `parameters` on top; (solver, status)."""
    s = cp_model.CpSolver()
    s.parameters.num_workers = 1
    s.parameters.random_seed = seed
    s.parameters.max_deterministic_time = max(0.0, budget_work)
    s.parameters.log_search_progress = False
    for name, value in parameters.items():
        setattr(s.parameters, name, value)
    status = s.Solve(model)
    return s, STATUS.get(status, str(status))


class Encoding(Literals, Placement, Gates, Routing, Connectivity, Cuts):
    """One width of one problem. With `routing=False` it is the placement relaxation: devices,
    gate pieces, pads and poly, whose infeasibility proves the joint model infeasible. A
    `held` placement (columns and flips in netlist order) is fixed, and each net's routing is
    made only within the half-columns that its terminals can reach."""

    def __init__(self, prob: pm.Problem, width: int, routing: bool = True, held=None):
        self.prob = prob
        self.width = width
        self.routing = routing
        self.held = held
        self.m = cp_model.CpModel()
        self.cols = list(prob.gate_columns(width))
        self.nlev = len(prob.levels_nm)
        self._place()
        self._gates()
        if routing:
            self._route()
            self._objective()

    # =========================================================================================
    # Objective
    # =========================================================================================
    def cost_expr(self):
        prob = self.prob
        c = prob.cost
        pad_cost = [c["pad_between"] if len(k) == 2 else c["pad_row"] for k in prob.level_rows]
        parts = []
        for n in prob.routed_nets:
            if not prob.activity[n]:
                continue
            node = [c["li1"] * v for (net, _r, _h), v in self.drawn.items() if net == n]
            node += [c["met1"] * v for (net, _h, _t), v in self.m1.items() if net == n]
            node += [c["via"] * v for (net, _h, _t), v in self.via.items() if net == n]
            node += [c["link"] * v for (net, _k, _h), v in self.link.items() if net == n]
            node += [c["bridge"] * v for (_row, net, _e), v in self.bridge.items() if net == n]
            node += [c["stub"] * v for (_row, net, _e), v in self.edge_net.items() if net == n]
            node += [pad_cost[lv] * v for (g, _q, lv), v in self.padlev.items() if g == n]
            parts.append(sum(node))
        return sum(parts)

    def _objective(self):
        self.cost = self.cost_expr()
        self.m.Minimize(self.cost)

    # =========================================================================================
    # Solution hints
    # =========================================================================================
    def hint(self, sol) -> int:
        """CP-SAT solution hints from a solution file of this width whose devices are the
        cell's: device columns and flips, pads and, in the joint model, the li1 intervals,
        bridges, links, mcons, met1, trunks and pins. Every variable of a hinted family is
        hinted, 0 where the file has nothing. Returns the number of variables hinted."""
        if sol["width_sites"] != self.width:
            raise ValueError(f"a hint of {sol['width_sites']} sites for a model of "
                             f"{self.width}")
        prob = self.prob
        values = {}

        def put(lit, value):
            # A literal may stand for another family's variable (a one-source OR), so each
            # variable is hinted once, by the first family that names it.
            if lit.index < 0:
                lit, value = lit.Not(), not value
            values.setdefault(lit.index, (lit, bool(value)))

        # devices
        devices = {d.name: d for d in prob.devices}
        placed = {}
        for item in sol["devices"]:
            d = devices[item["name"]]
            flip = 0 if (item["left"], item["right"]) == (d.a, d.b) else 1
            placed[d.index] = (item["column"], flip)
        for (i, c, f), v in self.p.items():
            if i in placed:
                put(v, placed[i] == (c, f))

        # pads and the pieces that reach them
        level = {y: lv for lv, y in enumerate(prob.levels_nm)}
        pads = {(p["net"], p["column"], level[p["level"]]): set(p["gates"]) for p in sol["pads"]}
        for key, v in self.padlev.items():
            put(v, key in pads)
        for (g, c, q, lv), v in self.reach.items():
            put(v, c in pads.get((g, q, lv), ()))
        # A file without routing is a placement, not a layout with every net unrouted.
        if not self.routing or not any(sol[key] for key in ROUTING):
            return self._add_hints(values)

        # routing
        li1 = self._hint_intervals(sol["li1"], pads)
        bridges = {(b["row"], b["net"], b["edge"]) for b in sol["bridges"]}
        links = {(k["net"], k["rows"], k["h"]) for k in sol["links"]}
        mcons = {(u["net"], u["h"], u["t"]) for u in sol["mcons"]}
        met1 = {(u["net"], u["h"], u["t"]) for u in sol["met1"]}
        pins = {(u["net"], u["row"], u["h"]) for u in sol["pins"]}
        for family, given in ((self.inI, li1), (self.bridge, bridges), (self.link, links),
                              (self.via, mcons), (self.pin, pins), (self.m1, met1)):
            for key, v in family.items():
                if v is not None:
                    put(v, key in given)
        for n in prob.routed_nets:
            for trunk, span in zip(self.trunks[n], self._hint_trunks(n, met1)):
                on = span is not None
                put(trunk["has"], on)
                for t, v in trunk["trk"].items():
                    put(v, on and t == span[0])
                for (h, t), v in trunk["node"].items():
                    put(v, on and t == span[0] and span[1] <= h <= span[2])
        return self._add_hints(values)

    def _add_hints(self, values):
        for lit, value in values.values():
            self.m.AddHint(lit, value)
        return len(values)

    def _hint_intervals(self, li1, pads):
        """Each net's li1 nodes on a row as the encoding's one interval. Runs of nodes that
        only the net's own pads part are one run; of several runs the one with the most nodes
        is kept. An end beside a pad of the net takes in the pad's covered node."""
        listed = {}
        for item in li1:
            listed.setdefault((item["net"], item["row"]), set()).add(item["h"])
        nodes = set()
        for (n, r), hs in listed.items():
            own_pads = [q for (g, q, lv) in pads if g == n and r in self.prob.level_rows[lv]]
            covered = {h for q in own_pads for h in (2 * q, 2 * q + 1, 2 * q + 2)}
            runs, run = [], []
            for h in sorted(hs | covered):
                if run and h != run[-1] + 1:
                    runs.append(run)
                    run = []
                run.append(h)
            runs.append(run)
            best = max(runs, key=lambda run: len(hs.intersection(run)))
            lo = min(hs.intersection(best))
            hi = max(hs.intersection(best))
            for q in own_pads:
                hi = 2 * q if hi == 2 * q - 1 else hi
                lo = 2 * q + 2 if lo == 2 * q + 3 else lo
            nodes |= {(n, r, h) for h in range(lo, hi + 1)}
        return nodes

    def _hint_trunks(self, n, met1):
        """(track, first h, last h) of each trunk of net n in a file's met1, or None for an
        absent trunk. The first trunk is the net's longest run along a track, and with
        doglegs the second is the longest run on another track that meets it. A net without
        met1 has no trunk. A net whose met1 has no run of two nodes yields no hint, because
        any of its nodes could be the trunk."""
        if not any(net == n for (net, _h, _t) in met1):
            return [None] * len(self.trunks[n])
        runs = []
        for t in self.tracks:
            run = []
            for h in sorted(h for (net, h, tt) in met1 if net == n and tt == t) + [None]:
                if run and h != run[-1] + 1:
                    if len(run) > 1:
                        runs.append((t, run[0], run[-1]))
                    run = []
                run.append(h)
        if not runs:
            return []
        runs.sort(key=lambda span: (span[1] - span[2], span[0], span[1]))
        first = runs[0]
        chosen = [first]
        if len(self.trunks[n]) > 1:
            meets = [span for span in runs[1:]
                     if span[0] != first[0] and span[1] <= first[2] and first[1] <= span[2]]
            chosen.append(meets[0] if meets else None)
        return chosen

    # =========================================================================================
    # Solving and the solution
    # =========================================================================================
    def solve(self, budget_work: float, seed: int):
        # The cut constraints bound the capacitance only through the LP of every clause.
        return run_solver(self.m, budget_work, seed, linearization_level=2)

    def extract(self, s) -> dict:
        """The solution file's lists (layout style, section 9) of the solution in `s`."""
        prob, W = self.prob, self.width
        val = s.BooleanValue
        devices = []
        for d in prob.devices:
            for c in self.cols:
                for f in (0, 1):
                    if val(self.p[d.index, c, f]):
                        left, right = terms(d, f)
                        devices.append({"name": d.name, "model": d.model, "row": d.row,
                                        "w_nm": d.w_nm, "l_nm": d.l_nm, "column": c,
                                        "flip": f, "left": left, "gate": d.gate,
                                        "right": right})
        pads = []
        for (g, q, lv), v in sorted(self.padlev.items(), key=lambda kv: (kv[0][1], kv[0][2])):
            if val(v):
                gates = sorted(c for c in (q - 1, q, q + 1)
                               if (g, c, q, lv) in self.reach and val(self.reach[g, c, q, lv]))
                pads.append({"column": q, "level": prob.levels_nm[lv], "net": g,
                             "gates": gates})
        out = {"width_sites": W, "devices": devices, "pads": pads}
        if not self.routing:
            return out
        nets = prob.routed_nets
        rows = prob.li_rows
        out["li1"] = [{"row": r, "h": h, "net": n} for r in rows for h in self.H for n in nets
                      if (n, r, h) in self.inI and val(self.inI[n, r, h])]
        out["bridges"] = [{"edge": e, "row": row, "net": n}
                          for (row, n, e), v in sorted(self.bridge.items(),
                                                       key=lambda kv: (kv[0][2], kv[0][0]))
                          if val(v)]
        out["links"] = [{"h": h, "rows": k, "net": n}
                        for (n, k, h), v in sorted(self.link.items(),
                                                   key=lambda kv: (kv[0][2], kv[0][1]))
                        if val(v)]
        out["met1"] = [{"h": h, "t": t, "net": n} for t in self.tracks for h in self.H
                       for n in nets if (n, h, t) in self.m1 and val(self.m1[n, h, t])]
        out["mcons"] = [{"h": h, "t": t, "net": n}
                        for (n, h, t), v in sorted(self.via.items(),
                                                   key=lambda kv: (kv[0][2], kv[0][1]))
                        if val(v)]
        out["pins"] = [{"net": n, "row": r, "h": h}
                       for (n, r, h), v in sorted(self.pin.items()) if val(v)]
        return out
