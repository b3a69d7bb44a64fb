# ---------------------------------------------------------------------------------------------
# routing.py: li1 rows, met1 trunks, mcons and pins
# ---------------------------------------------------------------------------------------------

class Routing:
    """Channel routing: li1 intervals, met1 trunks, mcon branches, pins and pin access."""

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

        held_stubs, held_pads = self.held_terminals()
        self.stubs = {key: v for key, v in self.edge_net.items()
                      if key[1] in nets and (held_stubs is None or key in held_stubs)}
        self.window = self._windows(held_stubs, held_pads)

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
        m1_cov = {(n, h, t): [] for n in nets for h in self.window[n] for t in tracks}
        self.terms = {n: [] for n in nets}       # (h, rank, literal) of each terminal

        for n in nets:
            W = self.window[n]
            # li1 intervals and the nodes each net owns
            for r in rows:
                nodes, self.has[n, r] = self._interval(f"li_{n}_{r}", W)
                for h in W:
                    self.inI[n, r, h] = nodes[h]
                    pads_here = [lit for _q, lit in cover.get((n, r, h), [])]
                    self.own[n, r, h] = self._or([nodes[h]] + pads_here, f"own_{n}_{r}_{h}")
            # an interval next to a covered node of its net takes that node in
            for (g, q, r), lit in self.padrow.items():
                if g != n:
                    continue
                for outside, inside in ((2 * q - 1, 2 * q), (2 * q + 3, 2 * q + 2)):
                    if outside in W and inside in W:
                        m.AddBoolOr([self.inI[n, r, outside].Not(), lit.Not(),
                                     self.inI[n, r, inside]])
            for k in self.pairs:
                for h in W:
                    v = m.NewBoolVar(f"link_{n}_{k}_{h}")
                    m.AddImplication(v, self.own[n, k[0], h])
                    m.AddImplication(v, self.own[n, k[1], h])
                    self.link[n, k, h] = v
                # two links of one net side by side leave a 60 nm slot (li.3)
                for h in W[:-1]:
                    m.AddBoolOr([self.link[n, k, h].Not(), self.link[n, k, h + 1].Not()])
                if k in between:
                    for q in cols:
                        if (n, q, k[0]) not in self.padrow:
                            continue
                        for h in (2 * q - 1, 2 * q + 3):
                            if h in W:
                                m.AddBoolOr([self.padlev[n, q, between[k]].Not(),
                                             self.link[n, k, h].Not()])

            # met1 trunks; a second one, hung on the first through one vertical jog, only for
            # the nets that the cell spec lists as doglegs
            trunks = [self._trunk(n, k, W) for k in ((1, 2) if n in prob.doglegs else (1,))]
            self.trunks[n] = trunks
            for trunk in trunks:
                for (h, t), v in trunk["node"].items():
                    m1_cov[n, h, t].append(v)
            if len(trunks) == 2:
                one, two = trunks
                m.AddImplication(two["has"], one["has"])
                jogs = []
                for h in W:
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
            for (row, net, e), present in self.stubs.items():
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
                for h in W:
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
                for h in W:
                    clause = [self.inI[n, r, h].Not()]
                    clause += [self.inI[n, r, hh] for hh in (h - 1, h + 1) if hh in W]
                    clause += self._attachments(n, i, h, cover, with_pads=True)
                    m.AddBoolOr(clause)

            # the pin
            if n in prob.pin_nets:
                opts = []
                for i, r in enumerate(rows):
                    for h in W:
                        if not h % 2:
                            continue
                        pin = m.NewBoolVar(f"pin_{n}_{r}_{h}")
                        piece = m.NewBoolVar("")
                        m.AddImplication(piece, self.inI[n, r, h])
                        m.AddBoolOr([self.inI[n, r, hh] for hh in (h - 1, h + 1)
                                     if hh in W]).OnlyEnforceIf(piece)
                        m.AddBoolOr([piece] + [lit for _q, lit in cover.get((n, r, h), [])]
                                    ).OnlyEnforceIf(pin)
                        self.pin[n, r, h] = pin
                        self.terms[n].append((h, i + 1, pin))
                        opts.append(pin)
                m.AddExactlyOne(opts)

            # li1 drawn: interval nodes and covered nodes with something attached
            for i, r in enumerate(rows):
                for h in W:
                    v = m.NewBoolVar(f"drawn_{n}_{r}_{h}")
                    srcs = [self.inI[n, r, h], row_via[r, h]]
                    srcs += self._attachments(n, i, h, cover, with_pads=False)
                    if (n, r, h) in self.pin:
                        srcs.append(self.pin[n, r, h])
                    for s in srcs:
                        m.AddImplication(s, v)
                    self.drawn[n, r, h] = v

            self._span(n, trunks)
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
                self._apart({n: self.own.get((n, r, h)) for n in nets},
                            {n: self.own.get((n, r, h + 1)) for n in nets})
            for t in tracks:
                self._apart({n: self.m1.get((n, h, t)) for n in nets},
                            {n: self.m1.get((n, h + 1, t)) for n in nets})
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

    def _apart(self, here, beside):
        """At most one net on a node, and no other net on the node beside it."""
        here = {n: v for n, v in here.items() if v is not None}
        if len(here) > 1:
            self.m.AddAtMostOne(list(here.values()))
        for n, lit in here.items():
            others = [v for o, v in beside.items() if o != n and v is not None]
            if others:
                self.m.Add(lit + sum(others) <= 1)

    def _windows(self, held_stubs, held_pads):
        """Each net's half-columns: all of them, or with a held placement its terminal span
        plus the cell's span margin on each side (the stubs and the nodes that its pads can cover)."""
        H = self.H
        if held_stubs is None:
            return {n: H for n in self.prob.routed_nets}
        out = {}
        for n in self.prob.routed_nets:
            hs = [2 * e for (_row, net, e) in held_stubs if net == n]
            hs += [h for (g, q) in held_pads if g == n for h in (2 * q, 2 * q + 1, 2 * q + 2)]
            lo = max(H[0], min(hs) - self.prob.span_margin)
            hi = min(H[-1], max(hs) + self.prob.span_margin)
            out[n] = list(range(lo, hi + 1))
        return out

    def _span(self, n, trunks):
        """Span rule: a net's li1 and met1, and so its mcons and branches, lie within its
        terminal span plus the cell's span margin (half-columns) on each side; its terminals are its stubs
        and the nodes that its pads cover."""
        m, W = self.m, self.window[n]
        at = {}
        for (_row, net, e), v in self.stubs.items():
            if net == n:
                at.setdefault(2 * e, []).append(v)
        for (g, q, _lv), v in self.padlev.items():
            if g == n:
                for h in (2 * q, 2 * q + 1, 2 * q + 2):
                    at.setdefault(h, []).append(v)
        left, right, prev = {}, {}, None
        for h in W:
            lits = at.get(h, []) + ([prev] if prev is not None else [])
            prev = left[h] = self._or(lits) if lits else None
        prev = None
        for h in reversed(W):
            lits = at.get(h, []) + ([prev] if prev is not None else [])
            prev = right[h] = self._or(lits) if lits else None
        margin = self.prob.span_margin
        nodes = [(h, self.inI[n, r, h]) for r in self.prob.li_rows for h in W]
        nodes += [(h, trunk["along"][h]) for trunk in trunks for h in W]
        for h, v in nodes:
            reach = left.get(min(h + margin, W[-1])), right.get(max(h - margin, W[0]))
            for lit in reach:
                m.AddBoolOr([v.Not()] + ([lit] if lit is not None else []))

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
