# ---------------------------------------------------------------------------------------------
# latch.py: runs and tables of a transparent latch
# ---------------------------------------------------------------------------------------------
import re
import statistics

from . import measure
from .ngspice import Task

SEQ_FIELDS = ("tin", "tout", "tlo", "thi", "q", "qin", "qinfall", "ileak0", "ileak1")
CHECK_FIELDS = ("vend", "vworst", "vworstn")
EDGE_AT = 5e-9          # the edge that a constraint or a pulse is timed against
SETTLE = 3e-9           # after it, before the stored value is read


class LatchError(measure.MeasureError):
    """A latch whose spec can't be read, or a constraint sweep without a clean boundary."""


def latch_spec(cell, spec):
    """{data, enable, q, qn} from a function such as `latch: D while GATE` and `!Q`."""
    functions = spec.get("function", {})
    latch, qn = None, None
    for pin, text in functions.items():
        m = re.fullmatch(r"latch:\s*(\w+)\s+while\s+(\w+)", str(text).strip())
        if m:
            latch = {"q": pin, "data": m.group(1), "enable": m.group(2)}
    if latch is None:
        raise LatchError(f"{cell}: no output is `latch: DATA while ENABLE`")
    for pin, text in functions.items():
        if str(text).replace(" ", "") == f"!{latch['q']}":
            qn = pin
    latch["qn"] = qn
    for key in ("data", "enable"):
        if spec["pins"].get(latch[key]) != "input":
            raise LatchError(f"{cell}: {latch[key]} is not an input of the cell spec")
    return latch


# =============================================================================================
# Waveforms
# =============================================================================================
def _edge(points, at, slew, share, low, high, rising):
    """Append a straight ramp whose 50 % point is at `at` and whose 20-80 % time is `slew`."""
    ramp = slew / share
    start, end = (low, high) if rising else (high, low)
    points += [(at - ramp / 2, start), (at + ramp / 2, end)]


def _pulse(points, at, width, slew, share, vdd):
    """A high pulse whose 50 % points are `width` apart, with straight edges of `slew`; a pulse
    shorter than its ramps is the triangle that the two edges leave."""
    ramp = slew / share
    rise, fall = at - ramp / 2, at + width - ramp / 2
    if fall >= rise + ramp:
        points += [(rise, 0), (rise + ramp, vdd), (fall, vdd), (fall + ramp, 0)]
        return
    peak = (rise + fall + ramp) / 2
    points += [(rise, 0), (peak, vdd * (peak - rise) / ramp), (fall + ramp, 0)]


def _pwl(name, points, end):
    points = sorted(points) + [(end, sorted(points)[-1][1])]
    flat = " ".join(f"{t:.6g} {v:.6g}" for t, v in points)
    return f"alter @V{name}[pwl] = [ {flat} ]"


def _common(base, latch):
    corner = base["corner"]
    return dict(cell=base["cell"], corner=corner, netlist=base["netlist"],
                ports=[p.lower() for p in base["ports"]], models=base["models"],
                inputs=[latch["data"], latch["enable"]],
                outputs=[p for p in (latch["q"], latch["qn"]) if p])


