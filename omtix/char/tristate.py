# ---------------------------------------------------------------------------------------------
# tristate.py: enable arcs and driver-off capacitance of three-state outputs
# ---------------------------------------------------------------------------------------------
from . import arcs as arcmod
from . import measure
from .ngspice import Part

ENABLE_FIELDS = ("tin1", "tout1", "tlo1", "thi1", "q1", "q2", "qin1", "qin2", "ileak0",
                 "ileak1", "ileak2")
DISABLE_FIELDS = ("tin", "ion", "ioff", "t50", "t80", "t20")
CAP_FIELDS = ("qz1", "qz2")
RELEASE_S = 0.5e-9      # the precharge switch opens, before the first edge at t0
ON_OFF = 100.0          # least ratio of the driver's current before and after it is disabled


class TristateError(measure.MeasureError):
    """A three-state run that can't make a table."""


# =============================================================================================
# Waveforms
# =============================================================================================
def _pwl(source, points):
    flat = " ".join(f"{t:.6g} {v:.6g}" for t, v in points)
    return f"alter @{source}[pwl] = [ {flat} ]"


def _steady(source, value, end):
    return _pwl(source, [(0, value), (end, value)])


def _settings(state, vdd, end):
    return [_steady(f"V{name}", vdd * value, end) for name, value in state]


def hold(pin):
    """The names of an output's own source and of its switch's control source."""
    return f"VHOLD{pin}", f"VCTL{pin}"


# =============================================================================================
# Runs
# =============================================================================================
def _values(base):
    grid, corner = base["grid"], base["corner"]
    return dict(vdd=corner.vdd, t0=grid["t0_ns"] * 1e-9, tw=grid["window_ns"][corner.name] * 1e-9,
                quiet=grid["quiet_ns"] * 1e-9, share=grid["ramp_share"])


def enable_run(base, arc, state, value, slew, load):
    """The related input enables the output at t0, which starts at the other rail, and
    disables it one window later, with the output left floating."""
    v = _values(base)
    vdd, t0, tw = v["vdd"], v["t0"], v["tw"]
    ramp, end = slew / v["share"], t0 + 2 * tw
    if t0 - v["quiet"] <= RELEASE_S:
        raise TristateError(f"the first edge at {t0 * 1e9:g} ns leaves no quiet window after "
                            f"the precharge switch opens at {RELEASE_S * 1e9:g} ns")
    rising = arc.sense == "positive_unate"
    off, on = (0.0, vdd) if rising else (vdd, 0.0)
    related, out = arc.related.lower(), arc.pin.lower()
    half = vdd / 2
    source, control = hold(arc.pin)
    return {
        "kind": "EN", "label": f"{arcmod.condition(state)}:{slew:.6g}:{load:.6g}",
        "alter": _settings(state, vdd, end) + [
            _pwl(f"V{arc.related}", [(0, off), (t0, off), (t0 + ramp, on), (t0 + tw, on),
                                     (t0 + tw + ramp, off), (end, off)]),
            _steady(source, vdd * (1 - value), end),
            _pwl(control, [(0, 1), (RELEASE_S, 1), (RELEASE_S + 1e-11, 0), (end, 0)]),
            f"alter C{arc.pin} = {load:.6g}"],
        "analysis": measure.transient(end),
        "measures": [
            f"meas tran tin1 when v({related})={half} {'rise' if rising else 'fall'}=1",
            f"meas tran tout1 when v({out})={half} cross=1 td={t0:.6g}",
            f"meas tran tlo1 when v({out})={0.2 * vdd} cross=1 td={t0:.6g}",
            f"meas tran thi1 when v({out})={0.8 * vdd} cross=1 td={t0:.6g}",
            f"meas tran q1 integ i(VPWR) from={t0:.6g} to={t0 + tw:.6g}",
            f"meas tran q2 integ i(VPWR) from={t0 + tw:.6g} to={end:.6g}",
            f"meas tran qin1 integ i(V{arc.related}) from={t0:.6g} to={t0 + tw:.6g}",
            f"meas tran qin2 integ i(V{arc.related}) from={t0 + tw:.6g} to={end:.6g}",
            f"meas tran ileak0 avg i(VPWR) from={t0 - v['quiet']:.6g} to={t0:.6g}",
            f"meas tran ileak1 avg i(VPWR) from={t0 + tw - v['quiet']:.6g} to={t0 + tw:.6g}",
            f"meas tran ileak2 avg i(VPWR) from={end - v['quiet']:.6g} to={end:.6g}"],
        "fields": ENABLE_FIELDS}


