# ---------------------------------------------------------------------------------------------
# connectivity.py: each net's pieces joined into one whole
# ---------------------------------------------------------------------------------------------

class Connectivity:
    """Joins between a net's pieces and a depth order that makes them one tree."""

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
            if r in k and (n, k, h) in self.link:
                out.append(self.link[n, k, h])
        if with_pads:
            out += [lit for _q, lit in cover.get((n, r, h), [])]
        return out

    def _connect(self, n, cover, stub_via, row_via, hasm):
        """The net's items (row intervals, the trunk, stubs, pads) form one connected whole:
        one present item is the root and every other present item has a joined neighbour of
        smaller depth."""
        m, rows = self.m, self.prob.li_rows
        items = {("I", r): self.has[n, r] for r in rows}
        items[("T",)] = hasm
        for (row, net, e), present in self.stubs.items():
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

        for h in self.window[n]:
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
