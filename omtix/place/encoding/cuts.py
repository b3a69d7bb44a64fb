# ---------------------------------------------------------------------------------------------
# cuts.py: redundant cuts that give the search a bound
# ---------------------------------------------------------------------------------------------

class Cuts:
    """Crossings of vertical and horizontal cuts, implied by the routing."""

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
                for family, keys in ((self.own, [((n, r, h), (n, r, h + 1)) for r in rows]),
                                     (self.m1, [((n, h, t), (n, h + 1, t)) for t in tracks])):
                    for a, b in keys:
                        if family.get(a) is not None and family.get(b) is not None:
                            ways.append(self._implies_all([family[a], family[b]]))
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
                    ways += [self.link[n, pair, h] for h in H if (n, pair, h) in self.link]
                    if pair in between:
                        ways += [v for (g, _q, lv), v in self.padlev.items()
                                 if g == n and lv == between[pair]]
                t0, t1 = ytracks[k], ytracks[k + 1]
                for h in H:
                    if (n, h, t0) in self.m1:
                        ways.append(self._implies_all([self.m1[n, h, t0], self.m1[n, h, t1]]))
                m.Add(sum(ways) >= cr)
        for h, lits in crossing.items():
            if len(lits) > len(tracks) + len(rows):
                m.Add(sum(lits) <= len(tracks) + len(rows))
