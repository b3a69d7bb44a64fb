# ---------------------------------------------------------------------------------------------
# cpsat.py: CP-SAT encoding of the exact placer
# ---------------------------------------------------------------------------------------------
from ortools.sat.python import cp_model

from . import model as pm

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


def _terms(d, flip):
    """(left net, right net) of device d for a flip."""
    return (d.b, d.a) if flip else (d.a, d.b)


class Encoding:
    """One width of one problem. With `routing=False` it is the placement relaxation: devices,
    gate pieces, pads and poly, whose infeasibility proves the joint model infeasible."""

    def __init__(self, prob: pm.Problem, width: int, routing: bool = True):
        self.prob = prob
        self.width = width
        self.routing = routing
        self.m = cp_model.CpModel()
        self.cols = list(prob.gate_columns(width))
        self.nlev = len(prob.levels_nm)
        self._place()
        self._gates()
        if routing:
            self._route()
            self._objective()

    # =========================================================================================
    # Literal helpers
    # =========================================================================================
    def _or(self, lits, name=""):
        """A literal that is true exactly when one of `lits` is."""
        if len(lits) == 1:
            return lits[0]
        v = self.m.NewBoolVar(name)
        for lit in lits:
            self.m.AddImplication(lit, v)
        self.m.AddBoolOr(lits).OnlyEnforceIf(v)
        return v

    def _one_of(self, lits, name=""):
        """A literal equal to the sum of `lits`, of which at most one is ever true."""
        if len(lits) == 1:
            return lits[0]
        v = self.m.NewBoolVar(name)
        self.m.Add(v == sum(lits))
        return v

    def _implies_all(self, lits):
        """A literal that implies every one of `lits` (a witness)."""
        v = self.m.NewBoolVar("")
        self.m.AddBoolAnd(lits).OnlyEnforceIf(v)
        return v

    # =========================================================================================
    # Devices
    # =========================================================================================
    def _place(self):
        m, prob, W, cols = self.m, self.prob, self.width, self.cols
        self.p, self.x = {}, {}
        for d in prob.devices:
            for c in cols:
                for f in (0, 1):
                    self.p[d.index, c, f] = m.NewBoolVar(f"p_{d.index}_{c}_{f}")
                self.x[d.index, c] = self._one_of(
                    [self.p[d.index, c, 0], self.p[d.index, c, 1]], f"x_{d.index}_{c}")
            m.AddExactlyOne([self.p[d.index, c, f] for c in cols for f in (0, 1)])

        rows = prob.rows()
        self.filled = {}
        for row, rdevs in rows.items():
            for c in cols:
                if rdevs:
                    self.filled[row, c] = self._one_of([self.x[d.index, c] for d in rdevs],
                                                       f"filled_{row}_{c}")
            for i, d in enumerate(rdevs):
                for e in rdevs[i + 1:]:
                    self._pair(d, e)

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
                    if srcs:
                        self.edge_net[row, n, e] = self._or(srcs, f"en_{row}_{n}_{e}")

        # mirror symmetry: the first device in the left half
        d0 = prob.devices[0]
        m.Add(2 * sum(c * self.x[d0.index, c] for c in cols) <= W - 1)

        # Identical devices (one row, model, size, gate and pair of terminals) trade places
        # without changing the layout, so they stand in the order of the netlist. The first
        # device keeps its mirror constraint, because it is the first of its own group.
        column = {d.index: sum(c * self.x[d.index, c] for c in cols) for d in prob.devices}
        for group in pm.identical_groups(prob.devices):
            for d, e in zip(group, group[1:]):
                m.Add(column[d.index] + 1 <= column[e.index])

    def _pair(self, d, e):
        """Two devices of one row: neighbours only when they share an edge of one net, one
        width and one Vt; closer than a diffusion break only with every column between them
        filled (one diffusion); of different Vt at least a Vt change apart."""
        m, prob, cols = self.m, self.prob, self.cols
        same_kind = d.w_nm == e.w_nm and d.vt == e.vt
        for c in cols:
            for c2 in cols:
                gap = abs(c2 - c)
                if gap == 0:
                    continue
                pair = [self.x[d.index, c].Not(), self.x[e.index, c2].Not()]
                if d.vt != e.vt:
                    if gap < prob.vt_change_cols:
                        m.AddBoolOr(pair)
                    continue
                if gap >= prob.break_cols:
                    continue
                if gap > 1:
                    # a chain: each column between holds a device of the row
                    for k in range(min(c, c2) + 1, max(c, c2)):
                        m.AddBoolOr(pair + [self.filled[d.row, k]])
                    continue
                if not same_kind:
                    m.AddBoolOr(pair)
                    continue
                for fd in (0, 1):
                    for fe in (0, 1):
                        ld, rd = _terms(d, fd)
                        le, re_ = _terms(e, fe)
                        if (c2 == c + 1 and rd == le) or (c2 == c - 1 and re_ == ld):
                            continue
                        m.AddBoolOr([self.p[d.index, c, fd].Not(), self.p[e.index, c2, fe].Not()])

    # =========================================================================================
    # Gate pieces, pads and poly
    # =========================================================================================
    def _gates(self):
        m, prob, cols = self.m, self.prob, self.cols
        levels = range(self.nlev)
        rows = prob.rows()
        self.gn, self.gp, self.piece = {}, {}, {}
        self.reach = {}                 # (g, c, q, l): the piece of g in c reaches pad (q, l)
        for g in prob.gate_nets:
            ndevs = [d for d in rows["n"] if d.gate == g]
            pdevs = [d for d in rows["p"] if d.gate == g]
            for c in cols:
                gn = self._one_of([self.x[d.index, c] for d in ndevs]) if ndevs else None
                gp = self._one_of([self.x[d.index, c] for d in pdevs]) if pdevs else None
                self.gn[g, c], self.gp[g, c] = gn, gp
                self.piece[g, c] = self._or([v for v in (gn, gp) if v is not None],
                                            f"piece_{g}_{c}")
                opts = []
                for q in (c - 1, c, c + 1):
                    if q not in cols:
                        continue
                    for lv in levels:
                        v = m.NewBoolVar(f"r_{g}_{c}_{q}_{lv}")
                        self.reach[g, c, q, lv] = v
                        opts.append(v)
                m.Add(sum(opts) == self.piece[g, c])

        # pads
        self.padlev, self.pad = {}, {}
        for g in prob.gate_nets:
            for q in cols:
                for lv in levels:
                    srcs = [self.reach[g, c, q, lv] for c in (q - 1, q, q + 1)
                            if (g, c, q, lv) in self.reach]
                    self.padlev[g, q, lv] = self._or(srcs, f"pad_{g}_{q}_{lv}")
                self.pad[g, q] = self._one_of([self.padlev[g, q, lv] for lv in levels],
                                              f"pad_{g}_{q}")
                # a pad in a column that holds a piece of its net is that piece's pad
                for lv in levels:
                    m.AddBoolOr([self.padlev[g, q, lv].Not(), self.piece[g, q].Not(),
                                 self.reach[g, q, q, lv]])

        # poly occupancy of each net in each column
        occ = {}
        for g in prob.gate_nets:
            for c in cols:
                for lv in levels:
                    occ[g, c, lv] = m.NewBoolVar("")
                    m.AddImplication(self.padlev[g, c, lv], occ[g, c, lv])
                gn, gp = self.gn[g, c], self.gp[g, c]
                if gn is not None and gp is not None:
                    for lv in levels:
                        m.AddBoolOr([gn.Not(), gp.Not(), occ[g, c, lv]])
                for q in (c - 1, c, c + 1):
                    for top in levels:
                        r = self.reach.get((g, c, q, top))
                        if r is None:
                            continue
                        if gn is not None:
                            for lv in levels:
                                if lv <= top:
                                    m.AddBoolOr([r.Not(), gn.Not(), occ[g, c, lv]]
                                                + ([gp] if gp is not None else []))
                        if gp is not None:
                            for lv in levels:
                                if lv >= top:
                                    m.AddBoolOr([r.Not(), gp.Not(), occ[g, c, lv]]
                                                + ([gn] if gn is not None else []))
        gap = prob.level_gap
        windows = [range(s, min(s + gap, self.nlev)) for s in range(max(1, self.nlev - gap + 1))]
        for c in cols:
            for window in windows:
                here = []
                for g in prob.gate_nets:
                    w = m.NewBoolVar("")
                    for lv in window:
                        m.AddImplication(occ[g, c, lv], w)
                    here.append(w)
                m.AddAtMostOne(here)
        # pads in neighbouring columns, of any nets
        for q in cols:
            if q + 1 not in cols:
                continue
            for lv in levels:
                for lv2 in levels:
                    if abs(lv - lv2) < gap:
                        m.Add(sum(self.padlev[g, q, lv] for g in prob.gate_nets)
                              + sum(self.padlev[g, q + 1, lv2] for g in prob.gate_nets) <= 1)
        # levels that the cell's npc band allows
        for (g, q, lv), v in self.padlev.items():
            if lv not in prob.cell_levels:
                m.Add(v == 0)
        # a single-row piece ends poly.4 away from the other row's diffusion beside it
        for (g, c, q, lv), r in self.reach.items():
            kind = "pad" if q == c else "jog"
            for row, own, other in (("n", self.gn[g, c], self.gp[g, c]),
                                    ("p", self.gp[g, c], self.gn[g, c])):
                if own is None:
                    continue
                for d in prob.devices:
                    if d.row == row or lv not in prob.beside[d.index, kind]:
                        continue
                    for c2 in (c - 1, c, c + 1):
                        if c2 in cols:
                            m.AddBoolOr([r.Not(), own.Not(), self.x[d.index, c2].Not()]
                                        + ([other] if other is not None else []))
        # levels that the widths of the devices in columns q-1 .. q+1 allow
        for d in prob.devices:
            banned = [lv for lv in levels if lv not in prob.allowed[d.index]]
            for c in cols:
                for q in (c - 1, c, c + 1):
                    if q not in cols:
                        continue
                    for lv in banned:
                        for g in prob.gate_nets:
                            m.AddBoolOr([self.x[d.index, c].Not(),
                                         self.padlev[g, q, lv].Not()])

    # =========================================================================================
    # Routing
    # =========================================================================================
    def _interval(self, name, H, lits=None):
        """Node literals along H that form at most one interval; returns (nodes, present)."""
        m = self.m
        nodes = lits or {h: m.NewBoolVar(f"{name}_{h}") for h in H}
        starts = []
        for i, h in enumerate(H):
            if i == 0:
                starts.append(nodes[h])
                continue
            s = m.NewBoolVar("")
            m.AddImplication(s, nodes[h])
            m.AddImplication(s, nodes[H[i - 1]].Not())
            m.AddBoolOr([nodes[h].Not(), nodes[H[i - 1]], s])
            starts.append(s)
        present = m.NewBoolVar(f"has_{name}")
        m.Add(present == sum(starts))
        return nodes, present

    def _trunk(self, n, k, H):
        """A met1 trunk of net n: one interval on one track."""
        m, tracks = self.m, self.tracks
        trk = {t: m.NewBoolVar(f"trk{k}_{n}_{t}") for t in tracks}
        node = {(h, t): m.NewBoolVar(f"tr{k}_{n}_{h}_{t}") for h in H for t in tracks}
        for (h, t), v in node.items():
            m.AddImplication(v, trk[t])
        along = {h: self._one_of([node[h, t] for t in tracks]) for h in H}
        along, has = self._interval(f"m{k}_{n}", H, along)
        m.Add(sum(trk.values()) == has)
        tge = {t: self._one_of([trk[u] for u in tracks if u >= t]) for t in tracks}
        tle = {t: self._one_of([trk[u] for u in tracks if u <= t]) for t in tracks}
        return {"has": has, "trk": trk, "node": node, "along": along, "tge": tge, "tle": tle}

    def _route(self):
        m, prob = self.m, self.prob
        H = list(prob.half_columns(self.width))
        self.H = H
        rows = prob.li_rows
        self.pairs = [rows[i] + rows[i + 1] for i in range(len(rows) - 1)]
        tracks = prob.tracks
        self.tracks = tracks
        nets = prob.routed_nets
        cols = self.cols
        levels = range(self.nlev)
        between = {k: lv for lv, k in enumerate(prob.level_rows) if len(k) == 2}

        # rows that each pad covers
        self.padrow = {}
        cover = {}              # (n, r, h) -> [(q, padrow literal)]
        for g in prob.gate_nets:
            for q in cols:
                for r in rows:
                    lits = [self.padlev[g, q, lv] for lv in levels if r in prob.level_rows[lv]]
                    if not lits:
                        continue
                    self.padrow[g, q, r] = self._one_of(lits, f"padrow_{g}_{q}_{r}")
                    for h in (2 * q, 2 * q + 1, 2 * q + 2):
                        cover.setdefault((g, r, h), []).append((q, self.padrow[g, q, r]))
        self.cover = cover

        self.inI, self.has, self.own, self.link, self.bridge = {}, {}, {}, {}, {}
        self.pin, self.drawn, self.trunks = {}, {}, {}
        via_lits = {}
        m1_cov = {(n, h, t): [] for n in nets for h in H for t in tracks}
        self.terms = {n: [] for n in nets}       # (h, rank, literal) of each terminal

        for n in nets:
            # li1 intervals and the nodes each net owns
            for r in rows:
                nodes, self.has[n, r] = self._interval(f"li_{n}_{r}", H)
                for h in H:
                    self.inI[n, r, h] = nodes[h]
                    pads_here = [lit for _q, lit in cover.get((n, r, h), [])]
                    self.own[n, r, h] = self._or([nodes[h]] + pads_here, f"own_{n}_{r}_{h}")
            # an interval next to a covered node of its net takes that node in
            for (g, q, r), lit in self.padrow.items():
                if g != n:
                    continue
                for outside, inside in ((2 * q - 1, 2 * q), (2 * q + 3, 2 * q + 2)):
                    if outside in H:
                        m.AddBoolOr([self.inI[n, r, outside].Not(), lit.Not(),
                                     self.inI[n, r, inside]])
            for k in self.pairs:
                for h in H:
                    v = m.NewBoolVar(f"link_{n}_{k}_{h}")
                    m.AddImplication(v, self.own[n, k[0], h])
                    m.AddImplication(v, self.own[n, k[1], h])
                    self.link[n, k, h] = v
                # two links of one net side by side leave a 60 nm slot (li.3)
                for h in H[:-1]:
                    m.AddBoolOr([self.link[n, k, h].Not(), self.link[n, k, h + 1].Not()])
                if k in between:
                    for q in cols:
                        if (n, q, k[0]) not in self.padrow:
                            continue
                        for h in (2 * q - 1, 2 * q + 3):
                            if h in H:
                                m.AddBoolOr([self.padlev[n, q, between[k]].Not(),
                                             self.link[n, k, h].Not()])

            # met1 trunks
            trunks = [self._trunk(n, k, H) for k in ((1, 2) if prob.doglegs else (1,))]
            self.trunks[n] = trunks
            for trunk in trunks:
                for (h, t), v in trunk["node"].items():
                    m1_cov[n, h, t].append(v)
            if prob.doglegs:
                # the second trunk hangs on the first through one vertical jog
                one, two = trunks
                m.AddImplication(two["has"], one["has"])
                jogs = []
                for h in H:
                    j = m.NewBoolVar(f"jog_{n}_{h}")
                    m.AddImplication(j, one["along"][h])
                    m.AddImplication(j, two["along"][h])
                    jogs.append(j)
                    for t in tracks:
                        up = self._implies_all([one["tge"][t], two["tle"][t]])
                        down = self._implies_all([one["tle"][t], two["tge"][t]])
                        c = m.NewBoolVar("")
                        m.AddImplication(c, j)
                        m.AddBoolOr([up, down]).OnlyEnforceIf(c)
                        m.AddBoolOr([j.Not(), one["tge"][t].Not(), two["tle"][t].Not(), c])
                        m.AddBoolOr([j.Not(), one["tle"][t].Not(), two["tge"][t].Not(), c])
                        m1_cov[n, h, t].append(c)
                m.Add(sum(jogs) == two["has"])

            def branch_to(h, start, lit, trunk, n=n):
                for t in tracks:
                    if t == start:
                        m1_cov[n, h, t].append(lit)
                        continue
                    far = trunk["tge"][t] if t > start else trunk["tle"][t]
                    c = m.NewBoolVar("")
                    m.AddImplication(c, lit)
                    m.AddImplication(c, far)
                    m.AddBoolOr([lit.Not(), far.Not(), c])
                    m1_cov[n, h, t].append(c)
                m.AddImplication(lit, trunk["along"][h])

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

            # stubs: a bridge to row a (n) or from row d (p), or an mcon and a branch
            stub_via = {}
            for (row, net, e), present in self.edge_net.items():
                if net != n:
                    continue
                h = 2 * e
                self.terms[n].append((h, 0 if row == "n" else len(rows) + 1, present))
                r = rows[0] if row == "n" else rows[-1]
                br = m.NewBoolVar(f"br_{row}_{n}_{e}")
                m.AddImplication(br, present)
                m.AddImplication(br, self.own[n, r, h])
                self.bridge[row, n, e] = br
                sv = m.NewBoolVar(f"sv_{row}_{n}_{e}")
                m.AddImplication(sv, present)
                branch(h, prob.via_tracks[row], sv)
                stub_via[row, e] = sv
            # mcons on row nodes
            row_via = {}
            for r in rows:
                for h in H:
                    v = m.NewBoolVar(f"mv_{n}_{r}_{h}")
                    m.AddImplication(v, self.own[n, r, h])
                    branch(h, prob.row_tracks[r], v)
                    row_via[r, h] = v
            for lv in levels:
                ranks = [1 + rows.index(r) for r in prob.level_rows[lv]]
                for q in cols:
                    if (n, q, lv) in self.padlev:
                        for rank in ranks:
                            self.terms[n].append((2 * q + 1, rank, self.padlev[n, q, lv]))

            # a node alone on its row is joined to a bridge, a link or a pad (li.6)
            for i, r in enumerate(rows):
                for h in H:
                    clause = [self.inI[n, r, h].Not()]
                    clause += [self.inI[n, r, hh] for hh in (h - 1, h + 1) if hh in H]
                    clause += self._attachments(n, i, h, cover, with_pads=True)
                    m.AddBoolOr(clause)

            # the pin
            if n in prob.pin_nets:
                opts = []
                for i, r in enumerate(rows):
                    for h in H:
                        if not h % 2:
                            continue
                        pin = m.NewBoolVar(f"pin_{n}_{r}_{h}")
                        piece = m.NewBoolVar("")
                        m.AddImplication(piece, self.inI[n, r, h])
                        m.AddBoolOr([self.inI[n, r, hh] for hh in (h - 1, h + 1)
                                     if hh in H]).OnlyEnforceIf(piece)
                        m.AddBoolOr([piece] + [lit for _q, lit in cover.get((n, r, h), [])]
                                    ).OnlyEnforceIf(pin)
                        self.pin[n, r, h] = pin
                        self.terms[n].append((h, i + 1, pin))
                        opts.append(pin)
                m.AddExactlyOne(opts)

            # li1 drawn: interval nodes and covered nodes with something attached
            for i, r in enumerate(rows):
                for h in H:
                    v = m.NewBoolVar(f"drawn_{n}_{r}_{h}")
                    srcs = [self.inI[n, r, h], row_via[r, h]]
                    srcs += self._attachments(n, i, h, cover, with_pads=False)
                    if (n, r, h) in self.pin:
                        srcs.append(self.pin[n, r, h])
                    for s in srcs:
                        m.AddImplication(s, v)
                    self.drawn[n, r, h] = v

            self._connect(n, cover, stub_via, row_via, trunks[0]["has"])

        # mcons and met1
        self.via, self.m1 = {}, {}
        for key, lits in via_lits.items():
            self.via[key] = self._or(lits, f"via_{key[0]}_{key[1]}_{key[2]}")
        for key, lits in m1_cov.items():
            self.m1[key] = self._or(lits, f"m1_{key[0]}_{key[1]}_{key[2]}") if lits else None
        for key, u in self.via.items():
            m.AddImplication(u, self.m1[key])
        # a met1 piece with one mcon pad is under met1.6; with two (mcon.2 apart) it is not
        for n in nets:
            m.Add(sum(v for (net, _h, _t), v in self.via.items() if net == n)
                  >= 2 * self.trunks[n][0]["has"])

        # spacing on the grid
        for h in H:
            for r in rows:
                m.AddAtMostOne([self.own[n, r, h] for n in nets])
            for t in tracks:
                m.AddAtMostOne([self.m1[n, h, t] for n in nets])
            if h + 1 in H:
                for n in nets:
                    for r in rows:
                        others = [self.own[o, r, h + 1] for o in nets if o != n]
                        m.Add(self.own[n, r, h] + sum(others) <= 1)
                    for t in tracks:
                        others = [self.m1[o, h + 1, t] for o in nets if o != n]
                        m.Add(self.m1[n, h, t] + sum(others) <= 1)
        self._pin_access()

        anyvia = {}
        for (n, h, t), u in self.via.items():
            anyvia.setdefault((h, t), []).append(u)
        for (h, t) in sorted(anyvia):
            if len(anyvia[h, t]) > 1:
                m.AddAtMostOne(anyvia[h, t])
            for dh in (0, 1):
                for dt in (-1, 0, 1):
                    if (dh, dt) <= (0, 0):
                        continue
                    other = (h + dh, t + dt)
                    if other in anyvia:
                        m.Add(sum(anyvia[h, t]) + sum(anyvia[other]) <= 1)

        self._cuts()

    def _pin_access(self):
        """pin.access: an L1M1_PR lands on every pin whose net has no met1, at the pin's node,
        clear of other nets' met1 and mcons. A net with met1 is its met1 pin, which every node
        with an mcon of the net can take (`model.check_landing`)."""
        m, prob = self.m, self.prob
        access, nets = prob.access, prob.routed_nets
        for (n, r, h), pin in self.pin.items():
            has_met1 = self.trunks[n][0]["has"]
            t = prob.row_tracks[r]
            if t not in access.li1_tracks:
                m.AddBoolOr([pin.Not(), has_met1])
                continue
            blocked = []
            for dh, dt in access.li1_met1:
                blocked += [self.m1[o, h + dh, t + dt] for o in nets
                            if o != n and self.m1.get((o, h + dh, t + dt)) is not None]
            for dh, dt in access.li1_mcon:
                blocked += [self.via[o, h + dh, t + dt] for o in nets
                            if o != n and (o, h + dh, t + dt) in self.via]
            for lit in blocked:
                m.AddBoolOr([pin.Not(), has_met1, lit.Not()])

    def _cuts(self):
        """Redundant cuts that give the search a bound: a net with terminals on both sides of
        a vertical cut (between half-columns h and h+1) crosses it on a li1 row or a met1
        track; one with terminals below and above a horizontal cut (between two tracks)
        crosses it through a bridge, a link, a pad between the rows or met1 between the
        tracks."""
        m, prob, H = self.m, self.prob, self.H
        rows, tracks, nets = prob.li_rows, self.tracks, prob.routed_nets
        crossing = {h: [] for h in H[:-1]}
        ytracks = [prob.via_tracks["n"]] + [prob.row_tracks[r] for r in rows] \
            + [prob.via_tracks["p"]]
        between = {k: lv for lv, k in enumerate(prob.level_rows) if len(k) == 2}
        for n in nets:
            # vertical cuts
            at = {}
            for h, _rank, lit in self.terms[n]:
                at.setdefault(h, []).append(lit)
            left, right = {}, {}
            prev = None
            for h in H:
                lits = at.get(h, []) + ([prev] if prev is not None else [])
                prev = left[h] = self._or(lits) if lits else None
            prev = None
            for h in reversed(H):
                lits = at.get(h, []) + ([prev] if prev is not None else [])
                prev = right[h] = self._or(lits) if lits else None
            for h in H[:-1]:
                if left[h] is None or right[h + 1] is None:
                    continue
                cr = m.NewBoolVar(f"cross_{n}_{h}")
                m.AddBoolOr([left[h].Not(), right[h + 1].Not(), cr])
                ways = []
                for r in rows:
                    w = self._implies_all([self.own[n, r, h], self.own[n, r, h + 1]])
                    ways.append(w)
                for t in tracks:
                    w = self._implies_all([self.m1[n, h, t], self.m1[n, h + 1, t]])
                    ways.append(w)
                m.Add(sum(ways) >= cr)
                crossing[h].append(cr)
            # horizontal cuts; a net's stubs are known by row before its placement, and its
            # pads and pin lie between the stubs
            rows_of = {row for (row, net, _e) in self.edge_net if net == n}
            middle = n in prob.gate_nets or n in prob.pin_nets
            last = len(ytracks) - 2
            for k in range(len(ytracks) - 1):
                sure_below = "n" in rows_of or (k == last and middle)
                sure_above = "p" in rows_of or (k == 0 and middle)
                below = [lit for _h, rank, lit in self.terms[n] if rank <= k]
                above = [lit for _h, rank, lit in self.terms[n] if rank >= k + 1]
                if not (below or sure_below) or not (above or sure_above):
                    continue
                if sure_below and sure_above:
                    cr = 1
                else:
                    cr = m.NewBoolVar(f"ycross_{n}_{k}")
                    clause = [cr]
                    if not sure_below:
                        clause.append(self._or(below).Not())
                    if not sure_above:
                        clause.append(self._or(above).Not())
                    m.AddBoolOr(clause)
                ways = []
                if k == 0:
                    ways += [v for (row, net, _e), v in self.bridge.items()
                             if net == n and row == "n"]
                elif k == len(ytracks) - 2:
                    ways += [v for (row, net, _e), v in self.bridge.items()
                             if net == n and row == "p"]
                else:
                    pair = rows[k - 1] + rows[k]
                    ways += [self.link[n, pair, h] for h in H]
                    if pair in between:
                        ways += [v for (g, _q, lv), v in self.padlev.items()
                                 if g == n and lv == between[pair]]
                t0, t1 = ytracks[k], ytracks[k + 1]
                for h in H:
                    ways.append(self._implies_all([self.m1[n, h, t0], self.m1[n, h, t1]]))
                m.Add(sum(ways) >= cr)
        for h, lits in crossing.items():
            if len(lits) > len(tracks) + len(rows):
                m.Add(sum(lits) <= len(tracks) + len(rows))

    def _attachments(self, n, i, h, cover, with_pads):
        """Literals of the bridges and links at li1 node (row i, h) of net n and, with
        `with_pads`, of the pads that cover it."""
        rows = self.prob.li_rows
        r = rows[i]
        out = []
        if h % 2 == 0:
            if i == 0 and ("n", n, h // 2) in self.bridge:
                out.append(self.bridge["n", n, h // 2])
            if i == len(rows) - 1 and ("p", n, h // 2) in self.bridge:
                out.append(self.bridge["p", n, h // 2])
        for k in self.pairs:
            if r in k:
                out.append(self.link[n, k, h])
        if with_pads:
            out += [lit for _q, lit in cover.get((n, r, h), [])]
        return out

    def _connect(self, n, cover, stub_via, row_via, hasm):
        """The net's items (row intervals, the trunk, stubs, pads) form one connected whole:
        one present item is the root and every other present item has a joined neighbour of
        smaller depth."""
        m, rows = self.m, self.prob.li_rows
        H = self.H
        items = {("I", r): self.has[n, r] for r in rows}
        items[("T",)] = hasm
        for (row, net, e), present in self.edge_net.items():
            if net == n:
                items[("S", row, e)] = present
        for (g, q), present in self.pad.items():
            if g == n:
                items[("P", q)] = present
        joins = {}

        def join(x, y, lits):
            key = (x, y) if x < y else (y, x)
            joins.setdefault(key, []).append(self._implies_all(lits))

        def owners(r, h):
            """(item, literal) pairs that may own node (r, h) of net n."""
            out = [(("I", r), self.inI[n, r, h])]
            out += [(("P", q), lit) for q, lit in cover.get((n, r, h), [])]
            return out

        for h in H:
            for i, r in enumerate(rows):
                own = owners(r, h)
                # an interval and a pad sharing a node
                for (x, lx) in own:
                    for (y, ly) in own:
                        if x < y:
                            join(x, y, [lx, ly])
                # links
                if i + 1 < len(rows):
                    k = r + rows[i + 1]
                    for (x, lx) in own:
                        for (y, ly) in owners(rows[i + 1], h):
                            if x != y:
                                join(x, y, [self.link[n, k, h], lx, ly])
                # mcons on row nodes
                for (x, lx) in own:
                    join(x, ("T",), [row_via[r, h], lx])
        for (row, e), sv in stub_via.items():
            join(("S", row, e), ("T",), [sv])
            br = self.bridge[row, n, e]
            r = rows[0] if row == "n" else rows[-1]
            for (x, lx) in owners(r, 2 * e):
                join(("S", row, e), x, [br, lx])

        # the root is the first present item: stubs, then pads, then rows and the trunk
        kinds = {"S": 0, "P": 1, "I": 2, "T": 3}
        names = sorted(items, key=lambda x: (kinds[x[0]], x[1:]))
        depth = {x: m.NewIntVar(0, len(names) - 1, "") for x in names}
        root, before = {}, None
        for x in names:
            root[x] = m.NewBoolVar("")
            m.AddImplication(root[x], items[x])
            if before is None:
                m.Add(root[x] == items[x])
                before = items[x]
                continue
            m.AddImplication(root[x], before.Not())
            m.AddBoolOr([items[x].Not(), before, root[x]])
            before = self._or([before, items[x]])
        parents = {x: [] for x in names}
        for (x, y), ws in joins.items():
            if x not in items or y not in items:
                continue
            for a, b in ((x, y), (y, x)):
                par = m.NewBoolVar("")
                m.AddImplication(par, items[b])
                m.AddBoolOr(ws).OnlyEnforceIf(par)
                m.Add(depth[a] >= depth[b] + 1).OnlyEnforceIf(par)
                parents[a].append(par)
        for x in names:
            m.Add(root[x] + sum(parents[x]) == items[x])
        m.AddExactlyOne([root[x] for x in names])

    # =========================================================================================
    # Objective
    # =========================================================================================
    def cost_expr(self):
        prob = self.prob
        c = prob.cost
        pad_cost = [c["pad_between"] if len(k) == 2 else c["pad_row"] for k in prob.level_rows]
        terms = []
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
            terms.append(sum(node))
        return sum(terms)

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
                        left, right = _terms(d, f)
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
                      if val(self.inI[n, r, h])]
        out["bridges"] = [{"edge": e, "row": row, "net": n}
                          for (row, n, e), v in sorted(self.bridge.items(),
                                                       key=lambda kv: (kv[0][2], kv[0][0]))
                          if val(v)]
        out["links"] = [{"h": h, "rows": k, "net": n}
                        for (n, k, h), v in sorted(self.link.items(),
                                                   key=lambda kv: (kv[0][2], kv[0][1]))
                        if val(v)]
        out["met1"] = [{"h": h, "t": t, "net": n} for t in self.tracks for h in self.H
                       for n in nets if val(self.m1[n, h, t])]
        out["mcons"] = [{"h": h, "t": t, "net": n}
                        for (n, h, t), v in sorted(self.via.items(),
                                                   key=lambda kv: (kv[0][2], kv[0][1]))
                        if val(v)]
        out["pins"] = [{"net": n, "row": r, "h": h}
                       for (n, r, h), v in sorted(self.pin.items()) if val(v)]
        return out
