# ---------------------------------------------------------------------------------------------
# measure.py: decks of each run and the tables from their output
# ---------------------------------------------------------------------------------------------
from .. import tech
from . import arcs as arcmod
from .ngspice import Part, Task, deck

RAILS = ("VPWR", "VGND", "VPB", "VNB")
LEAKAGE_GMIN = 1e-15

# ngspice's default CHGTOL (1e-14 C) exceeds the whole charge swing of a 1 fF node, which
# leaves the truncation error unchecked. With these tolerances the steps follow the edges; a
# rising output's energy, a small difference of the supply's charge and the load's C V^2,
# needs the tighter RELTOL.
RELTOL = 1e-4
TRTOL = 1
CHGTOL = 1e-17
MAX_STEP = 0.1e-9
ROW_FIELDS = ("tin1", "tout1", "tlo1", "thi1", "tin2", "tout2", "tlo2", "thi2", "q1", "q2",
              "qin1", "qin2", "ileak0", "ileak1", "ileak2")


class MeasureError(Exception):
    """ngspice output that can't make a table: a failed measure, a missing or garbled line."""


# =============================================================================================
# Output of ngspice
# =============================================================================================
def _number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise MeasureError(f"{where}: {text!r} is not a number (a measure failed)") from None
    if value != value:
        raise MeasureError(f"{where}: NaN")
    return value


def rows(text, kind, fields, where):
    """Lines `KIND label field...` of ngspice's output as {label: [dict, ...]}; the output
    must end with DONE."""
    if "\nDONE" not in "\n" + text:
        raise MeasureError(f"{where}: ngspice stopped before the end of the deck")
    out = {}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] != kind:
            continue
        if len(words) != 2 + len(fields):
            raise MeasureError(f"{where}: {len(words) - 2} values in {line!r}, "
                               f"{len(fields)} expected")
        values = {f: _number(w, f"{where}, {words[1]} {f}") for f, w in zip(fields, words[2:])}
        out.setdefault(words[1], []).append(values)
    if not out:
        raise MeasureError(f"{where}: no {kind} line in ngspice's output")
    return out


# =============================================================================================
# One edge of one run
# =============================================================================================
def edges(row, vdd, window_s, rising_first):
    """The two output edges of a run as dicts of delay and slew (ns) and energy (pJ), and the
    input charge of each input edge as capacitance (pF)."""
    out = []
    for k, (tin, tout, tlo, thi, q, qin, before, after) in enumerate((
            (row["tin1"], row["tout1"], row["tlo1"], row["thi1"], row["q1"], row["qin1"],
             row["ileak0"], row["ileak1"]),
            (row["tin2"], row["tout2"], row["tlo2"], row["thi2"], row["q2"], row["qin2"],
             row["ileak1"], row["ileak2"])), start=1):
        output_rises = rising_first if k == 1 else not rising_first
        leak = -(before + after) / 2 * vdd * window_s
        energy = -q * vdd - leak
        if output_rises:
            energy -= row["cload"] * vdd * vdd
        out.append({"output_rises": output_rises, "delay": (tout - tin) * 1e9,
                    "slew": abs(thi - tlo) * 1e9, "energy": energy * 1e12,
                    "cap": abs(qin) / vdd * 1e12})
    return out


# =============================================================================================
# Runs
# =============================================================================================
def _pwl(name, points):
    flat = " ".join(f"{t:.6g} {v:.6g}" for t, v in points)
    return f"alter @{name}[pwl] = [ {flat} ]"


def steady(name, value, end):
    """A source held at one value for the whole run."""
    return _pwl(name, [(0, value), (end, value)])


def transient(end):
    """The analysis line of a transient that ends at `end` (s). Its steps are set by the
    truncation error (TRTOL, CHGTOL), so they are short on every edge and long where nothing
    moves, up to MAX_STEP; each measurement window's ends are time points of the run."""
    return f"tran {MAX_STEP:.6g} {end:.6g}"


