# ---------------------------------------------------------------------------------------------
# split.py: placement master and routing subproblems
# ---------------------------------------------------------------------------------------------

from . import cpsat


class Bound:
    """A lower bound of each net's routed capacitance over the master's placement literals.

    The net's cells are the (level, h) points of the routing grid that it holds: level 0 and 5
    are the N and P stub tracks, levels 1 to 4 the li1 rows with the met1 tracks above them.
    Every join of a route (a link, a bridge, an mcon, met1 along a track or across tracks, a
    pad) is between one cell and the next in a row or a column, so a routed net is one
    4-connected set of cells. Its stubs and the nodes that its pads cover are free cells; every
    other cell carries li1 or met1."""

    def __init__(self, enc):
        self.enc = enc
        self.m = enc.m
        self.prob = enc.prob
        c = self.prob.cost
        self.cell = min(c["li1"], c["met1"])
        self.stub_join = min(c["bridge"], c["via"] + c["met1"])
        self.link = c["link"]
        self.two_vias = 2 * c["via"]
        self.levels = len(self.prob.li_rows) + 2
        self.H = list(self.prob.half_columns(enc.width))
        self.per_net = {}
        self.total = sum(self._net(n) for n in self.prob.routed_nets)

    # =========================================================================================
    # Terminals of one net
    # =========================================================================================
    def _terminals(self, n):
        """(stub literals, {level: [lits]}, {h: [lits]}, free-cell count, pad-between lits by
        the lower row's level)."""
        enc, prob = self.enc, self.prob
        rows = prob.li_rows
        stubs, at_level, at_h, free = [], {}, {}, []
        between = {}
        for (row, net, e), v in enc.edge_net.items():
            if net != n:
                continue
            stubs.append(v)
            level = 0 if row == "n" else self.levels - 1
            at_level.setdefault(level, []).append(v)
            at_h.setdefault(2 * e, []).append(v)
            free.append(v)
        for (g, q, lv), v in enc.padlev.items():
            if g != n:
                continue
            covered = prob.level_rows[lv]
            for r in covered:
                at_level.setdefault(1 + rows.index(r), []).append(v)
            for h in (2 * q, 2 * q + 1, 2 * q + 2):
                if h in self.H:
                    at_h.setdefault(h, []).append(v)
                    free += [v] * len(covered)
            if len(covered) == 2:
                between.setdefault(1 + rows.index(covered[0]), []).append(v)
        return stubs, at_level, at_h, free, between

    def _inside(self, name, at, keys):
        """{k: literal that a terminal lies below k and another above k, and none at k}."""
        m, enc = self.m, self.enc
        below, above = {}, {}
        prev = None
        for k in keys:
            below[k] = prev
            lits = at.get(k, []) + ([prev] if prev is not None else [])
            prev = enc._or(lits) if lits else None
        prev = None
        for k in reversed(keys):
            above[k] = prev
            lits = at.get(k, []) + ([prev] if prev is not None else [])
            prev = enc._or(lits) if lits else None
        out = {}
        for k in keys:
            if below[k] is None or above[k] is None:
                continue
            v = m.NewBoolVar(f"{name}_{k}")
            m.AddBoolOr([v, below[k].Not(), above[k].Not()] + at.get(k, []))
            out[k] = v
        return out

    def _extent(self, name, at, keys):
        """(lowest, highest) key that holds a terminal, as integer variables; the net has one."""
        m = self.m
        lo = m.NewIntVar(min(keys), max(keys), f"{name}_lo")
        hi = m.NewIntVar(min(keys), max(keys), f"{name}_hi")
        for k, lits in at.items():
            for v in lits:
                m.Add(lo <= k).OnlyEnforceIf(v)
                m.Add(hi >= k).OnlyEnforceIf(v)
        return lo, hi

    # =========================================================================================
    # The bound of one net
    # =========================================================================================
    def _net(self, n):
        m, prob = self.m, self.prob
        c = prob.cost
        stubs, at_level, at_h, free, between = self._terminals(n)
        if not stubs and not at_h:
            return 0
        pad_cost = [c["pad_between"] if len(k) == 2 else c["pad_row"] for k in prob.level_rows]
        fixed = [c["stub"] * v for v in stubs]
        fixed += [pad_cost[lv] * v for (g, _q, lv), v in self.enc.padlev.items() if g == n]

        # several items: every stub has a bridge or an mcon
        joined, several = stubs, None
        if n not in prob.gate_nets and n not in prob.pin_nets:
            several = m.NewBoolVar(f"several_{n}")
            for i, s in enumerate(stubs):
                for t in stubs[i + 1:]:
                    m.AddBoolOr([several, s.Not(), t.Not()])
            joined = []
            for s in stubs:
                j = m.NewBoolVar("")
                m.AddBoolOr([j, s.Not(), several.Not()])
                joined.append(j)
        variable = [self.stub_join * v for v in joined]

        # cells: levels between the terminals, half-columns between them, and the bounding box
        levels = list(range(self.levels))
        need_level = self._inside(f"lv_{n}", at_level, levels)
        need_h = self._inside(f"h_{n}", at_h, self.H)
        cells = m.NewIntVar(0, self.levels * len(self.H), f"cells_{n}")
        m.Add(cells >= sum(need_level.values()))
        m.Add(cells >= sum(need_h.values()))
        ylo, yhi = self._extent(f"y_{n}", at_level, levels)
        xlo, xhi = self._extent(f"x_{n}", at_h, self.H)
        box = m.Add(cells >= (yhi - ylo + 1) + (xhi - xlo + 1) - 1 - sum(free))
        if several is not None:
            box.OnlyEnforceIf(several)
        variable.append(self.cell * cells)

        # row crossings: links on li1, or met1 with its two mcons
        crossings = []
        for level in range(1, self.levels - 2):
            lo = [v for k, vs in at_level.items() if k <= level for v in vs]
            hi = [v for k, vs in at_level.items() if k > level for v in vs]
            if not lo or not hi:
                continue
            cr = m.NewBoolVar(f"cross_{n}_{level}")
            m.AddBoolOr([cr, self.enc._or(lo).Not(), self.enc._or(hi).Not()]
                        + between.get(level, []))
            crossings.append(cr)
        if crossings:
            met1 = m.NewBoolVar(f"met1_{n}")
            for cr in crossings:
                on_li1 = m.NewBoolVar("")
                m.AddBoolOr([on_li1, met1, cr.Not()])
                variable.append(self.link * on_li1)
            variable.append(self.two_vias * met1)

        self.per_net[n] = sum(fixed) + sum(variable)
        return prob.activity[n] * self.per_net[n]


