# ---------------------------------------------------------------------------------------------
# bench.py: operations, figures and the gain rule
# ---------------------------------------------------------------------------------------------
import math
import statistics
from dataclasses import dataclass, field

from ..char import measure

DRIVER = "sky130_fd_sc_hd__buf_1"
CORNER = "tt"
RAMP_NS = 0.1           # the driver's input ramp, 0 to 100 %
STEP_NS = 0.005         # largest transient step
SUPPLIES = ("VPWR", "VPB", "VDRV")
COMMAND = "omtix compare"


class CompareError(Exception):
    """A run that failed, a figure that is missing or garbled, or a cell without a bench."""


# =============================================================================================
# The operation of each central cell
# =============================================================================================
@dataclass(frozen=True)
class Setup:
    """How one part of an operation of a cell and of its counterpart is run: `edge` moves the
    output once each way from the first driven pin; `write` stores each value in turn (data,
    then an enable pulse). `label` names the part where an operation has several."""
    kind: str
    output: str
    driven: tuple
    held: dict
    kit_held: dict
    track_driver: bool = False
    open_pins: tuple = ()
    kit_latch: dict = field(default_factory=dict)
    label: str = ""


# A LUT mux's operation is one edge each way on every LUT input in turn, so that the tree's
# order does not pick the figure.
SETUPS = {
    "cfg_latch_1": (Setup("write", "Q", ("GATE", "D"), {}, {}, open_pins=("Q_N",),
                          kit_latch={"q": "Q", "data": "D", "enable": "GATE", "qn": None}),),
    "lutmux4_1": (Setup("edge", "X", ("S0",), {"A0": 0, "A1": 1, "A2": 0, "A3": 1, "S1": 0},
                        {"A0": 0, "A1": 1, "A2": 0, "A3": 1, "S1": 0}, label="s0"),
                  Setup("edge", "X", ("S1",), {"A0": 0, "A1": 0, "A2": 1, "A3": 1, "S0": 0},
                        {"A0": 0, "A1": 0, "A2": 1, "A3": 1, "S0": 0}, label="s1")),
    "sbmux4_1": (Setup("edge", "X", ("A0",),
                       {"A1": 0, "A2": 0, "A3": 0, "S0": 1, "S1": 0, "S2": 0, "S3": 0},
                       {"A1": 0, "A2": 0, "A3": 0, "S0": 0, "S1": 0}),),
    "sbtbuf_2": (Setup("edge", "Z", ("A",), {"TE_B": 0}, {"TE_B": 0}, track_driver=True),),
}

# Edge timing in ns
EDGE_AT = (3.0, 8.0)
EDGE_WINDOWS = ((2.0, 7.0), (7.0, 12.0))

# Write timing in ns. The first GATE pulse stores 0 before the two writes that are measured.
GATE_AT = (1.0, 7.5, 13.5)
GATE_HIGH_NS = 2.0
DATA_AT = (6.0, 12.0)
WRITE_WINDOWS = ((5.0, 11.0), (11.0, 17.0))


def load_ff(cell, setup):
    if setup.track_driver:
        return 20.0
    if cell.endswith("_1"):
        return 5.0
    if cell.endswith("_2"):
        return 10.0
    raise CompareError(f"{cell}: no operating point for its drive strength")


def _ramp(points, at, rising, vdd):
    start, end = (0.0, vdd) if rising else (vdd, 0.0)
    points += [(at * 1e-9, start), ((at + RAMP_NS) * 1e-9, end)]


def _labelled(setup, label):
    return f"{setup.label}_{label}" if setup.label else label


def operation_labels(setups):
    """The operation labels that the setups of one cell give, in order."""
    kinds = {"edge": ("rise", "fall"), "write": ("write1", "write0")}
    out = []
    for setup in setups:
        if setup.kind not in kinds:
            raise CompareError(f"unknown setup kind {setup.kind!r}")
        out += [_labelled(setup, label) for label in kinds[setup.kind]]
    return out


