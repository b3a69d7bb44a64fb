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

    def __init__(self, prob: pm.Problem, width: int, routing: bool = True):
        self.prob = prob
        self.width = width
        self.routing = routing
        self.m = cp_model.CpModel()
        self._place()
        if routing:
            self._route()
            self._objective()

    def _or(self, lits, name=""):
        """A new literal that is true exactly when one of `lits` is."""
        v = self.m.NewBoolVar(name)
        for lit in lits:
            self.m.AddImplication(lit, v)
        self.m.AddBoolOr(lits).OnlyEnforceIf(v)
        return v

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
                    self.edge_net[row, n, e] = self._or(srcs, f"en_{row}_{n}_{e}")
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
            self.pad[g, q] = self._or(ys, f"pad_{g}_{q}")
        for q in cols:
            here = [self.pad[g, q] for g in prob.gate_nets if (g, q) in self.pad]
            m.Add(sum(here) <= 1)
            # pads in neighbouring columns would be 130 apart (poly.2), whatever their nets
            nxt = [self.pad[h, q + 1] for h in prob.gate_nets if (h, q + 1) in self.pad]
            if here and nxt:
                m.Add(sum(here) + sum(nxt) <= 1)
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
                    # the gate-spacing constraint: edges one apart leave diffusion 170 apart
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
    def _interval(self, name, H, has):
        """An interval [lo, hi] of half-columns, present when `has`; returns {h: covered}."""
        m = self.m
        lo = m.NewIntVar(H[0], H[-1], f"lo_{name}")
        hi = m.NewIntVar(H[0], H[-1], f"hi_{name}")
        m.Add(lo <= hi)
        cov = {}
        for h in H:
            ge = m.NewBoolVar("")
            le = m.NewBoolVar("")
            m.Add(lo <= h).OnlyEnforceIf(ge)
            m.Add(lo > h).OnlyEnforceIf(ge.Not())
            m.Add(hi >= h).OnlyEnforceIf(le)
            m.Add(hi < h).OnlyEnforceIf(le.Not())
            v = m.NewBoolVar("")
            m.AddBoolAnd([ge, le, has]).OnlyEnforceIf(v)
            m.AddBoolOr([ge.Not(), le.Not(), has.Not(), v])
            cov[h] = v
        return cov, lo, hi

    def _route(self):
        """Channel routing, exact within its style (docs/layout-style.md): each net has at most
        one interval on each li1 row (A, B, and C where the cell takes it) and one met1 trunk
        (two with doglegs); every terminal reaches one of them; the net's pieces form one tree
        through links, jogs and mcon branches."""
        m, prob, W = self.m, self.prob, self.width
        H = list(prob.half_columns(W))
        self.H = H
        tracks = list(range(prob.track_min, prob.track_max + 1))
        self.tracks = tracks
        nets = prob.routed_nets
        t_n, t_p = prob.via_tracks["n"], prob.via_tracks["p"]
        t_a, t_b = prob.via_tracks["row_a"], prob.via_tracks["row_b"]
        t_c = prob.via_tracks["row_c"]
        self.liA, self.liB, self.liC, self.m1, self.bridge, self.pin = {}, {}, {}, {}, {}, {}
        via_lits = {}          # (n, h, t) -> literals that put an mcon there
        link_lits = {}         # (n, h) -> literals that put a link there
        a_cov = {(n, h): [] for n in nets for h in H}
        b_cov = {(n, h): [] for n in nets for h in H}
        c_cov = {(n, h): [] for n in nets for h in H}
        m1_cov = {(n, h, t): [] for n in nets for h in H for t in tracks}
        term_lits = {n: [] for n in nets}
        self.trk = {}
        for n in nets:
            trunks = []            # (has, trk, tge, tle, inm) for trunk 1 and, with doglegs, 2
            for k in ((1, 2) if prob.doglegs else (1,)):
                has = m.NewBoolVar(f"hasm{k}_{n}")
                trk = {t: m.NewBoolVar(f"trk{k}_{n}_{t}") for t in tracks}
                m.Add(sum(trk.values()) == has)
                tge, tle = {}, {}
                for t in tracks:
                    tge[t] = m.NewBoolVar("")
                    m.Add(tge[t] == sum(trk[u] for u in tracks if u >= t))
                    tle[t] = m.NewBoolVar("")
                    m.Add(tle[t] == sum(trk[u] for u in tracks if u <= t))
                inm, _, _ = self._interval(f"m{k}_{n}", H, has)
                for h in H:
                    for t in tracks:
                        c = m.NewBoolVar("")
                        m.AddBoolAnd([inm[h], trk[t]]).OnlyEnforceIf(c)
                        m.AddBoolOr([inm[h].Not(), trk[t].Not(), c])
                        m1_cov[n, h, t].append(c)
                trunks.append((has, trk, tge, tle, inm))
            hasm, trk, tge, tle, inm = trunks[0]
            self.trk[n] = trk
            if prob.doglegs:
                # the second trunk hangs on the first through one vertical jog
                has2, trk2, tge2, tle2, inm2 = trunks[1]
                m.AddImplication(has2, hasm)
                jogs = []
                for h in H:
                    j = m.NewBoolVar(f"jog_{n}_{h}")
                    m.AddImplication(j, inm[h])
                    m.AddImplication(j, inm2[h])
                    jogs.append(j)
                    for t in tracks:
                        x = m.NewBoolVar("")
                        m.AddBoolAnd([tge[t], tle2[t]]).OnlyEnforceIf(x)
                        m.AddBoolOr([tge[t].Not(), tle2[t].Not(), x])
                        y = m.NewBoolVar("")
                        m.AddBoolAnd([tle[t], tge2[t]]).OnlyEnforceIf(y)
                        m.AddBoolOr([tle[t].Not(), tge2[t].Not(), y])
                        c = m.NewBoolVar("")
                        m.AddImplication(c, j)
                        m.AddBoolOr([x, y]).OnlyEnforceIf(c)
                        m.AddBoolOr([j.Not(), x.Not(), c])
                        m.AddBoolOr([j.Not(), y.Not(), c])
                        m1_cov[n, h, t].append(c)
                m.Add(sum(jogs) == has2)
            hasA = m.NewBoolVar(f"hasA_{n}")
            hasB = m.NewBoolVar(f"hasB_{n}")
            inA, la, lb = self._interval(f"a_{n}", H, hasA)
            inB, ba, bb = self._interval(f"b_{n}", H, hasB)
            m.Add(lb >= la + 1).OnlyEnforceIf(hasA)      # li.6: two nodes at least
            m.Add(bb >= ba + 1).OnlyEnforceIf(hasB)
            for h in H:
                a_cov[n, h].append(inA[h])
                b_cov[n, h].append(inB[h])
            if prob.row_c:
                hasC = m.NewBoolVar(f"hasC_{n}")
                inC, ca, cb = self._interval(f"c_{n}", H, hasC)
                m.Add(cb >= ca + 1).OnlyEnforceIf(hasC)
                for h in H:
                    c_cov[n, h].append(inC[h])

            def branch_to(h, start, lit, trunk, n=n):
                """met1 from track `start` at h to `trunk`, when lit."""
                has, _trk, tge_, tle_, inm_ = trunk
                for t in tracks:
                    c = m.NewBoolVar("")
                    if t == start:
                        m.Add(c == lit)
                    else:
                        far = tge_[t] if t > start else tle_[t]
                        m.AddImplication(c, lit)
                        m.AddImplication(c, far)
                        m.AddBoolOr([lit.Not(), far.Not(), c])
                    m1_cov[n, h, t].append(c)
                m.AddImplication(lit, has)
                m.AddImplication(lit, inm_[h])

            def branch(h, start, lit, n=n, trunks=trunks):
                """An mcon on track `start` at h and met1 from it to a trunk, when lit."""
                if len(trunks) == 1:
                    branch_to(h, start, lit, trunks[0])
                else:
                    ways = [m.NewBoolVar("") for _ in trunks]
                    m.Add(sum(ways) == lit)
                    for w, trunk in zip(ways, trunks):
                        branch_to(h, start, w, trunk)
                via_lits.setdefault((n, h, start), []).append(lit)

            presence, attach = [], []
            for (row, net, e), v in self.edge_net.items():
                if net != n:
                    continue
                h = 2 * e
                presence.append(v)
                term_lits[n].append((h, v))
                br = m.NewBoolVar(f"br_{row}_{n}_{e}")
                m.AddImplication(br, v)
                m.AddImplication(br, inA[h] if row == "n" else inB[h])
                self.bridge[row, n, e] = br
                vi = m.NewBoolVar("")
                m.AddImplication(vi, v)
                branch(h, t_n if row == "n" else t_p, vi)
                ways = [br, vi]
                if row == "p" and prob.row_c:
                    top = m.NewBoolVar(f"br_pt_{n}_{e}")
                    m.AddImplication(top, v)
                    m.AddImplication(top, inC[h])
                    self.bridge["pt", n, e] = top
                    ways.append(top)
                attach.append((v, ways))
            # pads: three row-B nodes each
            for (g, q), v in self.pad.items():
                if g != n:
                    continue
                hc = 2 * q + 1
                nodes = [hc - 1, hc, hc + 1]
                presence.append(v)
                term_lits[n].append((hc, v))
                for h in nodes:
                    b_cov[n, h].append(v)
                ways = []
                inside = m.NewBoolVar("")
                m.AddImplication(inside, v)
                m.AddBoolOr([inB[h] for h in nodes]).OnlyEnforceIf(inside)
                ways.append(inside)
                for h in nodes:
                    vi = m.NewBoolVar("")
                    m.AddImplication(vi, v)
                    branch(h, t_b, vi)
                    ways.append(vi)
                    lk = m.NewBoolVar("")
                    m.AddImplication(lk, v)
                    m.AddImplication(lk, inA[h])
                    link_lits.setdefault((n, h), []).append(lk)
                    ways.append(lk)
                attach.append((v, ways))
            # the pin: a column-centre node of row A or B, in an interval or on a pad
            if n in prob.pin_nets:
                opts = []
                for h in H:
                    if not h % 2:
                        continue
                    pa = m.NewBoolVar(f"pin_{n}_a_{h}")
                    m.AddImplication(pa, inA[h])
                    self.pin[n, "a", h] = pa
                    pb = m.NewBoolVar(f"pin_{n}_b_{h}")
                    lits = [inB[h]]
                    if (n, (h - 1) // 2) in self.pad:
                        lits.append(self.pad[n, (h - 1) // 2])
                    m.AddBoolOr(lits).OnlyEnforceIf(pb)
                    self.pin[n, "b", h] = pb
                    opts += [pa, pb]
                    if prob.row_c:
                        pc = m.NewBoolVar(f"pin_{n}_c_{h}")
                        m.AddImplication(pc, inC[h])
                        self.pin[n, "c", h] = pc
                        presence.append(pc)
                        term_lits[n].append((h, pc))
                        opts.append(pc)
                    # a pin inside an interval counts as a terminal
                    presence.append(pa)
                    pin_b_free = m.NewBoolVar("")
                    m.AddImplication(pin_b_free, pb)
                    m.AddImplication(pin_b_free, inB[h])
                    presence.append(pin_b_free)
                    term_lits[n].append((h, pa))
                    term_lits[n].append((h, pb))
                m.AddExactlyOne(opts)
            # the pieces (row A, row B, trunk) form a tree
            lab = m.NewBoolVar("")
            lat = m.NewBoolVar("")
            lbt = m.NewBoolVar("")
            pairs = [(lab, (hasA, hasB)), (lat, (hasA, hasm)), (lbt, (hasB, hasm))]
            if prob.row_c:
                lct = m.NewBoolVar("")
                pairs.append((lct, (hasC, hasm)))
            for lit, ends in pairs:
                for e_ in ends:
                    m.AddImplication(lit, e_)
            ab, at, bt, ct = [], [], [], []
            for h in H:
                x1 = m.NewBoolVar("")
                m.AddImplication(x1, inA[h])
                m.AddImplication(x1, inB[h])
                link_lits.setdefault((n, h), []).append(x1)
                ab.append(x1)
                x2 = m.NewBoolVar("")
                m.AddImplication(x2, inA[h])
                branch(h, t_a, x2)
                at.append(x2)
                x3 = m.NewBoolVar("")
                m.AddImplication(x3, inB[h])
                branch(h, t_b, x3)
                bt.append(x3)
                if prob.row_c:
                    x4 = m.NewBoolVar("")
                    m.AddImplication(x4, inC[h])
                    branch(h, t_c, x4)
                    ct.append(x4)
            m.Add(sum(ab) == lab)
            m.Add(sum(at) == lat)
            m.Add(sum(bt) == lbt)
            if prob.row_c:
                m.Add(sum(ct) == lct)
            multi = m.NewBoolVar(f"multi_{n}")
            m.Add(sum(presence) >= 2).OnlyEnforceIf(multi)
            m.Add(sum(presence) <= 1).OnlyEnforceIf(multi.Not())
            pieces = [hasA, hasB, hasm] + ([hasC] if prob.row_c else [])
            joins = [lab, lat, lbt] + ([lct] if prob.row_c else [])
            m.Add(sum(joins) == sum(pieces) - 1).OnlyEnforceIf(multi)
            for lit in pieces:
                m.AddImplication(multi.Not(), lit.Not())
            for (pres, ways) in attach:
                m.AddBoolOr(ways).OnlyEnforceIf([pres, multi])
                for w in ways:
                    m.AddImplication(w, pres)
        # ownership
        self.via, self.link = {}, {}
        for key, lits in via_lits.items():
            u = self._or(lits, f"via_{key[0]}_{key[1]}_{key[2]}")
            self.via[key] = u
            m.AddImplication(u, self._m1_lit(key, m1_cov))
        for key, lits in link_lits.items():
            self.link[key] = self._or(lits, f"link_{key[0]}_{key[1]}")
        for n in nets:
            for h in H:
                for store, cov, tag in self._rows(a_cov, b_cov, c_cov):
                    store[n, h] = self._or(cov[n, h], f"li{tag}_{n}_{h}")
                for t in tracks:
                    self._m1_lit((n, h, t), m1_cov)
        # links own both rows' nodes at their h
        for (n, h), u in self.link.items():
            m.AddImplication(u, self.liA[n, h])
            m.AddImplication(u, self.liB[n, h])
        # spacing on the grid
        # a VPWR stub crosses row C at its edge
        for (row, net, e), v in self.edge_net.items():
            if row == "p" and net == "VPWR" and prob.row_c:
                for h in (2 * e - 1, 2 * e, 2 * e + 1):
                    if h in H:
                        for n in nets:
                            m.AddImplication(v, self.liC[n, h].Not())
        stores = [st for st, _cov, _tag in self._rows(a_cov, b_cov, c_cov)]
        for h in H:
            for store in stores:
                m.Add(sum(store[n, h] for n in nets) <= 1)
            for t in tracks:
                m.Add(sum(self.m1[n, h, t] for n in nets) <= 1)
            if h + 1 in H:
                for n in nets:
                    for store in stores:
                        others = [store[o, h + 1] for o in nets if o != n]
                        m.Add(store[n, h] + sum(others) <= 1)
                    for t in tracks:
                        others = [self.m1[o, h + 1, t] for o in nets if o != n]
                        m.Add(self.m1[n, h, t] + sum(others) <= 1)
        anyvia = {}
        for (n, h, t), u in self.via.items():
            anyvia.setdefault((h, t), []).append(u)
        keys = sorted(anyvia)
        for (h, t) in keys:
            for dh in (0, 1):
                for dt in (-1, 0, 1):
                    if (dh, dt) <= (0, 0):
                        continue
                    other = (h + dh, t + dt)
                    if other in anyvia:
                        m.Add(sum(anyvia[h, t]) + sum(anyvia[other]) <= 1)
        # redundant: a cut is crossed by at most one net per track and per li1 row
        for h in H[:-1]:
            crossing = []
            for n in nets:
                lft = [lit for (hh, lit) in term_lits[n] if hh <= h]
                rgt = [lit for (hh, lit) in term_lits[n] if hh > h]
                if not lft or not rgt:
                    continue
                l_any = self._or(lft)
                r_any = self._or(rgt)
                cr = m.NewBoolVar("")
                m.AddBoolOr([l_any.Not(), r_any.Not(), cr])
                crossing.append(cr)
            if crossing:
                m.Add(sum(crossing) <= len(tracks) + len(stores))

    def _rows(self, a_cov, b_cov, c_cov):
        """The li1 rows in use: (store, coverage, tag); row C only where the cell takes it."""
        rows = [(self.liA, a_cov, "A"), (self.liB, b_cov, "B")]
        if self.prob.row_c:
            rows.append((self.liC, c_cov, "C"))
        return rows

    def _m1_lit(self, key, m1_cov):
        if key not in self.m1:
            self.m1[key] = self._or(m1_cov[key], f"m1_{key[0]}_{key[1]}_{key[2]}")
        return self.m1[key]

    # ---------------------------------------------------------------- objective
    def cost_expr(self):
        prob = self.prob
        c = prob.cost
        terms = []
        for n in prob.routed_nets:
            a = max(1, round(100 * prob.activity[n]))
            node = []
            node += [c["li1"] * self.liA[n, h] for h in self.H]
            node += [c["li1"] * self.liB[n, h] for h in self.H]
            node += [c["li1"] * self.liC[n, h] for h in self.H if (n, h) in self.liC]
            node += [c["met1"] * self.m1[n, h, t] for h in self.H for t in self.tracks]
            node += [c["via"] * v for (net, h, t), v in self.via.items() if net == n]
            node += [c["bridge"] * v for (net, h), v in self.link.items() if net == n]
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
        for (g, q), ys in sorted(self.ysel.items(), key=lambda kv: (kv[0][1], kv[0][0])):
            for y in ys:
                if val(y):
                    delta = int(y.Name().rsplit("_", 1)[1])
                    pads.append({"column": q, "gate_column": q - delta, "net": g})
        out = {"width_sites": W, "devices": devices, "pads": pads}
        if not self.routing:
            return out
        nets = prob.routed_nets
        out["li1"] = ([{"row": "a", "h": h, "net": n} for h in self.H for n in nets
                       if val(self.liA[n, h])]
                      + [{"row": "b", "h": h, "net": n} for h in self.H for n in nets
                         if val(self.liB[n, h])]
                      + [{"row": "c", "h": h, "net": n} for h in self.H for n in nets
                         if (n, h) in self.liC and val(self.liC[n, h])])
        out["bridges"] = [{"edge": e, "row": row, "net": n}
                          for (row, n, e), v in sorted(self.bridge.items(),
                                                       key=lambda kv: (kv[0][2], kv[0][0]))
                          if val(v)]
        out["links"] = [{"h": h, "net": n} for (n, h), v in sorted(self.link.items(),
                                                                   key=lambda kv: kv[0][1])
                        if val(v)]
        out["met1"] = [{"h": h, "t": t, "net": n} for t in self.tracks for h in self.H
                       for n in nets if val(self.m1[n, h, t])]
        out["mcons"] = [{"h": h, "t": t, "net": n}
                        for (n, h, t), v in sorted(self.via.items(),
                                                   key=lambda kv: (kv[0][2], kv[0][1]))
                        if val(v)]
        out["pins"] = [{"net": n, "row": row, "h": h}
                       for (n, row, h), v in sorted(self.pin.items()) if val(v)]
        return out
