"""The CP-SAT encoding of the placer's model (`--solver cpsat`).

In: a `model.Problem`, a width in sites and a work budget. Out: an `Encoding` whose `solve`
returns the status and, when there is one, the solution's grid objects (devices with column and
flip, pads, li1 channel nodes, bridges, met1 nodes, mcons, pins). Limits are CP-SAT's
deterministic work units (`max_deterministic_time`), one worker, a fixed seed; never seconds.
"""
from ortools.sat.python import cp_model

from . import model as pm

STATUS = {cp_model.OPTIMAL: "OPTIMAL", cp_model.FEASIBLE: "FEASIBLE",
          cp_model.INFEASIBLE: "INFEASIBLE", cp_model.MODEL_INVALID: "MODEL_INVALID",
          cp_model.UNKNOWN: "UNKNOWN"}


def _terms(d, flip):
    """(left net, right net) of device d for a flip."""
    return (d.b, d.a) if flip else (d.a, d.b)


class Encoding:
    """One width of one problem, as a CP-SAT model.

    `routing=False` keeps the placement part alone: a relaxation whose infeasibility proves the
    joint model infeasible at that width.
    """

    def __init__(self, prob: pm.Problem, width: int, routing: bool = True,
                 drop_gate_spacing: bool = False):
        self.prob = prob
        self.width = width
        self.routing = routing
        self.drop_gate_spacing = drop_gate_spacing
        self.m = cp_model.CpModel()
        self._place()
        if routing:
            self._route()
            self._objective()

    # ---------------------------------------------------------------- placement
    def _place(self):
        m, prob, W = self.m, self.prob, self.width
        cols = list(prob.gate_columns(W))
        self.cols = cols
        devs = prob.devices
        self.p = {}
        for d in devs:
            lits = []
            for c in cols:
                for f in (0, 1):
                    v = m.NewBoolVar(f"p_{d.index}_{c}_{f}")
                    self.p[d.index, c, f] = v
                    lits.append(v)
            m.AddExactlyOne(lits)
        self.x = {(d.index, c): self.p[d.index, c, 0] + self.p[d.index, c, 1]
                  for d in devs for c in cols}
        rows = prob.rows()
        for row, rdevs in rows.items():
            for c in cols:
                if rdevs:
                    m.Add(sum(self.x[d.index, c] for d in rdevs) <= 1)
            # neighbours in a row: share an edge with one net, or keep a diffusion break
            for i, d in enumerate(rdevs):
                for e in rdevs[i + 1:]:
                    self._pair(d, e)
        # one gate net per column; the column's poly line
        self.cg = {}
        for g in prob.gate_nets:
            for c in cols:
                v = m.NewBoolVar(f"cg_{g}_{c}")
                gd = [d for d in devs if d.gate == g]
                for d in gd:
                    m.AddImplication(self.p[d.index, c, 0], v)
                    m.AddImplication(self.p[d.index, c, 1], v)
                m.Add(v <= sum(self.x[d.index, c] for d in gd))
                self.cg[g, c] = v
        self.anygate = {}
        for c in cols:
            m.Add(sum(self.cg[g, c] for g in prob.gate_nets) <= 1)
            self.anygate[c] = sum(self.cg[g, c] for g in prob.gate_nets)
        # nets on each edge of each row
        self.edge_net = {}
        for row, rdevs in rows.items():
            nets = sorted({n for d in rdevs for n in (d.a, d.b)})
            for e in prob.edges(W):
                for n in nets:
                    srcs = []
                    for d in rdevs:
                        for f in (0, 1):
                            left, right = _terms(d, f)
                            if right == n and (d.index, e - 1, f) in self.p:
                                srcs.append(self.p[d.index, e - 1, f])
                            if left == n and (d.index, e, f) in self.p:
                                srcs.append(self.p[d.index, e, f])
                    if not srcs:
                        continue
                    v = m.NewBoolVar(f"en_{row}_{n}_{e}")
                    for s in srcs:
                        m.AddImplication(s, v)
                    m.AddBoolOr(srcs).OnlyEnforceIf(v)
                    self.edge_net[row, n, e] = v
        # poly contacts: each gate column's pad, on the column or a gate-free neighbour
        self.pad = {}
        ysel = {}
        for g in prob.gate_nets:
            for c in cols:
                opts = []
                for delta in (-1, 0, 1):
                    q = c + delta
                    if q not in cols:
                        continue
                    y = m.NewBoolVar(f"y_{g}_{c}_{delta}")
                    opts.append(y)
                    ysel.setdefault((g, q), []).append(y)
                    if delta:
                        m.Add(self.anygate[q] == 0).OnlyEnforceIf(y)
                m.Add(sum(opts) == self.cg[g, c])
        self.ysel = ysel
        for (g, q), ys in ysel.items():
            v = m.NewBoolVar(f"pad_{g}_{q}")
            for y in ys:
                m.AddImplication(y, v)
            m.AddBoolOr(ys).OnlyEnforceIf(v)
            self.pad[g, q] = v
        for q in cols:
            here = [self.pad[g, q] for g in prob.gate_nets if (g, q) in self.pad]
            m.Add(sum(here) <= 1)
            for g in prob.gate_nets:
                if (g, q) not in self.pad:
                    continue
                nxt = [self.pad[h, q + 1] for h in prob.gate_nets
                       if h != g and (h, q + 1) in self.pad]
                if nxt:
                    m.Add(self.pad[g, q] + sum(nxt) <= 1)
        # mirror symmetry: the first device sits in the left half (the least vector does too)
        d0 = devs[0]
        m.Add(2 * sum(c * self.x[d0.index, c] for c in cols) <= W - 1)

    def _pair(self, d, e):
        """Two devices of one row: one column apart only when the shared edge is one net (and
        one width and Vt); otherwise at least a diffusion break apart."""
        m = self.m
        cols = self.cols
        same_kind = d.w_nm == e.w_nm and d.vt == e.vt
        for c in cols:
            for c2 in cols:
                gap = c2 - c
                if gap == 0 or abs(gap) >= 3:
                    continue
                if abs(gap) == 2:
                    if not self.drop_gate_spacing:
                        m.AddBoolOr([self.p[d.index, c, 0].Not(), self.p[e.index, c2, 0].Not()])
                        m.AddBoolOr([self.p[d.index, c, 0].Not(), self.p[e.index, c2, 1].Not()])
                        m.AddBoolOr([self.p[d.index, c, 1].Not(), self.p[e.index, c2, 0].Not()])
                        m.AddBoolOr([self.p[d.index, c, 1].Not(), self.p[e.index, c2, 1].Not()])
                    continue
                for fd in (0, 1):
                    for fe in (0, 1):
                        ld, rd = _terms(d, fd)
                        le, re_ = _terms(e, fe)
                        ok = same_kind and ((gap == 1 and rd == le) or (gap == -1 and re_ == ld))
                        if not ok:
                            self.m.AddBoolOr([self.p[d.index, c, fd].Not(),
                                              self.p[e.index, c2, fe].Not()])

    # ---------------------------------------------------------------- routing
    def _route(self):
        m, prob, W = self.m, self.prob, self.width
        H = list(prob.half_columns(W))
        self.H = H
        tracks = list(range(prob.track_min, prob.track_max + 1))
        self.tracks = tracks
        nets = prob.routed_nets
        t_n, t_p, t_c = prob.via_tracks["n"], prob.via_tracks["p"], prob.via_tracks["channel"]
        # ownership of li1 channel nodes and met1 nodes
        self.li = {(n, h): m.NewBoolVar(f"li_{n}_{h}") for n in nets for h in H}
        self.m1 = {(n, h, t): m.NewBoolVar(f"m1_{n}_{h}_{t}") for n in nets for h in H
                   for t in tracks}
        for h in H:
            m.Add(sum(self.li[n, h] for n in nets) <= 1)
            for t in tracks:
                m.Add(sum(self.m1[n, h, t] for n in nets) <= 1)
            if h + 1 in H:
                for n in nets:
                    others = [self.li[o, h + 1] for o in nets if o != n]
                    m.Add(self.li[n, h] + sum(others) <= 1)
                    for t in tracks:
                        others = [self.m1[o, h + 1, t] for o in nets if o != n]
                        m.Add(self.m1[n, h, t] + sum(others) <= 1)
        # a pad's li1 is its net's channel node
        for (g, q), v in self.pad.items():
            if g in nets:
                m.AddImplication(v, self.li[g, 2 * q + 1])
        # stubs, bridges, vias
        self.bridge, self.via = {}, {}
        for (row, n, e), v in self.edge_net.items():
            if n not in nets:
                continue
            h = 2 * e
            b = m.NewBoolVar(f"br_{row}_{n}_{e}")
            m.AddImplication(b, v)
            m.AddImplication(b, self.li[n, h])
            self.bridge[row, n, e] = b
            t = t_n if row == "n" else t_p
            u = m.NewBoolVar(f"via_{n}_{h}_{t}")
            m.AddImplication(u, v)
            m.AddImplication(u, self.m1[n, h, t])
            self.via[n, h, t] = u
        for n in nets:
            for h in H:
                u = m.NewBoolVar(f"via_{n}_{h}_{t_c}")
                m.AddImplication(u, self.li[n, h])
                m.AddImplication(u, self.m1[n, h, t_c])
                self.via[n, h, t_c] = u
        for h in H:
            if h + 1 in H:
                m.Add(sum(self.via[n, h, t_c] for n in nets)
                      + sum(self.via[n, h + 1, t_c] for n in nets) <= 1)
        # pins: one channel node at a column centre for each signal port
        self.pin = {}
        for n in prob.pin_nets:
            opts = []
            for h in H:
                if h % 2:
                    v = m.NewBoolVar(f"pin_{n}_{h}")
                    m.AddImplication(v, self.li[n, h])
                    self.pin[n, h] = v
                    opts.append(v)
            m.AddExactlyOne(opts)
        self._connect()

    def _connect(self):
        """Each routed net is one piece: a flow from one of its terminals to all the others."""
        m, prob = self.m, self.prob
        H, tracks = self.H, self.tracks
        t_n, t_p, t_c = prob.via_tracks["n"], prob.via_tracks["p"], prob.via_tracks["channel"]
        for n in prob.routed_nets:
            # nodes and their ownership literal
            own = {}
            term = {}
            for (row, net, e), v in self.edge_net.items():
                if net == n:
                    own[row, e] = v
                    term[row, e] = v
            for h in H:
                own["L", h] = self.li[n, h]
                for t in tracks:
                    own["M", h, t] = self.m1[n, h, t]
            for h in H:
                lits = []
                if h % 2 and (n, (h - 1) // 2) in self.pad:
                    lits.append(self.pad[n, (h - 1) // 2])
                if (n, h) in self.pin:
                    lits.append(self.pin[n, h])
                if lits:
                    v = m.NewBoolVar(f"termL_{n}_{h}")
                    for lit in lits:
                        m.AddImplication(lit, v)
                    m.AddBoolOr(lits).OnlyEnforceIf(v)
                    term["L", h] = v
            if not term:
                continue
            cap = len(term)
            # arcs: (u, v, literal that allows it)
            arcs = []
            for h in H:
                if h + 1 in H:
                    arcs.append((("L", h), ("L", h + 1), None))
                    for t in tracks:
                        arcs.append((("M", h, t), ("M", h + 1, t), None))
                for t in tracks:
                    if t + 1 in tracks:
                        arcs.append((("M", h, t), ("M", h, t + 1), None))
                if (n, h, t_c) in self.via:
                    arcs.append((("L", h), ("M", h, t_c), self.via[n, h, t_c]))
            for (row, net, e), v in self.edge_net.items():
                if net != n:
                    continue
                h = 2 * e
                t = t_n if row == "n" else t_p
                arcs.append(((row, e), ("M", h, t), self.via[n, h, t]))
                arcs.append(((row, e), ("L", h), self.bridge[row, n, e]))
            inflow = {k: [] for k in own}
            outflow = {k: [] for k in own}
            for (u, v, lit) in arcs:
                for (a, b) in ((u, v), (v, u)):
                    f = m.NewIntVar(0, cap, "")
                    used = m.NewBoolVar("")
                    m.Add(f <= cap * used)
                    m.AddImplication(used, own[a])
                    m.AddImplication(used, own[b])
                    if lit is not None:
                        m.AddImplication(used, lit)
                    outflow[a].append(f)
                    inflow[b].append(f)
            roots = []
            supply = {}
            for k in own:
                t_lit = term.get(k)
                if t_lit is not None:
                    r = m.NewBoolVar("")
                    m.AddImplication(r, t_lit)
                    roots.append(r)
                    s = m.NewIntVar(0, cap, "")
                    m.Add(s <= cap * r)
                    supply[k] = s
                    m.Add(sum(inflow[k]) - sum(outflow[k]) == t_lit - s)
                else:
                    m.Add(sum(inflow[k]) - sum(outflow[k]) == 0)
            m.AddExactlyOne(roots)
            m.Add(sum(supply.values()) == sum(term.values()))

    # ---------------------------------------------------------------- objective
    def cost_expr(self):
        prob = self.prob
        c = prob.cost
        terms = []
        for n in prob.routed_nets:
            a = max(1, round(100 * prob.activity[n]))
            node = []
            node += [c["li1"] * self.li[n, h] for h in self.H]
            node += [c["met1"] * self.m1[n, h, t] for h in self.H for t in self.tracks]
            node += [c["via"] * v for (net, h, t), v in self.via.items() if net == n]
            node += [c["bridge"] * v for (row, net, e), v in self.bridge.items() if net == n]
            node += [c["stub"] * v for (row, net, e), v in self.edge_net.items() if net == n]
            terms.append(a * sum(node))
        return sum(terms)

    def _objective(self):
        self.cost = self.cost_expr()
        self.m.Minimize(self.cost)

    # ---------------------------------------------------------------- solving
    def solve(self, budget_work: float, seed: int, hint=None):
        s = cp_model.CpSolver()
        s.parameters.num_workers = 1
        s.parameters.random_seed = seed
        s.parameters.max_deterministic_time = max(0.0, budget_work)
        s.parameters.log_search_progress = False
        status = s.Solve(self.m)
        return s, STATUS.get(status, str(status))

    def column_expr(self, d):
        return sum(c * self.x[d.index, c] for c in self.cols)

    def flip_expr(self, d):
        return sum(self.p[d.index, c, 1] for c in self.cols)

    def extract(self, s) -> dict:
        """The grid objects of the solution that solver `s` holds."""
        prob, W = self.prob, self.width
        val = s.BooleanValue
        devices = []
        for d in prob.devices:
            for c in self.cols:
                for f in (0, 1):
                    if val(self.p[d.index, c, f]):
                        left, right = _terms(d, f)
                        devices.append({"name": d.name, "model": d.model, "row": d.row,
                                        "w_nm": d.w_nm, "l_nm": d.l_nm, "column": c,
                                        "flip": f, "left": left, "gate": d.gate,
                                        "right": right})
        pads = []
        for (g, q), ys in self.ysel.items():
            pass
        for g in prob.gate_nets:
            for c in self.cols:
                if not val(self.cg[g, c]):
                    continue
        for (g, q), v in sorted(self.pad.items(), key=lambda kv: (kv[0][1], kv[0][0])):
            if val(v):
                pads.append({"column": q, "net": g})
        # which gate column feeds which pad
        feeds = []
        for d in devices:
            pass
        out = {"width_sites": W, "devices": devices, "pads": pads}
        gate_cols = sorted({(dv["column"], dv["gate"]) for dv in devices})
        jogs = []
        for (c, g) in gate_cols:
            for delta in (-1, 0, 1):
                name = f"y_{g}_{c}_{delta}"
                var = self._yvar(g, c, delta)
                if var is not None and val(var):
                    jogs.append({"gate_column": c, "column": c + delta, "net": g})
        out["pad_feeds"] = jogs
        if not self.routing:
            return out
        out["li1"] = [{"h": h, "net": n} for h in self.H for n in prob.routed_nets
                      if val(self.li[n, h])]
        out["bridges"] = [{"edge": e, "row": row, "net": n}
                          for (row, n, e), v in sorted(self.bridge.items(),
                                                       key=lambda kv: (kv[0][2], kv[0][0]))
                          if val(v)]
        out["met1"] = [{"h": h, "t": t, "net": n} for t in self.tracks for h in self.H
                       for n in prob.routed_nets if val(self.m1[n, h, t])]
        out["mcons"] = [{"h": h, "t": t, "net": n}
                        for (n, h, t), v in sorted(self.via.items(),
                                                   key=lambda kv: (kv[0][2], kv[0][1]))
                        if val(v)]
        out["pins"] = [{"net": n, "h": h} for (n, h), v in sorted(self.pin.items())
                       if val(v)]
        return out

    def _yvar(self, g, c, delta):
        q = c + delta
        for y in self.ysel.get((g, q), []):
            if y.Name() == f"y_{g}_{c}_{delta}":
                return y
        return None
