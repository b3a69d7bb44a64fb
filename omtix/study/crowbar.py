# ---------------------------------------------------------------------------------------------
# crowbar.py: short-circuit energy by stage over input slew and load
# ---------------------------------------------------------------------------------------------
from dataclasses import dataclass

from ..char.ngspice import Task
from .circuit import RAILS, StudyError
from .runs import lines, one_each, render


@dataclass(frozen=True)
class Window:
    start: float            # the ramp start of the input edge that opens it (s)
    end: float
    operation: str          # the operation that it belongs to, "" for the first write's set-up
    output: bool            # the cell's output moves in it


def sequence(setup, t0, tw):
    """(driven {pin: [(time, from, to)]}, initial levels, windows) of a setup: an edge each way
    of the driven pin, or two writes (data, then an enable pulse) after the enable closes."""
    if setup.kind == "edge":
        pin = setup.driven[0]
        edges = {pin: [(t0, 0, 1), (t0 + tw, 1, 0)]}
        windows = [Window(t0, t0 + tw, "rise", True), Window(t0 + tw, t0 + 2 * tw, "fall", True)]
        return edges, {pin: 0}, windows
    if setup.kind == "write":
        enable, data = setup.driven
        at = [t0 + k * tw for k in range(8)]
        edges = {enable: [(at[0], 1, 0), (at[2], 0, 1), (at[3], 1, 0), (at[5], 0, 1),
                          (at[6], 1, 0)],
                 data: [(at[1], 0, 1), (at[4], 1, 0)]}
        windows = [Window(at[0], at[1], "", False)]
        for k, (name, output) in enumerate((("write1", False), ("write1", True),
                                             ("write1", False), ("write0", False),
                                             ("write0", True), ("write0", False)), start=1):
            windows.append(Window(at[k], at[k + 1], name, output))
        return edges, {enable: 1, data: 0}, windows
    raise StudyError(f"no crowbar sequence for a setup of kind {setup.kind!r}")


def pwl(edges, initial, vdd):
    """PWL points whose ramps last the deck's parameter `ramp`."""
    points = [("0", f"{initial * vdd:g}")]
    for start, low, high in edges:
        points += [(f"{start:.6g}", f"{low * vdd:g}"), (f"{{{start:.6g}+ramp}}", f"{high * vdd:g}")]
    return points


def task(side, sensed_file, stage_list, mixes, setup, held, load_points, corner, models,
         grid, folder):
    """One run of the whole slew by load grid for every mix, each mix a copy of the cell."""
    t0, tw = grid["t0_ns"] * 1e-9, grid["window_ns"][corner.name] * 1e-9
    quiet = grid["quiet_ns"] * 1e-9
    edges, initial, windows = sequence(setup, t0, tw)
    missing = [p for p in side.inputs if p not in edges and p not in held]
    if missing:
        raise StudyError(f"{side.name}: the crowbar bench neither drives nor holds "
                         f"{', '.join(missing)}")
    nodes = {p: f"{p.lower()}_@" for p in side.ports}
    nodes.update({r: f"{r.lower()}_@" for r in RAILS})
    nodes.update({p: f"{p.lower()}_src" for p in edges})
    for k in range(len(stage_list)):
        nodes[f"SP{k}"], nodes[f"SN{k}"] = f"sp{k}_@", f"sn{k}_@"
    ports = side.ports + [f"S{r}{k}" for k in range(len(stage_list)) for r in "PN"]
    stage_nodes = [f"{s.node.lower()}_@" if s.node in side.ports else f"x@.{s.node}"
                   for s in stage_list]
    held_high = [p for p, v in sorted(held.items()) if v]
    bounds = [w.start for w in windows] + [windows[-1].end]
    deck = render("crowbar.sp.j2", cell=side.name, corner=corner, models=models,
                  netlist=sensed_file, ramp_share=grid["ramp_share"], mixes=mixes,
                  stages=stage_nodes, held=sorted(held.items()), held_high=held_high,
                  ports=ports, nodes=nodes, output=setup.output,
                  driven=[(p, pwl(e, initial[p], corner.vdd)) for p, e in edges.items()],
                  points=[(f"{s:.6g}", f"{c:.6g}") for s, c in load_points],
                  step=f"{grid['step_ns'] * 1e-9:.6g}", end=f"{bounds[-1]:.6g}",
                  bounds=bounds, quiet=quiet,
                  windows=[{"start": f"{w.start:.6g}", "end": f"{w.end:.6g}", "output": w.output}
                           for w in windows])
    return Task(f"{side.key}/crowbar", folder / "crowbar", deck,
                extra={"kind": "crowbar", "side": side.key, "mixes": list(mixes),
                       "windows": windows, "bounds": bounds, "held_high": held_high,
                       "points": list(load_points), "stages": [s.node for s in stage_list]})


