# ---------------------------------------------------------------------------------------------
# rule.py: the choice of a candidate against its kit counterpart
# ---------------------------------------------------------------------------------------------
import math

LEVEL_HIGH = 0.9        # share of VDD that every internal node must reach at ss
LEVEL_LOW = 0.1
LEAKAGE_RATIO = 1.5     # worst-state leakage at ss against the counterpart's
AREA_SHARE = 0.02       # candidates this close in tt energy are decided by area

CANDIDATE_FIELDS = ("energy_fj", "delay_tt_ns", "delay_ss_ns", "leakage_worst_ss_nw",
                    "area_um2")
COUNTERPART_FIELDS = ("energy_fj", "delay_tt_ns", "delay_ss_ns", "leakage_worst_ss_nw")


class TuneError(Exception):
    """A study that can't decide: a missing or garbled figure, or no candidate at all."""


def _number(row, key, name):
    value = row.get(key) if isinstance(row, dict) else None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise TuneError(f"{name}: {key} is missing or not a number ({value!r})")
    return float(value)


def weak_nodes(extremes, vdd):
    """Nodes of {node: (greatest, least) voltage} that stop short of a rail: a node that rises
    to half VDD must reach LEVEL_HIGH of VDD, and one that falls to half VDD must reach
    LEVEL_LOW. A node that stays near one rail, such as a series node that lifts while its
    stack conducts, moves neither way."""
    if not extremes:
        raise TuneError("no internal node was measured")
    out = []
    for node, pair in sorted(extremes.items()):
        if not isinstance(pair, (tuple, list)) or len(pair) != 2:
            raise TuneError(f"node {node}: extremes {pair!r} are not (greatest, least)")
        top = _number({"v": pair[0]}, "v", f"node {node} greatest")
        bottom = _number({"v": pair[1]}, "v", f"node {node} least")
        if top < bottom:
            raise TuneError(f"node {node}: greatest {top} V under least {bottom} V")
        half, high, low = vdd / 2, LEVEL_HIGH * vdd, LEVEL_LOW * vdd
        if half <= top < high or low < bottom <= half:
            out.append(node)
    return out


def reasons(row, counterpart):
    """Why a candidate may not be chosen: an empty list when it may."""
    name = row.get("id", "candidate") if isinstance(row, dict) else "candidate"
    kit = {k: _number(counterpart, k, "counterpart") for k in COUNTERPART_FIELDS}
    if isinstance(row, dict) and row.get("failed"):
        return [f"the operation failed ({row['failed']})"]
    figures = {k: _number(row, k, name) for k in CANDIDATE_FIELDS}
    weak = row.get("weak_nodes")
    if not isinstance(weak, (list, tuple)):
        raise TuneError(f"{name}: weak_nodes is missing ({weak!r})")
    out = []
    for corner in ("tt", "ss"):
        key = f"delay_{corner}_ns"
        if figures[key] > kit[key]:
            out.append(f"slower at {corner} ({figures[key] * 1e3:.1f} against "
                       f"{kit[key] * 1e3:.1f} ps)")
    if weak:
        out.append(f"{', '.join(weak)} short of {LEVEL_HIGH:.0%} or {LEVEL_LOW:.0%} of VDD at ss")
    limit = LEAKAGE_RATIO * kit["leakage_worst_ss_nw"]
    if figures["leakage_worst_ss_nw"] > limit:
        out.append(f"worst-state leakage at ss {figures['leakage_worst_ss_nw']:.4g} nW over "
                   f"{LEAKAGE_RATIO:g} times the counterpart's ({limit:.4g} nW)")
    return out


def choose(rows, counterpart):
    """(id of the chosen candidate or None, {id: reasons}): the least tt energy of those that
    may be chosen, and of those within AREA_SHARE of it in energy, the least area."""
    if not rows:
        raise TuneError("no candidate to choose from")
    ids = [r.get("id") for r in rows]
    if any(not isinstance(i, str) or not i for i in ids) or len(set(ids)) != len(ids):
        raise TuneError(f"candidate ids must be distinct names ({ids!r})")
    why = {r["id"]: reasons(r, counterpart) for r in rows}
    eligible = [r for r in rows if not why[r["id"]]]
    if not eligible:
        return None, why
    least = min(r["energy_fj"] for r in eligible)
    close = [r for r in eligible if r["energy_fj"] <= least * (1 + AREA_SHARE)]
    best = min(close, key=lambda r: (r["area_um2"], r["energy_fj"], r["id"]))
    return best["id"], why


def best_tree(rows, counterpart):
    """The choice among the candidates that stay a transmission-gate tree, or else the tree of
    least energy; None without a tree whose operation completed."""
    trees = [r for r in rows if r.get("in_tree") and not r.get("failed")]
    if not trees:
        return None
    chosen, _ = choose(trees, counterpart)
    if chosen:
        return next(r for r in trees if r["id"] == chosen)
    return min(trees, key=lambda r: r["energy_fj"])


def gains(row, counterpart):
    """True when the candidate's tt energy is below the counterpart's at no greater delay at
    either corner."""
    return (_number(row, "energy_fj", "candidate") < _number(counterpart, "energy_fj", "counterpart")
            and not any(_number(row, f"delay_{c}_ns", "candidate")
                        > _number(counterpart, f"delay_{c}_ns", "counterpart")
                        for c in ("tt", "ss")))