def disable_run(base, arc, state, value, slew):
    """The driver holds its output against a source at the other rail (the next driver of
    the track) until the related input disables it at t0; the current through that source
    is read."""
    v = _values(base)
    vdd, t0, tw = v["vdd"], v["t0"], v["tw"]
    ramp, end = slew / v["share"], t0 + tw
    rising = arc.sense == "positive_unate"        # the disable arc's sense
    on, off = (0.0, vdd) if rising else (vdd, 0.0)
    related = arc.related.lower()
    source, control = hold(arc.pin)
    return {
        "kind": "DIS", "label": f"{arcmod.condition(state)}:{slew:.6g}",
        "alter": _settings(state, vdd, end) + [
            _pwl(f"V{arc.related}", [(0, on), (t0, on), (t0 + ramp, off), (end, off)]),
            _steady(source, vdd * (1 - value), end),
            _steady(control, 1, end),
            f"alter C{arc.pin} = 1e-18"],
        "analysis": measure.transient(end),
        "measures": [
            f"meas tran tin when v({related})={vdd / 2} {'rise' if rising else 'fall'}=1",
            f"meas tran ion avg i({source}) from={t0 - v['quiet']:.6g} to={t0:.6g}",
            f"meas tran ioff avg i({source}) from={end - v['quiet']:.6g} to={end:.6g}",
            "let i50 = 0.5 * ion", "let i80 = 0.8 * ion", "let i20 = 0.2 * ion",
            f"meas tran t50 when i({source})=$&i50 cross=last td={t0:.6g}",
            f"meas tran t80 when i({source})=$&i80 cross=last td={t0:.6g}",
            f"meas tran t20 when i({source})=$&i20 cross=last td={t0:.6g}"],
        "fields": DISABLE_FIELDS}


def capacitance_run(base, pin, state, slew):
    """The output, its driver off in `state`, ramped up and down by the source through the
    closed switch: the charge of each edge over VDD."""
    v = _values(base)
    vdd, t0, tw = v["vdd"], v["t0"], v["tw"]
    ramp, end = slew / v["share"], t0 + 2 * tw
    source, control = hold(pin)
    return {
        "kind": "ZCAP", "label": arcmod.condition(state),
        "alter": _settings(state, vdd, end) + [
            _pwl(source, [(0, 0), (t0, 0), (t0 + ramp, vdd), (t0 + tw, vdd),
                          (t0 + tw + ramp, 0), (end, 0)]),
            _steady(control, 1, end),
            f"alter C{pin} = 1e-18"],
        "analysis": measure.transient(end),
        "measures": [f"meas tran qz1 integ i({source}) from={t0:.6g} to={t0 + tw:.6g}",
                     f"meas tran qz2 integ i({source}) from={t0 + tw:.6g} to={end:.6g}"],
        "fields": CAP_FIELDS}


def off_states(inputs, floats, pin, allowed):
    """Every legal input state in which `pin` floats."""
    return [s for s in arcmod.states(inputs, allowed) if floats[pin](dict(s))]