def direction(before, after, vdd):
    """+1 where a node rose by more than half VDD, -1 where it fell, 0 where it ended near
    where it began."""
    if after - before > vdd / 2:
        return 1
    if before - after > vdd / 2:
        return -1
    return 0


def crowbar_charge(moved, supply, ground):
    """The crowbar charge of a stage over an edge of its output node: the charge from the
    supply on a falling output, the charge into ground on a rising one (the other device's
    current carries the load), none where the node ends where it began."""
    if moved < 0:
        return supply
    if moved > 0:
        return ground
    return 0.0


def figures(run, vdd):
    """{mix: {(slew s, load F): point}}; a point holds each operation's total, crowbar and
    switching energy (fJ), the crowbar of each stage, and the output's slew (s) in the
    operation's output window."""
    ex = run.extra
    windows, bounds, stages = ex["windows"], ex["bounds"], ex["stages"]
    keys = [(m, f"{s:.6g}", f"{c:.6g}") for m in ex["mixes"] for s, c in ex["points"]]
    held = len(ex["held_high"])
    window = one_each(lines(run.result, "WINDOW", 4, 2 + held, run.name),
                      [k + (str(w),) for k in keys for w in range(len(windows))], run.name)
    quiet = one_each(lines(run.result, "QUIET", 4, 2 + held, run.name),
                     [k + (str(b),) for k in keys for b in range(len(bounds))], run.name)
    node = one_each(lines(run.result, "NODE", 5, 3, run.name),
                    [k + (str(j), str(b)) for k in keys for j in range(len(stages))
                     for b in range(len(bounds))], run.name)
    stage = one_each(lines(run.result, "STAGE", 5, 2, run.name),
                     [k + (str(j), str(w)) for k in keys for j in range(len(stages))
                      for w in range(len(windows))], run.name)
    slew = one_each(lines(run.result, "SLEW", 4, 2, run.name),
                    [k + (str(w),) for k in keys for w, win in enumerate(windows) if win.output],
                    run.name)

    out = {}
    for key in keys:
        mix, s, c = key
        point = {"operations": {}, "stages": {n: 0.0 for n in stages}}
        for w, win in enumerate(windows):
            if not win.operation:
                continue
            span = win.end - win.start
            before, after = quiet[key + (str(w),)], quiet[key + (str(w + 1),)]
            leak = sum(before[k] + after[k] for k in range(2 + held)) / 2 * span
            total = -(sum(window[key + (str(w),)]) - leak) * vdd * 1e15
            crowbar = 0.0
            for j, name in enumerate(stages):
                v0 = node[key + (str(j), str(w))][2]
                v1 = node[key + (str(j), str(w + 1))][2]
                qp, qn = stage[key + (str(j), str(w))]
                lp = (node[key + (str(j), str(w))][0] + node[key + (str(j), str(w + 1))][0]) / 2
                ln = (node[key + (str(j), str(w))][1] + node[key + (str(j), str(w + 1))][1]) / 2
                charge = crowbar_charge(direction(v0, v1, vdd), qp - lp * span, qn - ln * span)
                crowbar += charge * vdd * 1e15
                point["stages"][name] += charge * vdd * 1e15
            op = point["operations"].setdefault(win.operation, {"total_fj": 0.0,
                                                                "crowbar_fj": 0.0})
            op["total_fj"] += total
            op["crowbar_fj"] += crowbar
            if win.output:
                tlo, thi = slew[key + (str(w),)]
                op["output_slew_s"] = abs(thi - tlo)
        for op in point["operations"].values():
            op["switching_fj"] = op["total_fj"] - op["crowbar_fj"]
            if "output_slew_s" not in op:
                raise StudyError(f"{run.name}: an operation without an output window")
        ops = point["operations"].values()
        point["crowbar_fj"] = sum(o["crowbar_fj"] for o in ops)
        point["switching_fj"] = sum(o["switching_fj"] for o in ops)
        point["output_slew_s"] = sum(o["output_slew_s"] for o in ops) / len(ops)
        out.setdefault(mix, {})[(float(s), float(c))] = point
    return out
