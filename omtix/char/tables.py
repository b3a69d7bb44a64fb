# ---------------------------------------------------------------------------------------------
# tables.py: a combinational cell's Liberty tables from its runs
# ---------------------------------------------------------------------------------------------
import statistics

from . import measure, tristate


def _larger(caps, found):
    for edge in ("rise", "fall"):
        caps[edge] = max(caps[edge], found[edge])


def cell_tables(cell, spec, inputs, outputs, tasks, corner, grid):
    """The Liberty cell dict of one cell at one corner."""
    caps = {p: {"rise": 0.0, "fall": 0.0} for p in inputs + outputs}
    arcs_out, powers = [], []
    leakage = None
    for t in tasks:
        if t.extra["kind"] == "grid":
            arcs_out += measure.arc_tables(t)
            _larger(caps[t.extra["related"]], measure.input_caps(t))
        elif t.extra["kind"] == "tristate_grid":
            found, groups, related, output = tristate.tables(t, grid, corner)
            arcs_out += found
            powers += groups
            _larger(caps[t.extra["enable"].related], related)
            _larger(caps[t.extra["enable"].pin], output)
        elif t.extra["kind"] == "leakage":
            leakage = measure.leakage_values(t)
    if leakage is None:
        raise measure.MeasureError(f"{cell}/{corner.name}: no leakage run")
    three_state = spec.get("three_state", {})
    pins = []
    for p in inputs:
        rise, fall = caps[p]["rise"], caps[p]["fall"]
        if rise <= 0 or fall <= 0:
            raise measure.MeasureError(f"{cell}/{corner.name}: no capacitance measured on "
                                       f"{p}")
        pins.append({"name": p, "direction": "input", "capacitance": (rise + fall) / 2,
                     "rise_capacitance": rise, "fall_capacitance": fall, "clock": False,
                     "max_transition": grid["max_transition_ns"]})
    for p in outputs:
        pin = {"name": p, "direction": "output", "function": spec["function"][p],
               "max_capacitance": max(grid["load_pf"]),
               "max_transition": grid["max_transition_ns"]}
        if p in three_state:
            rise, fall = caps[p]["rise"], caps[p]["fall"]
            if rise <= 0 or fall <= 0:
                raise measure.MeasureError(f"{cell}/{corner.name}: no driver-off capacitance "
                                           f"measured on {p}")
            pin.update(three_state=three_state[p], capacitance=(rise + fall) / 2,
                       rise_capacitance=rise, fall_capacitance=fall)
        pins.append(pin)
    out = {"name": cell, "area_um2": measure.area(cell), "pins": pins, "latch": None,
           "arcs": arcs_out,
           "constraints": [], "pulse_widths": [], "leakage": leakage,
           "cell_leakage_power": statistics.fmean(s["value"] for s in leakage)}
    if powers:
        out["powers"] = powers
    return out