def _middle(values):
    return values[(len(values) - 1) // 2]


def arc_run(base, related, output, state, slew, load, label):
    """The related input ramped up at t0 and down one window later, the side inputs held at
    `state`, the table's load on the output: one transient gives both output edges."""
    grid, corner = base["grid"], base["corner"]
    vdd = corner.vdd
    t0, tw = grid["t0_ns"] * 1e-9, grid["window_ns"][corner.name] * 1e-9
    quiet, ramp = grid["quiet_ns"] * 1e-9, slew / grid["ramp_share"]
    end = t0 + 2 * tw
    rel, out = related.lower(), output.lower()
    half, low, high = vdd / 2, 0.2 * vdd, 0.8 * vdd
    alter = [steady(f"V{name}", value * vdd, end) for name, value in state]
    alter += [_pwl(f"V{related}", [(0, 0), (t0, 0), (t0 + ramp, vdd), (t0 + tw, vdd),
                                   (t0 + tw + ramp, 0), (end, 0)]),
              f"alter C{output} = {load:.6g}"]
    return {
        "kind": "ROW", "label": label, "values": [repr(slew), repr(load)], "alter": alter,
        "analysis": transient(end),
        "measures": [
            f"meas tran tin1 when v({rel})={half} rise=1",
            f"meas tran tin2 when v({rel})={half} fall=1",
            f"meas tran tout1 when v({out})={half} cross=1 td={t0:.6g}",
            f"meas tran tout2 when v({out})={half} cross=1 td={t0 + tw:.6g}",
            f"meas tran tlo1 when v({out})={low} cross=1 td={t0:.6g}",
            f"meas tran thi1 when v({out})={high} cross=1 td={t0:.6g}",
            f"meas tran tlo2 when v({out})={low} cross=1 td={t0 + tw:.6g}",
            f"meas tran thi2 when v({out})={high} cross=1 td={t0 + tw:.6g}",
            f"meas tran q1 integ i(VPWR) from={t0:.6g} to={t0 + tw:.6g}",
            f"meas tran q2 integ i(VPWR) from={t0 + tw:.6g} to={end:.6g}",
            f"meas tran qin1 integ i(V{related}) from={t0:.6g} to={t0 + tw:.6g}",
            f"meas tran qin2 integ i(V{related}) from={t0 + tw:.6g} to={end:.6g}",
            f"meas tran ileak0 avg i(VPWR) from={t0 - quiet:.6g} to={t0:.6g}",
            f"meas tran ileak1 avg i(VPWR) from={t0 + tw - quiet:.6g} to={t0 + tw:.6g}",
            f"meas tran ileak2 avg i(VPWR) from={end - quiet:.6g} to={end:.6g}"],
        "fields": ROW_FIELDS}


def grid_points(grid):
    return [(s * 1e-9, c * 1e-12) for s in grid["slew_ns"] for c in grid["load_pf"]]


def middle_point(grid):
    return [(_middle(grid["slew_ns"]) * 1e-9, _middle(grid["load_pf"]) * 1e-12)]


def _arc_runs(base, related, output, labelled, points):
    return [arc_run(base, related, output, state, slew, load, label)
            for label, state in labelled for slew, load in points]


# =============================================================================================
# Combinational cells
# =============================================================================================
def arc_parts(base, inputs, functions):
    """One part per related pin and output. Where each of its arcs has a single side state,
    the part is the whole grid at it; otherwise it screens every side state at the middle grid
    point, and its grid follows (`grid_part`)."""
    grid = base["grid"]
    found = arcmod.combinational(inputs, functions, base.get("allowed"), base.get("floats"),
                                 base.get("enables"))
    parts = []
    for related in inputs:
        for output in [o for o in functions if any(a.related == related and a.pin == o
                                                    for a in found)]:
            mine = [a for a in found if a.related == related and a.pin == output]
            labels = {f"{a.sense}:{arcmod.condition(s)}": (a, s) for a in mine for s in a.states}
            side = [i for i in inputs if i != related]
            extra = {"cell": base["cell"], "corner": base["corner"].name, "related": related,
                     "output": output, "labels": labels, "side": side, "base": base}
            name = f"{base['cell']}/{base['corner'].name}/{related}->{output}"
            if all(len(a.states) == 1 for a in mine):
                chosen = {(a.sense, rises): (f"{a.sense}:{arcmod.condition(a.states[0])}",
                                             a.states[0])
                          for a in mine for rises in (True, False)}
                parts.append(_grid(name, base, extra, chosen, screen=None))
            else:
                runs = _arc_runs(base, related, output,
                                 [(label, state) for label, (_a, state) in labels.items()],
                                 middle_point(grid))
                parts.append(Part(f"{name} screen", "screen", runs,
                                  extra={**extra, "kind": "screen"}))
    return parts


def _slowest(task):
    """{(arc sense, output rises): (label, state)} of the slowest side state of each edge."""
    base = task.extra["base"]
    vdd = base["corner"].vdd
    window = base["grid"]["window_ns"][base["corner"].name] * 1e-9
    found = rows(task.result, "ROW", ("slew", "cload") + ROW_FIELDS, task.name)
    worst = {}
    caps = {"rise": 0.0, "fall": 0.0}
    for label, (a, state) in task.extra["labels"].items():
        if label not in found:
            raise MeasureError(f"{task.name}: no result for side state {label}")
        row = found[label][0]
        for k, e in enumerate(edges(row, vdd, window, a.sense == "positive_unate")):
            key = (a.sense, e["output_rises"])
            if key not in worst or e["delay"] > worst[key][0]:
                worst[key] = (e["delay"], label, state)
            edge = "rise" if k == 0 else "fall"
            caps[edge] = max(caps[edge], e["cap"])
    task.extra["caps"] = caps
    return {key: (label, state) for key, (_d, label, state) in worst.items()}


def _grid(name, base, extra, chosen, screen):
    labelled, seen = [], set()
    for (_sense, _rises), (label, state) in sorted(chosen.items()):
        if label not in seen:
            seen.add(label)
            labelled.append((label, state))
    runs = _arc_runs(base, extra["related"], extra["output"], labelled,
                     grid_points(base["grid"]))
    return Part(f"{name} grid", "grid", runs,
                extra={**extra, "kind": "grid", "chosen": chosen, "screen": screen})


def grid_part(screen):
    """The whole grid at the slowest screened side state of each edge."""
    chosen = _slowest(screen)
    screen.extra["chosen"] = chosen
    return _grid(screen.name.removesuffix(" screen"), screen.extra["base"], screen.extra,
                 chosen, screen)


def input_caps(task):
    """{rise, fall} pF: the related input's largest charge over VDD at the middle grid point,
    from the screen, or from the grid where no screen ran."""
    screen = task.extra.get("screen")
    if screen is not None:
        return screen.extra["caps"]
    base = task.extra["base"]
    grid, corner = base["grid"], base["corner"]
    window = grid["window_ns"][corner.name] * 1e-9
    found = rows(task.result, "ROW", ("slew", "cload") + ROW_FIELDS, task.name)
    caps = {"rise": 0.0, "fall": 0.0}
    for label, state in {v for v in task.extra["chosen"].values()}:
        a = task.extra["labels"][label][0]
        row = _point(found, label, *middle_point(grid)[0], task.name)
        for edge, e in zip(("rise", "fall"), edges(row, corner.vdd, window,
                                                   a.sense == "positive_unate")):
            caps[edge] = max(caps[edge], e["cap"])
    return caps


def _point(found, label, slew, load, name):
    match = [r for r in found.get(label, [])
             if abs(r["slew"] - slew) < 1e-15 and abs(r["cload"] - load) < 1e-18]
    if len(match) != 1:
        raise MeasureError(f"{name}: no single result for {label} at slew {slew * 1e9:g} ns, "
                           f"load {load * 1e12:g} pF")
    return match[0]


def _table(found, label, rises, grid, vdd, window, positive, key, name):
    out = []
    for s in grid["slew_ns"]:
        line = []
        for c in grid["load_pf"]:
            row = _point(found, label, s * 1e-9, c * 1e-12, name)
            e = [e for e in edges(row, vdd, window, positive) if e["output_rises"] == rises]
            line.append(e[0][key])
        out.append(line)
    return out


def arc_tables(task):
    """Liberty arcs of one grid task."""
    base = task.extra["base"]
    grid, corner = base["grid"], base["corner"]
    window = grid["window_ns"][corner.name] * 1e-9
    found = rows(task.result, "ROW", ("slew", "cload") + ROW_FIELDS, task.name)
    out = []
    for sense in ("positive_unate", "negative_unate"):
        chosen = {rises: v for (s, rises), v in task.extra["chosen"].items() if s == sense}
        if not chosen:
            continue
        positive = sense == "positive_unate"
        tables = {}
        for rises, prefix in ((True, "rise"), (False, "fall")):
            label = chosen[rises][0]
            for key, name in (("delay", f"cell_{prefix}"), ("slew", f"{prefix}_transition"),
                              ("energy", f"{prefix}_power")):
                tables[name] = _table(found, label, rises, grid, corner.vdd, window, positive,
                                      key, task.name)
        entry = {"pin": task.extra["output"], "related_pin": task.extra["related"],
                 "timing_sense": sense, "timing_type": "combinational",
                 "states": {"rise": chosen[True][0].split(":", 1)[1],
                            "fall": chosen[False][0].split(":", 1)[1]}, **tables}
        # a latch's data arcs are chosen without a screen, and have no when
        labels = task.extra.get("labels", {})
        if chosen[True][0] in labels and labels[chosen[True][0]][0].when:
            entry["when"] = labels[chosen[True][0]][0].when
        out.append(entry)
    return out


# =============================================================================================
# Leakage
# =============================================================================================
def leakage_run(base, inputs, setting, label, seeds=()):
    """A DC operating point with the inputs held at `setting`; the power that the supplies
    and the high inputs give. Seeds (`.nodeset`) are set before the circuit is parsed again,
    and gmin after it, so that the seeds take effect and no reset undoes gmin."""
    vdd = base["corner"].vdd
    values = dict(setting)
    alter = [f"alterparam seed_{k}={value}" for k, value in enumerate(seeds)]
    if seeds:
        alter.append("reset")
    alter.append(f"option gmin={LEAKAGE_GMIN}")
    alter += [steady(f"V{name}", values[name] * vdd, 1.0) for name in inputs]
    sources = ["vpwr#branch", "vpb#branch"] + [f"v{name.lower()}#branch" for name in inputs
                                               if values[name]]
    return {"kind": "LEAK", "label": label, "alter": alter, "analysis": "op",
            "measures": [f"let pleak = -({' + '.join(sources)}) * {vdd}"],
            "fields": ("pleak",)}


def leakage_part(base, inputs):
    """Every legal input state of a combinational cell."""
    states = arcmod.states(inputs, base.get("allowed"))
    runs = [leakage_run(base, inputs, s, arcmod.condition(s)) for s in states]
    return Part(f"{base['cell']}/{base['corner'].name}/leakage", "leakage", runs,
                extra={"cell": base["cell"], "corner": base["corner"].name, "kind": "leakage",
                       "states": [arcmod.condition(s) for s in states]})


def circuit(base, inputs, outputs, floating=(), seeded=()):
    """The values of the cell deck that every part of one process shares."""
    return dict(cell=base["cell"], corner=base["corner"], netlist=base["netlist"],
                ports=[p.lower() for p in base["ports"]], models=base["models"],
                inputs=list(inputs), outputs=list(outputs), floating=list(floating),
                seeded=list(seeded), reltol=RELTOL, trtol=TRTOL, chgtol=CHGTOL)


def standalone(part, base, inputs, outputs, folder, floating=(), seeded=()):
    """A part as a process of its own, with untagged output."""
    text = deck(circuit(base, inputs, outputs, floating, seeded), [part], part.name,
                tags=False)
    return Task(part.name, folder, text, extra=part.extra)


def leakage_tasks(render, base, inputs, latch):
    """The leakage states of a combinational cell as a process of its own (the kit
    comparison's runs)."""
    if latch:
        return []
    part = leakage_part(base, inputs)
    outputs = [p for p in base["ports"] if p not in inputs and p not in RAILS]
    return [standalone(part, base, inputs, outputs, base["folder"] / "leakage")]


def leakage_values(task):
    """[{when, value nW}] in state order; each state must have one value."""
    found = rows(task.result, "LEAK", ("power",), task.name)
    out = []
    for label in task.extra["states"]:
        if len(found.get(label, [])) != 1:
            raise MeasureError(f"{task.name}: no single leakage for {label}")
        out.append({"when": label, "value": found[label][0]["power"] * 1e9})
    return out


def extremes(leakage):
    """(least, greatest) leakage state; unequal values are named by their own state."""
    if not leakage:
        raise MeasureError("no leakage state to compare")
    least = min(leakage, key=lambda s: s["value"])
    greatest = max(leakage, key=lambda s: s["value"])
    return least, greatest


# =============================================================================================
# Cells
# =============================================================================================
def area(cell):
    """Cell area from its committed LEF's SIZE, in um2."""
    path = tech.ROOT / "lef" / f"{cell}.lef"
    for line in path.read_text().splitlines():
        words = line.replace(";", " ").split()
        if words[:1] == ["SIZE"] and len(words) >= 4 and words[2] == "BY":
            return round(float(words[1]) * float(words[3]), 6)
    raise MeasureError(f"{path} has no SIZE")