# =============================================================================================
# Parts
# =============================================================================================
def _middle(values):
    return values[(len(values) - 1) // 2]


def _edge_keys(value):
    """The edges that a side state gives: its enabling and its disabling edge."""
    return [("three_state_enable", bool(value)), ("three_state_disable", not value)]


def parts(base, inputs, functions, floats, allowed):
    """One part for each three-state output and related input. Where each edge has a single
    side state, the part is the whole grid; otherwise it runs every side state at the middle
    of the grid, and its grid follows (`grid_part`). The first part of an output holds its
    driver-off capacitance runs."""
    grid = base["grid"]
    slew, load = _middle(grid["slew_ns"]) * 1e-9, _middle(grid["load_pf"]) * 1e-12
    found = arcmod.enable_arcs(inputs, functions, floats, allowed)
    out, measured = [], set()
    for enable in (a for a in found if a.kind == "three_state_enable"):
        disable = next(a for a in found if a.kind == "three_state_disable"
                       and (a.pin, a.related) == (enable.pin, enable.related))
        capacitance = enable.pin not in measured
        measured.add(enable.pin)
        extra = {"cell": base["cell"], "corner": base["corner"].name, "enable": enable,
                 "disable": disable, "inputs": inputs, "base": base,
                 "capacitance": capacitance}
        name = f"{base['cell']}/{base['corner'].name}/{enable.related}->{enable.pin} "
        zcap = [capacitance_run(base, enable.pin, state, slew)
                for state in off_states(inputs, floats, enable.pin, allowed)] if capacitance else []
        candidates = {}
        for state, value in enable.states:
            for key in _edge_keys(value):
                candidates.setdefault(key, []).append((arcmod.condition(state), state, value))
        if all(len(c) == 1 for c in candidates.values()):
            chosen = {key: c[0] for key, c in candidates.items()}
            out.append(_grid(name + "three-state grid", base, extra, chosen, None, zcap))
            continue
        runs = []
        for state, value in enable.states:
            runs.append(enable_run(base, enable, state, value, slew, load))
            runs.append(disable_run(base, disable, state, value, slew))
        out.append(Part(name + "three-state screen", "tristate_screen", runs + zcap,
                        extra={**extra, "kind": "tristate_screen"}))
    return out


def _grid(name, base, extra, chosen, screen, zcap):
    grid = base["grid"]
    enable, disable = extra["enable"], extra["disable"]
    states = {label: (state, value) for label, state, value in chosen.values()}
    runs = []
    for label, (state, value) in sorted(states.items()):
        for s in grid["slew_ns"]:
            runs += [enable_run(base, enable, state, value, s * 1e-9, c * 1e-12)
                     for c in grid["load_pf"]]
            runs.append(disable_run(base, disable, state, value, s * 1e-9))
    return Part(name, "tristate_grid", runs + zcap,
                extra={**extra, "kind": "tristate_grid", "screen": screen, "chosen": chosen,
                       "capacitance": bool(zcap)})


def grid_part(screen):
    """The whole grid at the slowest screened side state of each edge."""
    chosen = slowest(screen)
    screen.extra["chosen"] = chosen
    return _grid(screen.name.replace(" screen", " grid"), screen.extra["base"], screen.extra,
                 chosen, screen, [])


# =============================================================================================
# Results
# =============================================================================================
def enable_edges(row, vdd, window_s, value, load_f):
    """The enabling and the disabling edge of an enable run: delay and slew (ns) of the
    enabling edge, energy of each edge (pJ), and the related input's charge over each edge as
    capacitance (pF)."""
    leak1 = -(row["ileak0"] + row["ileak1"]) / 2 * vdd * window_s
    leak2 = -(row["ileak1"] + row["ileak2"]) / 2 * vdd * window_s
    enable_energy = -row["q1"] * vdd - leak1 - (load_f * vdd * vdd if value else 0.0)
    return {"delay": (row["tout1"] - row["tin1"]) * 1e9,
            "slew": abs(row["thi1"] - row["tlo1"]) * 1e9,
            "enable_energy": enable_energy * 1e12,
            "disable_energy": (-row["q2"] * vdd - leak2) * 1e12,
            "enable_cap": abs(row["qin1"]) / vdd * 1e12,
            "disable_cap": abs(row["qin2"]) / vdd * 1e12}


def disable_edge(row, where):
    """Delay from the related input's 50 % point to the driver's current at half its value
    before the edge, and the current's 80 to 20 % time (ns)."""
    if abs(row["ion"]) <= ON_OFF * abs(row["ioff"]):
        raise TristateError(f"{where}: the driver's current fell from {row['ion']:.3g} A to "
                            f"{row['ioff']:.3g} A, not by a factor of {ON_OFF:g}")
    if not row["t80"] <= row["t50"] <= row["t20"]:
        raise TristateError(f"{where}: the driver's current did not fall through 80, 50 and "
                            f"20 % of its value in that order")
    return {"delay": (row["t50"] - row["tin"]) * 1e9, "slew": (row["t20"] - row["t80"]) * 1e9}


def _one(found, kind, label, where):
    if len(found.get(label, [])) != 1:
        raise TristateError(f"{where}: no single {kind} result for {label}")
    return found[label][0]


def _results(task):
    """{kind: rows} of a task's output; a screen that holds capacitance runs must give them."""
    out = {"EN": measure.rows(task.result, "EN", ENABLE_FIELDS, task.name),
           "DIS": measure.rows(task.result, "DIS", DISABLE_FIELDS, task.name), "ZCAP": {}}
    if task.extra.get("capacitance"):
        out["ZCAP"] = measure.rows(task.result, "ZCAP", CAP_FIELDS, task.name)
    return out


def slowest(task):
    """{(timing type, output rises): (label, state, value)} of the side state with the greatest
    delay at the middle of the grid for each edge. An enable edge rises where the output's
    value is 1; a disable edge "rises" from 0 to Z, as Liberty counts it."""
    base = task.extra["base"]
    grid, vdd = base["grid"], base["corner"].vdd
    window = grid["window_ns"][base["corner"].name] * 1e-9
    slew, load = _middle(grid["slew_ns"]), _middle(grid["load_pf"])
    found = _results(task)
    worst = {}
    for state, value in task.extra["enable"].states:
        label = arcmod.condition(state)
        row = _one(found["EN"], "enable", f"{label}:{slew * 1e-9:.6g}:{load * 1e-12:.6g}",
                   task.name)
        on = enable_edges(row, vdd, window, value, load * 1e-12)
        off = disable_edge(_one(found["DIS"], "disable", f"{label}:{slew * 1e-9:.6g}",
                                task.name), f"{task.name}, {label}")
        for key, delay in ((("three_state_enable", bool(value)), on["delay"]),
                           (("three_state_disable", not value), off["delay"])):
            if key not in worst or delay > worst[key][0]:
                worst[key] = (delay, label, state, value)
    missing = [key for key in ((t, r) for t in ("three_state_enable", "three_state_disable")
                               for r in (True, False)) if key not in worst]
    if missing:
        edges = ", ".join(f"{kind} {'rise' if rises else 'fall'}" for kind, rises in missing)
        raise TristateError(f"{task.name}: no side state gives the output's {edges}")
    return {key: (label, state, value) for key, (_d, label, state, value) in worst.items()}


def tables(task, grid, corner):
    """The Liberty arcs, internal_power groups and related-pin capacitance of one grid task,
    and the output's driver-off capacitance from its screen."""
    screen = task.extra["screen"] or task
    vdd = corner.vdd
    window = grid["window_ns"][corner.name] * 1e-9
    found = _results(task)
    enable, disable = task.extra["enable"], task.extra["disable"]
    chosen = task.extra["chosen"]

    def table(kind, label, value, key):
        rows = []
        for s in grid["slew_ns"]:
            line = []
            for c in grid["load_pf"]:
                if kind == "EN":
                    row = _one(found["EN"], "enable", f"{label}:{s * 1e-9:.6g}:{c * 1e-12:.6g}",
                               task.name)
                    line.append(enable_edges(row, vdd, window, value, c * 1e-12)[key])
                else:
                    # the driver's current is read with the output held, so the load has no
                    # part in it and each column repeats the slew's value
                    row = _one(found["DIS"], "disable", f"{label}:{s * 1e-9:.6g}", task.name)
                    line.append(disable_edge(row, f"{task.name}, {label}")[key])
            rows.append(line)
        return rows

    arcs_out = []
    for arc, kind in ((enable, "EN"), (disable, "DIS")):
        entry = {"pin": arc.pin, "related_pin": arc.related, "timing_sense": arc.sense,
                 "timing_type": arc.kind, "states": {}}
        for rises, prefix in ((True, "rise"), (False, "fall")):
            label, _state, value = chosen[arc.kind, rises]
            entry[f"cell_{prefix}"] = table(kind, label, value, "delay")
            entry[f"{prefix}_transition"] = table(kind, label, value, "slew")
            entry["states"][prefix] = label
        arcs_out.append(entry)

    # one internal_power group a side state: its enabling and its disabling edge
    powers = []
    for label, _state, value in sorted({v for v in chosen.values()}, key=lambda v: v[0]):
        on = table("EN", label, value, "enable_energy")
        off = table("EN", label, value, "disable_energy")
        rise, fall = (on, off) if value else (off, on)
        powers.append({"pin": enable.pin, "related_pin": enable.related, "when": label,
                       "rise_power": rise, "fall_power": fall})

    # the related input's capacitance at every side state of the screen
    related = {"rise": 0.0, "fall": 0.0}
    enabling, disabling = (("rise", "fall") if enable.sense == "positive_unate"
                           else ("fall", "rise"))
    screen_found = _results(screen)
    slew, load = _middle(grid["slew_ns"]), _middle(grid["load_pf"])
    for state, value in enable.states:
        label = arcmod.condition(state)
        row = _one(screen_found["EN"], "enable",
                   f"{label}:{slew * 1e-9:.6g}:{load * 1e-12:.6g}", screen.name)
        e = enable_edges(row, vdd, window, value, load * 1e-12)
        related[enabling] = max(related[enabling], e["enable_cap"])
        related[disabling] = max(related[disabling], e["disable_cap"])

    output = {"rise": 0.0, "fall": 0.0}
    for values in screen_found["ZCAP"].values():
        output["rise"] = max(output["rise"], abs(values[0]["qz1"]) / vdd * 1e12)
        output["fall"] = max(output["fall"], abs(values[0]["qz2"]) / vdd * 1e12)
    return arcs_out, powers, related, output