# =============================================================================================
# Runs
# =============================================================================================
def _edge_runs(base, latch, output):
    """Enable rising with D already at the other value: the rising_edge arc to `output`."""
    grid, corner = base["grid"], base["corner"]
    vdd, share = corner.vdd, grid["ramp_share"]
    tw = grid["window_ns"][corner.name] * 1e-9
    quiet = grid["quiet_ns"] * 1e-9
    d, g = latch["data"], latch["enable"]
    runs = []
    for value in (1, 0):
        for slew in grid["slew_ns"]:
            for load in grid["load_pf"]:
                s, c = slew * 1e-9, load * 1e-12
                dp = [(0, vdd * (1 - value))]
                _edge(dp, 1.0e-9, 0.05e-9, share, 0, vdd, value == 1)
                gp = [(0, vdd)]
                _edge(gp, 0.4e-9, 0.05e-9, share, 0, vdd, False)
                _edge(gp, EDGE_AT, s, share, 0, vdd, True)
                _edge(gp, EDGE_AT + tw, s, share, 0, vdd, False)
                end = EDGE_AT + 2 * tw
                out = output.lower()
                half = vdd / 2
                runs.append({
                    "label": f"{value}:{slew}:{load}",
                    "alter": [_pwl(d, dp, end), _pwl(g, gp, end),
                              f"alter C{output} = {c:.6g}"]
                             + [f"alter C{o} = 1e-18" for o in (latch["q"], latch["qn"])
                                if o and o != output],
                    "analysis": f"tran {grid['step_ns'] * 1e-9:.6g} {end:.6g}",
                    "measures": [
                        f"meas tran tin when v({g.lower()})={half} rise=1 td={EDGE_AT - s:.6g}",
                        f"meas tran tout when v({out})={half} cross=1 td={EDGE_AT - s:.6g}",
                        f"meas tran tlo when v({out})={0.2 * vdd} cross=1 td={EDGE_AT - s:.6g}",
                        f"meas tran thi when v({out})={0.8 * vdd} cross=1 td={EDGE_AT - s:.6g}",
                        f"meas tran q integ i(VPWR) from={EDGE_AT - s:.6g} to={EDGE_AT + tw - s:.6g}",
                        f"meas tran qin integ i(V{g}) from={EDGE_AT - s:.6g} to={EDGE_AT + tw - s:.6g}",
                        f"meas tran qinfall integ i(V{g}) from={EDGE_AT + tw - s:.6g} to={end:.6g}",
                        f"meas tran ileak0 avg i(VPWR) from={EDGE_AT - s - quiet:.6g} to={EDGE_AT - s:.6g}",
                        f"meas tran ileak1 avg i(VPWR) from={EDGE_AT + tw - s - quiet:.6g} to={EDGE_AT + tw - s:.6g}"],
                    "fields": SEQ_FIELDS, "value": value, "slew": slew, "load": load})
    return runs


def _check_run(base, latch, kind, value, related, constrained, offset, label):
    """One run of a setup, hold or pulse-width sweep; it reads the stored output at the end."""
    grid, corner = base["grid"], base["corner"]
    vdd, share = corner.vdd, grid["ramp_share"]
    d, g = latch["data"], latch["enable"]
    rs, cs = related * 1e-9, constrained * 1e-9
    end = EDGE_AT + abs(offset) + SETTLE + 2 * rs
    dp, gp = [], []
    if kind == "setup":
        dp = [(0, vdd * (1 - value))]
        _edge(dp, EDGE_AT - offset, cs, share, 0, vdd, value == 1)
        gp = [(0, vdd)]
        _edge(gp, EDGE_AT, rs, share, 0, vdd, False)
    elif kind == "hold":
        dp = [(0, vdd * value)]
        _edge(dp, EDGE_AT + offset, cs, share, 0, vdd, value == 0)
        gp = [(0, vdd)]
        _edge(gp, EDGE_AT, rs, share, 0, vdd, False)
    else:
        dp = [(0, vdd * (1 - value))]
        _edge(dp, 1.0e-9, 0.05e-9, share, 0, vdd, value == 1)
        gp = [(0, vdd)]
        _edge(gp, 0.4e-9, 0.05e-9, share, 0, vdd, False)
        _pulse(gp, EDGE_AT, offset, rs, share, vdd)
    q = latch["q"].lower()
    qn = (latch["qn"] or latch["q"]).lower()
    # a hold run also fails when Q, which must stand, moves half its swing on the way
    worst = "min" if value else "max"
    start = EDGE_AT - rs if kind == "hold" else end - 0.2e-9
    return {"label": label,
            "alter": [_pwl(d, dp, end), _pwl(g, gp, end)],
            "analysis": f"tran {grid['step_ns'] * 1e-9:.6g} {end:.6g}",
            "measures": [f"meas tran vend find v({q}) at={end - 0.1e-9:.6g}",
                         f"meas tran vworst {worst} v({q}) from={start:.6g} "
                         f"to={end - 0.1e-9:.6g}",
                         f"meas tran vworstn {'max' if value else 'min'} v({qn}) "
                         f"from={start:.6g} to={end - 0.1e-9:.6g}"],
            "fields": CHECK_FIELDS}


