# ---------------------------------------------------------------------------------------------
# placement.py: devices in their rows and the nets on each edge
# ---------------------------------------------------------------------------------------------
from .. import model as pm


def terms(d, flip):
    """(left net, right net) of device d for a flip."""
    return (d.b, d.a) if flip else (d.a, d.b)


class Placement:
    """Device columns and flips, diffusion sharing and breaks, and each edge's net."""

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
        if self.held is not None:
            m.AddBoolAnd([self.p[d.index, c, f] for d, c, f
                          in zip(prob.devices, self.held.columns, self.held.flips)])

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
                            left, right = terms(d, f)
                            if right == n and (d.index, e - 1, f) in self.p:
                                srcs.append(self.p[d.index, e - 1, f])
                            if left == n and (d.index, e, f) in self.p:
                                srcs.append(self.p[d.index, e, f])
                    if srcs:
                        self.edge_net[row, n, e] = self._or(srcs, f"en_{row}_{n}_{e}")

        # Symmetry breaking, for a search over placements only: the first device stands in the
        # left half, and identical devices (one row, model, size, gate and pair of terminals),
        # which trade places without changing the layout, in the order of the netlist. The
        # first device keeps its mirror constraint, because it is the first of its own group.
        if self.held is not None:
            return
        d0 = prob.devices[0]
        m.Add(2 * sum(c * self.x[d0.index, c] for c in cols) <= W - 1)
        column = {d.index: sum(c * self.x[d.index, c] for c in cols) for d in prob.devices}
        for group in pm.identical_groups(prob.devices):
            for d, e in zip(group, group[1:]):
                m.Add(column[d.index] + 1 <= column[e.index])

    def held_terminals(self):
        """With a held placement, ({(row, net, edge)} of its stubs, {(gate net, column)} of
        the pads that its gate pieces can reach); (None, None) without one."""
        if self.held is None:
            return None, None
        stubs, pads = set(), set()
        for d, c, f in zip(self.prob.devices, self.held.columns, self.held.flips):
            left, right = terms(d, f)
            stubs |= {(d.row, left, c), (d.row, right, c + 1)}
            pads |= {(d.gate, q) for q in (c - 1, c, c + 1) if q in self.cols}
        return stubs, pads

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
                        ld, rd = terms(d, fd)
                        le, re_ = terms(e, fe)
                        if (c2 == c + 1 and rd == le) or (c2 == c - 1 and re_ == ld):
                            continue
                        m.AddBoolOr([self.p[d.index, c, fd].Not(), self.p[e.index, c2, fe].Not()])
