# ---------------------------------------------------------------------------------------------
# constraint.py: setup and hold of a latch in each mix, by bisection
# ---------------------------------------------------------------------------------------------
from ..char.ngspice import Task
from .circuit import RAILS, StudyError
from .runs import lines, render

EDGE_S = 4e-9           # the enable's falling 50 % point
END_S = 8e-9
BISECTIONS = 14         # after the two end runs: 4 ns / 2^14 = 0.24 ps
# Offsets searched (ns): the data edge this much before the enable closes (setup) or after it
# (hold). The first fails and the last passes, or the run is refused.
RANGES = {"setup": (-1.0, 3.0), "hold": (-1.6, 1.0)}


def checks(vdd, glitch, ramp_s, has_qn):
    """Setup and hold for storing a 1 and a 0. A run passes when Q ends at the value and
    neither Q nor Q_N came `glitch` of VDD from its level on the way (over the last 0.1 ns of a
    setup run, from the enable's edge for a hold run)."""
    out = []
    limit = glitch * vdd
    for kind in ("setup", "hold"):
        lo, hi = RANGES[kind]
        for value in (1, 0):
            start = 1 - value if kind == "setup" else value
            if value:
                passes = (f"(vend_@ gt {vdd / 2}) and ({vdd} - vq_@ lt {limit})"
                          + (f" and (vqn_@ lt {limit})" if has_qn else ""))
            else:
                passes = (f"(vend_@ lt {vdd / 2}) and (vq_@ lt {limit})"
                          + (f" and ({vdd} - vqn_@ lt {limit})" if has_qn else ""))
            begin = EDGE_S - ramp_s if kind == "hold" else END_S - 0.2e-9
            out.append({"name": f"{kind}{value}", "kind": kind, "value": value, "start": start,
                        "lo": lo, "span": hi - lo, "sign": "-" if kind == "setup" else "+",
                        "q_worst": "min" if value else "max",
                        "qn_worst": "max" if value else "min",
                        "from": f"{begin:.6g}", "passes": passes})
    return out


def task(side, mixes, latch, corner, models, ramp_s, load_ff, glitch, step_s, folder):
    nodes = {r: r.lower() for r in RAILS}
    nodes[latch["data"]] = f"{latch['data'].lower()}_@"
    nodes[latch["enable"]] = latch["enable"].lower()
    for pin in side.outputs:
        nodes[pin] = f"{pin.lower()}_@"
    unknown = [p for p in side.ports if p not in nodes]
    if unknown:
        raise StudyError(f"{side.name}: the constraint bench has no node for {', '.join(unknown)}")
    found = checks(corner.vdd, glitch, ramp_s, bool(latch["qn"]))
    deck = render("constraint.sp.j2", cell=side.name, corner=corner, models=models,
                  netlist=side.mixes_file, mixes=mixes, ports=side.ports, nodes=nodes,
                  data=latch["data"], enable=latch["enable"], q=latch["q"], qn=latch["qn"],
                  ramp=ramp_s, edge=EDGE_S, end=END_S, load_ff=load_ff, checks=found,
                  runs=2 + BISECTIONS, step=f"{step_s:.6g}")
    return Task(f"{side.key}/constraints", folder / "constraints", deck,
                extra={"kind": "constraints", "side": side.key, "mixes": list(mixes),
                       "checks": found, "qn": bool(latch["qn"])})


def boundary(results, name):
    """The least passing offset (ns) of [(offset, passed)] whose first run (the range's low
    end) fails, second (its high end) passes, and whose every failing offset lies below every
    passing one."""
    if len(results) < 2:
        raise StudyError(f"{name}: {len(results)} runs, the two ends at least are needed")
    (low, low_ok), (high, high_ok) = results[0], results[1]
    if low_ok or not high_ok:
        raise StudyError(f"{name}: the range {low:g} to {high:g} ns does not hold the boundary "
                         f"(low end {'passes' if low_ok else 'fails'}, high end "
                         f"{'passes' if high_ok else 'fails'})")
    passing = [o for o, ok in results if ok]
    failing = [o for o, ok in results if not ok]
    first = min(passing)
    if max(failing) >= first:
        raise StudyError(f"{name}: a run at {max(failing):g} ns fails above the passing "
                         f"{first:g} ns")
    return first


def figures(run):
    """{mix: {setup1, setup0, hold1, hold0: ns}}."""
    count = 5 if run.extra["qn"] else 4
    found = lines(run.result, "CHECK", 2, count, run.name)
    by = {}
    for (name, mix), values in found:
        by.setdefault((name, mix), []).append((values[0], values[1] > 0.5))
    out = {}
    for mix in run.extra["mixes"]:
        for check in run.extra["checks"]:
            results = by.get((check["name"], mix), [])
            if len(results) != 2 + BISECTIONS:
                raise StudyError(f"{run.name}: {len(results)} runs of {check['name']} under "
                                 f"{mix}, {2 + BISECTIONS} expected")
            out.setdefault(mix, {})[check["name"]] = boundary(results,
                                                              f"{run.name} {check['name']} {mix}")
    return out