def _points(grid, kind):
    """(value, related slew, constrained slew) of each constraint table entry."""
    slews = grid["constraint_slew_ns"]
    if kind == "width":
        return [(v, r, r) for v in (1, 0) for r in slews]
    return [(v, r, c) for v in (1, 0) for r in slews for c in slews]


COARSE = {"setup": (-1.0, 3.0, 0.2), "hold": (-1.6, 1.0, 0.2), "width": (0.0, 3.0, 0.2)}
FINE_STEPS = 20


def _offsets(lo, hi, step):
    n = round((hi - lo) / step)
    return [round(lo + k * step, 6) for k in range(n + 1)]


def tasks(render, base, latch):
    """First-pass tasks: the data and enable arcs, coarse constraint sweeps and the writes
    that seed the leakage states."""
    cell, corner = base["cell"], base["corner"]
    common = _common(base, latch)
    extra = {"cell": cell, "corner": corner.name, "base": base, "latch": latch}
    out = []

    # data arcs while transparent
    grid = base["grid"]
    points = [(s * 1e-9, c * 1e-12) for s in grid["slew_ns"] for c in grid["load_pf"]]
    state = ((latch["enable"], 1),)
    label = f"transparent:{latch['enable']}"
    for output in common["outputs"]:
        sense = "positive_unate" if output == latch["q"] else "negative_unate"
        deck = render("arc.sp.j2", related=latch["data"], output=output,
                      side=[latch["enable"]],
                      runs=[{"label": label, "setting": list(state), "points": points}],
                      phase="grid", **measure._base_values(base, grid))
        chosen = {(sense, True): (label, state), (sense, False): (label, state)}
        out.append(Task(f"{cell}/{corner.name}/{latch['data']}->{output} grid",
                        base["folder"] / f"{latch['data']}_{output}_grid", deck,
                        extra={**extra, "kind": "grid", "related": latch["data"],
                               "output": output, "chosen": chosen}))

    # enable arcs
    for output in common["outputs"]:
        runs = _edge_runs(base, latch, output)
        deck = render("sequence.sp.j2", title=f"{latch['enable']} rising to {output}",
                      kind="ROW", runs=runs, nodesets=[], **common)
        out.append(Task(f"{cell}/{corner.name}/{latch['enable']}->{output} edge",
                        base["folder"] / f"{latch['enable']}_{output}_edge", deck,
                        extra={**extra, "kind": "edge", "output": output, "runs": runs}))

    # coarse constraint sweeps
    for kind, (lo, hi, step) in COARSE.items():
        runs = []
        for value, related, constrained in _points(grid, kind):
            for offset in _offsets(lo, hi, step):
                runs.append(_check_run(base, latch, kind, value, related, constrained,
                                       offset * 1e-9,
                                       f"{value}:{related}:{constrained}:{offset}"))
        deck = render("sequence.sp.j2", title=f"{kind} sweep", kind="CHECK", runs=runs,
                      nodesets=[], **common)
        out.append(Task(f"{cell}/{corner.name}/{kind} coarse",
                        base["folder"] / f"{kind}_coarse", deck,
                        extra={**extra, "kind": "coarse", "check": kind, "step": step}))

    # writes that seed the leakage states
    out.append(_write_task(render, base, latch, common, extra))
    return out


# =============================================================================================
# Leakage states
# =============================================================================================
def _leak_states(latch):
    """(data, enable, stored) of every state: transparent with Q = D, and opaque with either
    value stored under either data value."""
    out = [(v, 1, v) for v in (0, 1)]
    out += [(d, 0, q) for d in (0, 1) for q in (0, 1)]
    return out


def _when(latch, data, enable, stored):
    return "&".join(("" if v else "!") + n
                    for n, v in ((latch["data"], data), (latch["enable"], enable),
                                 (latch["q"], stored)))


