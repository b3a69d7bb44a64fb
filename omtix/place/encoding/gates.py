# ---------------------------------------------------------------------------------------------
# gates.py: gate pieces, pads and poly
# ---------------------------------------------------------------------------------------------

class Gates:
    """Gate pieces, the pads they reach and the poly spacing between nets."""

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