class Master:
    """The placement relaxation of one width, minimising the bound; each routed placement is
    cut off by its signature, the stubs and pads that routing sees."""

    def __init__(self, prob, width):
        self.enc = cpsat.Encoding(prob, width, routing=False)
        self.bound = Bound(self.enc)
        self.enc.m.Minimize(self.bound.total)
        routed = set(prob.routed_nets)
        self.keys = [("stub", k) for k in self.enc.edge_net if k[1] in routed]
        self.keys += [("pad", k) for k in self.enc.padlev]

    def literal(self, enc, key):
        kind, k = key
        return (enc.edge_net if kind == "stub" else enc.padlev)[k]

    def signature(self, s):
        return {key: s.BooleanValue(self.literal(self.enc, key)) for key in self.keys}

    def cut(self, signature):
        lits = [self.literal(self.enc, key) for key in self.keys]
        self.enc.m.AddBoolOr([v.Not() if signature[key] else v
                              for key, v in zip(self.keys, lits)])

    def below(self, value):
        self.enc.m.Add(self.bound.total <= value - 1)

    def solve(self, budget_work, seed):
        return self.enc.solve(budget_work, seed)


class Routing:
    """The joint model of one width, built once; each round solves a copy with one signature
    and the best cost so far fixed."""

    def __init__(self, prob, width, master):
        self.enc = cpsat.Encoding(prob, width, routing=True)
        self.master = master
        self.cost = self.enc.m.NewIntVar(0, 10 ** 12, "cost")
        self.enc.m.Add(self.cost == self.enc.cost)

    def _literal(self, model, lit):
        v = model.GetBoolVarFromProtoIndex(lit.Index() if lit.Index() >= 0 else lit.Not().Index())
        return v if lit.Index() >= 0 else v.Not()

    def solve(self, signature, below, budget_work, seed):
        """The least capacitance of the placements with this signature, under `below` when it
        is given. Returns (solver, status)."""
        model = self.enc.m.Clone()
        for key, value in signature.items():
            v = self._literal(model, self.master.literal(self.enc, key))
            model.AddBoolOr([v if value else v.Not()])
        if below is not None:
            model.Add(model.GetIntVarFromProtoIndex(self.cost.Index()) <= below - 1)
        # Core-based search proves a fixed placement's routing; the LP search of the joint
        # model leaves it undecided.
        return cpsat.run_solver(model, budget_work, seed, optimize_with_core=True,
                                linearization_level=1)


def solve_width(prob, width, budget_work, seed, log=print):
    """Logic-based Benders decomposition at one width. Returns (status, encoding, solver,
    cost, work, record): status OPTIMAL with the best routed layout, INFEASIBLE when no placement
    routes, or the status that stopped it (UNKNOWN when the budget ran out)."""
    master = Master(prob, width)
    routing = Routing(prob, width, master)
    spent = master_work = route_work = 0.0
    best = None                 # (cost, solver, encoding)
    rounds = 0
    status = "UNKNOWN"
    while True:
        left = budget_work - spent
        if left <= 0:
            break
        s, st = master.solve(left, seed)
        spent += s.deterministic_time
        master_work += s.deterministic_time
        if st == "INFEASIBLE":
            status = "OPTIMAL" if best else "INFEASIBLE"
            break
        if st != "OPTIMAL":
            break
        rounds += 1
        bound = int(round(s.ObjectiveValue()))
        signature = master.signature(s)
        below = best[0] if best else None
        rs, rst = routing.solve(signature, below, budget_work - spent, seed)
        spent += rs.deterministic_time
        route_work += rs.deterministic_time
        if rst == "OPTIMAL":
            cost = int(round(rs.ObjectiveValue()))
            best = (cost, rs, routing.enc)
            master.below(cost)
        elif rst != "INFEASIBLE":
            break
        log(f"{prob.cell}: {width} sites, split round {rounds}: bound {bound}, routing {rst}"
            + (f" {best[0]}" if rst == "OPTIMAL" else "")
            + f" (work {s.deterministic_time:.1f} + {rs.deterministic_time:.1f})")
        master.cut(signature)
    record = {"rounds": rounds, "master_work": round(master_work, 3),
              "routing_work": round(route_work, 3)}
    if best is None:
        return status, None, None, None, spent, record
    return status, best[2], best[1], best[0], spent, record