def _write_task(render, base, latch, common, extra):
    corner, grid = base["corner"], base["grid"]
    vdd, share = corner.vdd, grid["ramp_share"]
    nodes = internal_nodes(base)
    runs = []
    for data, enable, stored in _leak_states(latch):
        dp = [(0, vdd * stored)]
        if data != stored:
            _edge(dp, 1.0e-9, 0.05e-9, share, 0, vdd, data == 1)
        gp = [(0, vdd)]
        if not enable:
            _edge(gp, 0.5e-9, 0.05e-9, share, 0, vdd, False)
        end = 3e-9
        runs.append({"label": _when(latch, data, enable, stored),
                     "alter": [_pwl(latch["data"], dp, end), _pwl(latch["enable"], gp, end)],
                     "analysis": f"tran {grid['step_ns'] * 1e-9:.6g} {end:.6g}",
                     "measures": [f"meas tran n{k} find v(x1.{n}) at={end - 0.01e-9:.6g}"
                                  for k, n in enumerate(nodes)],
                     "fields": tuple(f"n{k}" for k in range(len(nodes)))})
    deck = render("sequence.sp.j2", title="writes of the leakage states", kind="NODES",
                  runs=runs, nodesets=[], **common)
    return Task(f"{base['cell']}/{corner.name}/leakage writes", base["folder"] / "leakage_writes",
                deck, extra={**extra, "kind": "writes", "nodes": nodes, "runs": runs})


def internal_nodes(base):
    """Nets of the extracted subcircuit that are not its ports."""
    ports = {p.lower() for p in base["ports"]}
    inside, nets = False, set()
    for line in base["netlist"].read_text().splitlines():
        words = line.split()
        if words[:1] == [".subckt"]:
            inside = True
            continue
        if words[:1] == [".ends"]:
            break
        if inside and words and words[0][0] in "XxCcRr":
            count = 4 if words[0][0] in "Xx" else 2
            nets.update(w.lower() for w in words[1:1 + count])
    return sorted(n for n in nets if n not in ports and not n.startswith("sky130"))


# =============================================================================================
# Second pass
# =============================================================================================
def second_tasks(render, first):
    out = []
    for task in first:
        kind = task.extra.get("kind")
        if kind == "coarse":
            base, latch = task.extra["base"], task.extra["latch"]
            found = measure.rows(task.result, "CHECK", CHECK_FIELDS, task.name)
            bounds = _boundaries(task, found, base["corner"].vdd, base["grid"]["glitch_share"])
            task.extra["coarse_bounds"] = bounds
            runs = []
            for (value, related, constrained), (fail, good) in bounds.items():
                step = (good - fail) / FINE_STEPS
                for k in range(1, FINE_STEPS):
                    offset = round(fail + k * step, 6)
                    runs.append(_check_run(base, latch, task.extra["check"], value, related,
                                           constrained, offset * 1e-9,
                                           f"{value}:{related}:{constrained}:{offset}"))
            deck = render("sequence.sp.j2", title=f"{task.extra['check']} fine sweep",
                          kind="CHECK", runs=runs, nodesets=[], **_common(base, latch))
            out.append(Task(task.name.replace("coarse", "fine"),
                            task.folder.parent / task.folder.name.replace("coarse", "fine"),
                            deck, extra={**task.extra, "kind": "fine"}))
        elif kind == "writes":
            base, latch = task.extra["base"], task.extra["latch"]
            nodes = task.extra["nodes"]
            found = measure.rows(task.result, "NODES",
                                 tuple(f"n{k}" for k in range(len(nodes))), task.name)
            states = []
            for data, enable, stored in _leak_states(latch):
                label = _when(latch, data, enable, stored)
                volts = found[label][0]
                states.append({"label": label, "data": data, "enable": enable,
                               "seeds": [round(volts[f"n{k}"], 6) for k in range(len(nodes))]})
            out.append(_leak_task(render, base, latch, states, task.extra))
    return out


