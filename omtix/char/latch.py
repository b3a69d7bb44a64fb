# ---------------------------------------------------------------------------------------------
# latch.py: runs and tables of a transparent latch
# ---------------------------------------------------------------------------------------------
import re
import statistics

from . import measure
from .ngspice import Part

SEQ_FIELDS = ("tin", "tout", "tlo", "thi", "q", "qin", "qinfall", "ileak0", "ileak1")
CHECK_FIELDS = ("vend", "vworst", "vworstn")
EDGE_AT = 5e-9          # the edge that a constraint or a pulse is timed against
SETTLE = 3e-9           # after it, before the stored value is read
STORED_LOAD = 1e-15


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


def _stored_loads(latch):
    """A constraint run or a write has 1 fF on each output."""
    return [f"alter C{o} = {STORED_LOAD:.6g}" for o in (latch["q"], latch["qn"]) if o]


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
                    "kind": "ROW", "label": f"{value}:{slew}:{load}",
                    "alter": [_pwl(d, dp, end), _pwl(g, gp, end),
                              f"alter C{output} = {c:.6g}"]
                             + [f"alter C{o} = 1e-18" for o in (latch["q"], latch["qn"])
                                if o and o != output],
                    "analysis": measure.transient(end),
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
    return {"kind": "CHECK", "label": label,
            "alter": [_pwl(d, dp, end), _pwl(g, gp, end)] + _stored_loads(latch),
            "analysis": measure.transient(end),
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


SWEEPS = {"setup": (-1.0, 3.0), "hold": (-1.6, 1.0), "width": (0.0, 3.0)}
UNIT_NS = 0.01
STRIDES = (80, 20, 4, 1)


def _offsets(lo, hi, stride):
    """Offsets (ns) of the first level: from lo in `stride` units, and hi."""
    n = round((hi - lo) / UNIT_NS)
    steps = sorted(set(range(0, n, stride)) | {n})
    return [round(lo + k * UNIT_NS, 6) for k in steps]


def _inside(fail, good, stride):
    """Offsets (ns) strictly between a failing and a passing one, `stride` units apart."""
    n = round((good - fail) / UNIT_NS)
    return [round(fail + k * UNIT_NS, 6) for k in range(stride, n, stride)]


def _sweep_part(base, latch, check, level, offsets, bounds=None):
    runs = []
    for (value, related, constrained), found in offsets.items():
        runs += [_check_run(base, latch, check, value, related, constrained, offset * 1e-9,
                            f"{value}:{related}:{constrained}:{offset}")
                 for offset in found]
    cell, corner = base["cell"], base["corner"]
    return Part(f"{cell}/{corner.name}/{check} sweep {level + 1}", "sweep", runs,
                extra={"cell": cell, "corner": corner.name, "base": base, "latch": latch,
                       "kind": "sweep", "check": check, "level": level, "bounds": bounds})


def parts(base, latch):
    """First-process parts: the data and enable arcs, the first level of each constraint
    sweep and the writes that seed the leakage states."""
    cell, corner, grid = base["cell"], base["corner"], base["grid"]
    extra = {"cell": cell, "corner": corner.name, "base": base, "latch": latch}
    outputs = [p for p in (latch["q"], latch["qn"]) if p]
    out = []

    # data arcs while transparent
    state = ((latch["enable"], 1),)
    label = f"transparent:{latch['enable']}"
    for output in outputs:
        sense = "positive_unate" if output == latch["q"] else "negative_unate"
        runs = [measure.arc_run(base, latch["data"], output, state, slew, load, label)
                for slew, load in measure.grid_points(grid)]
        chosen = {(sense, True): (label, state), (sense, False): (label, state)}
        out.append(Part(f"{cell}/{corner.name}/{latch['data']}->{output} grid", "grid", runs,
                        extra={**extra, "kind": "grid", "related": latch["data"],
                               "output": output, "chosen": chosen}))

    # enable arcs
    for output in outputs:
        runs = _edge_runs(base, latch, output)
        out.append(Part(f"{cell}/{corner.name}/{latch['enable']}->{output} edge", "edge",
                        runs, extra={**extra, "kind": "edge", "output": output, "runs": runs}))

    # first level of the constraint sweeps
    for check, (lo, hi) in SWEEPS.items():
        offsets = {point: _offsets(lo, hi, STRIDES[0]) for point in _points(grid, check)}
        out.append(_sweep_part(base, latch, check, 0, offsets))

    out.append(write_part(base, latch))
    return out


def follow(done):
    """The parts that the finished parts of a latch's process make: the next level of each
    sweep, and the seeded leakage states after the writes."""
    out = []
    for part in done:
        kind = part.extra.get("kind")
        if kind == "sweep":
            bounds = brackets(part)
            part.extra["brackets"] = bounds
            level = part.extra["level"] + 1
            if level < len(STRIDES):
                offsets = {point: _inside(fail, good, STRIDES[level])
                           for point, (fail, good) in bounds.items()}
                out.append(_sweep_part(part.extra["base"], part.extra["latch"],
                                       part.extra["check"], level, offsets, bounds))
        elif kind == "writes":
            out.append(leakage_part(part))
    return out


def brackets(part):
    """{point: (last failing, first passing offset)} after a level of a sweep."""
    base = part.extra["base"]
    vdd, glitch = base["corner"].vdd, base["grid"]["glitch_share"]
    found = measure.rows(part.result, "CHECK", CHECK_FIELDS, part.name) if part.runs else {}
    if part.extra["bounds"] is None:
        return _boundaries(part, found, vdd, glitch)
    return _narrow(part, found, part.extra["bounds"], vdd, glitch)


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


def write_part(base, latch):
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
        runs.append({"kind": "NODES", "label": _when(latch, data, enable, stored),
                     "alter": [_pwl(latch["data"], dp, end), _pwl(latch["enable"], gp, end)]
                              + _stored_loads(latch),
                     "analysis": measure.transient(end),
                     "measures": [f"meas tran n{k} find v(x1.{n}) at={end - 0.01e-9:.6g}"
                                  for k, n in enumerate(nodes)],
                     "fields": tuple(f"n{k}" for k in range(len(nodes)))})
    return Part(f"{base['cell']}/{corner.name}/leakage writes", "writes", runs,
                extra={"cell": base["cell"], "corner": corner.name, "base": base,
                       "latch": latch, "kind": "writes", "nodes": nodes})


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


def leakage_part(write):
    """One DC operating point a state, seeded (.nodeset) with the node voltages of its write."""
    base, latch, nodes = write.extra["base"], write.extra["latch"], write.extra["nodes"]
    found = measure.rows(write.result, "NODES", tuple(f"n{k}" for k in range(len(nodes))),
                         write.name)
    inputs = [latch["data"], latch["enable"]]
    runs, labels = [], []
    for data, enable, stored in _leak_states(latch):
        label = _when(latch, data, enable, stored)
        if len(found.get(label, [])) != 1:
            raise LatchError(f"{write.name}: no single write of {label}")
        seeds = [round(found[label][0][f"n{k}"], 6) for k in range(len(nodes))]
        runs.append(measure.leakage_run(base, inputs, ((latch["data"], data),
                                                       (latch["enable"], enable)),
                                        label, seeds))
        labels.append(label)
    corner = base["corner"]
    return Part(f"{base['cell']}/{corner.name}/leakage", "leakage", runs,
                extra={**write.extra, "kind": "leakage", "states": labels})


def circuit(base, latch):
    """The cell deck's values of a latch: its two inputs, its outputs and the seeded nodes."""
    return measure.circuit(base, [latch["data"], latch["enable"]],
                           [p for p in (latch["q"], latch["qn"]) if p],
                           seeded=internal_nodes(base))


# =============================================================================================
# Writes and leakage as processes of their own (the kit comparison's runs)
# =============================================================================================
def _write_task(render, base, latch, common, extra):
    part = write_part(base, latch)
    part.extra.update(extra, kind="writes")
    return measure.standalone(part, base, common["inputs"], common["outputs"],
                              base["folder"] / "leakage_writes",
                              seeded=internal_nodes(base))


def second_tasks(render, first):
    out = []
    for task in first:
        if task.extra.get("kind") != "writes":
            continue
        write = Part(task.name, "writes", [], extra=task.extra, result=task.result)
        part = leakage_part(write)
        base, latch = task.extra["base"], task.extra["latch"]
        common = _common(base, latch)
        out.append(measure.standalone(part, base, common["inputs"], common["outputs"],
                                      base["folder"] / "leakage", seeded=internal_nodes(base)))
    return out


# =============================================================================================
# Constraint sweeps
# =============================================================================================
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
        elif kind == "sweep" and t.extra["level"] == len(STRIDES) - 1:
            passes = {point: good for point, (_fail, good) in brackets(t).items()}
            if t.extra["check"] == "width":
                widths.update(passes)
            else:
                constraints[t.extra["check"]] = passes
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


def _narrow(task, found, bounds, vdd, glitch):
    """{point: (last failing, first passing offset)} of a level that ran between the bounds
    of the level before it."""
    by_point = _by_point(found, vdd, glitch)
    out = {}
    for point, (fail, good) in bounds.items():
        results = sorted(by_point.get(point, []) + [(fail, False), (good, True)])
        first = min(o for o, ok in results if ok)
        if any(o > first for o, ok in results if not ok):
            raise LatchError(f"{task.name}: at {point} a run fails above the first passing "
                             f"offset {first} ns")
        out[point] = (max(o for o, ok in results if not ok), first)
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