def waveforms(setup, vdd):
    """(driven [(pin, PWL points)], operations) of a setup."""
    if setup.kind == "edge":
        points = [(0.0, 0.0)]
        _ramp(points, EDGE_AT[0], True, vdd)
        _ramp(points, EDGE_AT[1], False, vdd)
        trigger = setup.driven[0]
        operations = [{"label": _labelled(setup, label), "trigger": trigger,
                       "trigger_edge": edge, "output_edge": edge, "start": start * 1e-9,
                       "end": end * 1e-9}
                      for label, edge, (start, end) in
                      (("rise", "rise", EDGE_WINDOWS[0]), ("fall", "fall", EDGE_WINDOWS[1]))]
        return [(trigger, points)], operations, EDGE_WINDOWS[-1][1]
    if setup.kind == "write":
        enable, data = setup.driven
        gate = [(0.0, 0.0)]
        for at in GATE_AT:
            _ramp(gate, at, True, vdd)
            _ramp(gate, at + GATE_HIGH_NS, False, vdd)
        datum = [(0.0, 0.0)]
        _ramp(datum, DATA_AT[0], True, vdd)
        _ramp(datum, DATA_AT[1], False, vdd)
        operations = [{"label": _labelled(setup, label), "trigger": enable,
                       "trigger_edge": "rise", "output_edge": edge, "start": start * 1e-9,
                       "end": end * 1e-9}
                      for label, edge, (start, end) in
                      (("write1", "rise", WRITE_WINDOWS[0]),
                       ("write0", "fall", WRITE_WINDOWS[1]))]
        return [(enable, gate), (data, datum)], operations, WRITE_WINDOWS[-1][1]
    raise CompareError(f"unknown setup kind {setup.kind!r}")


# =============================================================================================
# Figures from ngspice's output
# =============================================================================================
def energy_fj(charges, vdd):
    """Energy (fJ) that sources at vdd gave, from the integrals of their currents (C); ngspice
    counts a source's current into its positive node, so a supply that gives charge reads
    negative."""
    return -sum(charges) * vdd * 1e15


def operation_figures(text, sources, vdd, where):
    """{label: {delay_ns, energy_fj, cell_fj, driver_fj, held_fj}} of one operation run."""
    fields = ("tin", "tout") + tuple(f"q_{s.lower()}" for s in sources)
    found = measure.rows(text, "OP", fields, where)
    out = {}
    for label, values in found.items():
        if len(values) != 1:
            raise CompareError(f"{where}: {len(values)} lines for operation {label}")
        row = values[0]
        delay = (row["tout"] - row["tin"]) * 1e9
        if delay <= 0:
            raise CompareError(f"{where}: operation {label} has a delay of {delay:.4g} ns")
        part = {"cell": [], "driver": [], "held": []}
        for s in sources:
            group = "cell" if s in ("VPWR", "VPB") else "driver" if s == "VDRV" else "held"
            part[group].append(row[f"q_{s.lower()}"])
        parts = {f"{g}_fj": energy_fj(q, vdd) for g, q in part.items()}
        out[label] = {"delay_ns": delay, "energy_fj": sum(parts.values()), **parts}
    return out


def summarise(operations, labels):
    """Delay (the slowest operation) and energy per operation (the mean of the operations) over
    exactly the operations `labels` names."""
    if not labels:
        raise CompareError("no operation to summarise")
    missing = [label for label in labels if label not in operations]
    if missing:
        raise CompareError(f"no figures for operation {', '.join(missing)}")
    extra = sorted(set(operations) - set(labels))
    if extra:
        raise CompareError(f"figures of an unknown operation {', '.join(extra)}")
    return (max(operations[label]["delay_ns"] for label in labels),
            statistics.fmean(operations[label]["energy_fj"] for label in labels))


# =============================================================================================
# The gain rule and the share
# =============================================================================================
def _figure(figures, key, name):
    value = figures.get(key) if isinstance(figures, dict) else None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise CompareError(f"{name}: {key} is missing or not a number ({value!r})")
    return float(value)


def gains(own, kit, name="cell"):
    """True when the cell's energy per operation is below its counterpart's and its delay is no
    greater."""
    energy, kit_energy = _figure(own, "energy_fj", name), _figure(kit, "energy_fj", name)
    delay, kit_delay = _figure(own, "delay_ns", name), _figure(kit, "delay_ns", name)
    return energy < kit_energy and delay <= kit_delay


def share_pct(verdicts):
    if not verdicts:
        raise CompareError("no cell to compare")
    return 100.0 * sum(1 for v in verdicts if v) / len(verdicts)


def misses(figures):
    """One line for each cell that does not gain, with its figures beside its counterpart's."""
    lines = []
    for p in figures["pairs"]:
        if p["gain"]:
            continue
        own, kit = p["own"], p["kit"]
        lines.append(f"miss: {p['cell']} against {kit['name'].removeprefix('sky130_fd_sc_hd__')}"
                     f" at {p['load_ff']:g} fF, energy {own['energy_fj']:.2f} fJ against "
                     f"{kit['energy_fj']:.2f} fJ, delay {own['delay_ns'] * 1e3:.1f} ps against "
                     f"{kit['delay_ns'] * 1e3:.1f} ps")
    return lines