def _leak_task(render, base, latch, states, extra):
    """One DC operating point a state, seeded (.nodeset) with the node voltages of its write."""
    corner = base["corner"]
    rows = [{"label": st["label"],
             "setting": [(latch["data"], st["data"]), (latch["enable"], st["enable"])],
             "seeds": st["seeds"]} for st in states]
    deck = render("leakage.sp.j2", cell=base["cell"], corner=corner, netlist=base["netlist"],
                  ports=[p.lower() for p in base["ports"]], models=base["models"],
                  inputs=[latch["data"], latch["enable"]], states=rows,
                  seeded=extra["nodes"])
    return Task(f"{base['cell']}/{corner.name}/leakage", base["folder"] / "leakage", deck,
                extra={**extra, "kind": "leakage", "states": [s["label"] for s in states]})


def _passes(result, value, vdd, glitch):
    """Q ends at `value`, and neither Q nor Q_N came `glitch` of its swing from its level on
    the way (Q_N follows the storage node one stage sooner, so it shows a glitch first)."""
    ends = (result["vend"] > vdd / 2) == bool(value)
    q_moved = vdd - result["vworst"] if value else result["vworst"]
    qn_moved = result["vworstn"] if value else vdd - result["vworstn"]
    return ends and q_moved < glitch * vdd and qn_moved < glitch * vdd


def _by_point(found, vdd, glitch):
    """{(value, related, constrained): [(offset, passes), ...]} of a sweep's runs."""
    by_point = {}
    for label, values in found.items():
        value, related, constrained, offset = label.split(":")
        by_point.setdefault((int(value), float(related), float(constrained)), []).append(
            (float(offset), _passes(values[0], int(value), vdd, glitch)))
    return by_point


def _boundaries(task, found, vdd, glitch):
    """{(value, related, constrained): (last failing offset, first passing offset)} of a
    sweep whose runs fail below one offset and pass above it."""
    by_point = _by_point(found, vdd, glitch)
    out = {}
    for point, results in by_point.items():
        results.sort()
        passing = [o for o, good in results if good]
        failing = [o for o, good in results if not good]
        if not passing or not failing:
            raise LatchError(f"{task.name}: at {point} the sweep {results[0][0]} to "
                             f"{results[-1][0]} ns has no boundary")
        first_pass = min(passing)
        if any(o > first_pass for o in failing):
            raise LatchError(f"{task.name}: at {point} a run fails above the first passing "
                             f"offset {first_pass} ns")
        out[point] = (max(failing), first_pass)
    return out


# =============================================================================================
# Tables
# =============================================================================================
def tables(cell, spec, latch, tasks, corner, grid):
    """The Liberty cell dict of the latch at one corner."""
    vdd = corner.vdd
    tw = grid["window_ns"][corner.name] * 1e-9
    arcs, caps = [], {latch["data"]: {"rise": 0.0, "fall": 0.0},
                      latch["enable"]: {"rise": 0.0, "fall": 0.0}}
    constraints, widths, leakage = {}, {}, None
    for t in tasks:
        kind = t.extra["kind"]
        if kind == "grid":
            arcs += measure.arc_tables(t)
            found = measure.rows(t.result, "ROW", ("slew", "cload") + measure.ROW_FIELDS, t.name)
            for row in next(iter(found.values())):
                for k, e in enumerate(measure.edges(row, vdd, tw, True)):
                    edge = "rise" if k == 0 else "fall"
                    caps[latch["data"]][edge] = max(caps[latch["data"]][edge], e["cap"])
        elif kind == "edge":
            arcs.append(_edge_arc(t, latch, vdd, tw, grid))
            found = measure.rows(t.result, "ROW", SEQ_FIELDS, t.name)
            for values in found.values():
                for edge, key in (("rise", "qin"), ("fall", "qinfall")):
                    cap = abs(values[0][key]) / vdd * 1e12
                    caps[latch["enable"]][edge] = max(caps[latch["enable"]][edge], cap)
        elif kind == "fine":
            found = measure.rows(t.result, "CHECK", CHECK_FIELDS, t.name)
            coarse = t.extra["coarse_bounds"]
            fine = _fine(t, found, coarse, vdd, grid["glitch_share"])
            if t.extra["check"] == "width":
                widths.update(fine)
            else:
                constraints[t.extra["check"]] = fine
        elif kind == "leakage":
            leakage = measure.leakage_values(t)
    if leakage is None or set(constraints) != {"setup", "hold"} or not widths:
        raise LatchError(f"{cell}/{corner.name}: a run of the latch is missing")

    slews = grid["constraint_slew_ns"]
    out_constraints = []
    # a setup run's value is the data's new value; a hold run's is the value it leaves
    for check, timing_type, rising in (("setup", "setup_falling", 1), ("hold", "hold_falling", 0)):
        table = constraints[check]
        out_constraints.append({
            "pin": latch["data"], "related_pin": latch["enable"], "timing_type": timing_type,
            "rise_constraint": [[table[rising, r, c] for c in slews] for r in slews],
            "fall_constraint": [[table[1 - rising, r, c] for c in slews] for r in slews]})
    pulse = [{"pin": latch["enable"], "related_output_pin": latch["q"],
              "rise_constraint": [max(widths[v, r, r] for v in (0, 1)) for r in slews]}]

    pins = []
    for p in (latch["data"], latch["enable"]):
        rise, fall = caps[p]["rise"], caps[p]["fall"]
        if rise <= 0 or fall <= 0:
            raise LatchError(f"{cell}/{corner.name}: no capacitance measured on {p}")
        pins.append({"name": p, "direction": "input", "capacitance": (rise + fall) / 2,
                     "rise_capacitance": rise, "fall_capacitance": fall,
                     "clock": p == latch["enable"], "max_transition": grid["max_transition_ns"]})
    for p, function in ((latch["q"], "IQ"), (latch["qn"], "IQ_N")):
        if p:
            pins.append({"name": p, "direction": "output", "function": function,
                         "max_capacitance": max(grid["load_pf"]),
                         "max_transition": grid["max_transition_ns"]})
    return {"name": cell, "area_um2": measure.area(cell), "pins": pins,
            "latch": {"state": "IQ", "state_n": "IQ_N", "enable": latch["enable"],
                      "data_in": latch["data"]},
            "arcs": arcs, "constraints": out_constraints, "pulse_widths": pulse,
            "leakage": leakage,
            "cell_leakage_power": statistics.fmean(s["value"] for s in leakage)}


def _fine(task, found, coarse, vdd, glitch):
    """{point: least passing offset in ns} from a fine sweep between the coarse bounds."""
    by_point = _by_point(found, vdd, glitch)
    out = {}
    for point, (fail, good) in coarse.items():
        results = sorted(by_point.get(point, []) + [(fail, False), (good, True)])
        passing = [o for o, ok in results if ok]
        first = min(passing)
        if any(o > first for o, ok in results if not ok):
            raise LatchError(f"{task.name}: at {point} a run fails above the first passing "
                             f"offset {first} ns")
        out[point] = first
    return out


def _edge_arc(task, latch, vdd, tw, grid):
    found = measure.rows(task.result, "ROW", SEQ_FIELDS, task.name)
    output = task.extra["output"]
    inverted = output != latch["q"]
    tables = {}
    for value in (1, 0):
        rises = (value == 1) != inverted
        prefix = "rise" if rises else "fall"
        delay, slew, energy = [], [], []
        for s in grid["slew_ns"]:
            d_line, s_line, e_line = [], [], []
            for c in grid["load_pf"]:
                label = f"{value}:{s}:{c}"
                if len(found.get(label, [])) != 1:
                    raise LatchError(f"{task.name}: no single result for {label}")
                row = found[label][0]
                leak = -(row["ileak0"] + row["ileak1"]) / 2 * vdd * tw
                e = -row["q"] * vdd - leak - (c * 1e-12 * vdd * vdd if rises else 0)
                d_line.append((row["tout"] - row["tin"]) * 1e9)
                s_line.append(abs(row["thi"] - row["tlo"]) * 1e9)
                e_line.append(e * 1e12)
            delay.append(d_line)
            slew.append(s_line)
            energy.append(e_line)
        tables[f"cell_{prefix}"] = delay
        tables[f"{prefix}_transition"] = slew
        tables[f"{prefix}_power"] = energy
    return {"pin": output, "related_pin": latch["enable"], "timing_sense": "non_unate",
            "timing_type": "rising_edge", **tables}
