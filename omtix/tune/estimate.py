# ---------------------------------------------------------------------------------------------
# estimate.py: wiring, diffusion and area of a schematic candidate
# ---------------------------------------------------------------------------------------------
import statistics
import tomllib
from dataclasses import dataclass
from pathlib import Path

from .. import tech
from ..place import model as placemodel

RULE = tech.ROOT / "benches" / "tune" / "estimate.toml"
RAILS = ("VGND", "VPWR")
BODIES = ("VNB", "VPB")


class EstimateError(Exception):
    """An estimate file that can't be read, or a netlist that the estimate can't take."""


@dataclass(frozen=True)
class Rule:
    wire_af: float          # each device terminal on a signal net, to ground
    series_af: float        # a net of two abutted diffusion terminals, no wire
    coupling_af: float      # a device's gate net to each of its signal terminals' nets
    energy_share: float     # the estimate's tolerance against the extracted netlist
    delay_share: float


def load_rule(path=RULE):
    path = Path(path)
    try:
        with open(path, "rb") as f:
            raw = tomllib.load(f)
    except (OSError, tomllib.TOMLDecodeError) as exc:
        raise EstimateError(f"can't read the estimate rule {path}: {exc}") from None
    try:
        values = [float(raw["wiring"]["wire_af_per_terminal"]),
                  float(raw["wiring"]["series_node_af"]),
                  float(raw["wiring"]["gate_coupling_af"]),
                  float(raw["tolerance"]["energy_share"]),
                  float(raw["tolerance"]["delay_share"])]
    except (KeyError, TypeError, ValueError) as exc:
        raise EstimateError(f"{path} lacks or garbles {exc}") from None
    if any(v <= 0 for v in values):
        raise EstimateError(f"{path}: every value of the rule must be positive")
    return Rule(*values)


# =============================================================================================
# Rows and trails
# =============================================================================================
def _trails(devices):
    """Least number of diffusion trails that cover devices of one row, width and model."""
    pieces = [placemodel.PDevice(k, d.name, d.row, d.gate, d.drain, d.source, d.w_nm, d.vt,
                                 d.model, d.l_nm) for k, d in enumerate(devices)]
    return placemodel._least_trails(pieces)


def groups(cell):
    """{(row, w_nm, model): [devices]}: devices that may abut, being one width and model."""
    out = {}
    for d in cell.devices:
        out.setdefault((d.row, d.w_nm, d.model), []).append(d)
    return out


def series_nets(cell):
    """Signal nets made of exactly two diffusion terminals of one row and width, which the
    style draws as one shared contact without a wire."""
    terminals, gated = {}, set()
    for d in cell.devices:
        gated.add(d.gate)
        for net in (d.drain, d.source):
            terminals.setdefault(net, []).append(d)
    out = set()
    for net, devs in terminals.items():
        if net in RAILS or net in cell.ports or net in gated or len(devs) != 2:
            continue
        a, b = devs
        if a is not b and (a.row, a.w_nm, a.model) == (b.row, b.w_nm, b.model):
            out.add(net)
    return out


# =============================================================================================
# Parasitics
# =============================================================================================
def diffusion(cell, template):
    """{device name: (area um2, perimeter um)} of each source and drain terminal. A group of D
    devices in T trails has 2T end terminals and 2(D - T) shared ones, and each terminal takes
    the group's mean."""
    site = template["grid"]["site_nm"] / 1000
    gate = template["device"]["gate_length_nm"] / 1000
    beyond = template["device"]["contact_to_diff_end_nm"] / 1000
    end = site / 2 - gate / 2 + beyond
    shared = site - gate
    out = {}
    for (_row, w_nm, _model), devs in groups(cell).items():
        w = w_nm / 1000
        count, trails = len(devs), _trails(devs)
        ends = trails / count
        area = w * (end * ends + shared / 2 * (1 - ends))
        perimeter = 2 * (end + w) * ends + (shared + w) * (1 - ends)
        for d in devs:
            out[d.name] = (area, perimeter)
    return out


def _signal(net):
    return net not in RAILS and net not in BODIES


def terminals(cell):
    """{net: device terminals on it, gates and diffusion} of every signal net."""
    count = {}
    for d in cell.devices:
        for net in (d.drain, d.gate, d.source):
            if _signal(net):
                count[net] = count.get(net, 0) + 1
    return count


def gate_pairs(cell):
    """{(net, net): count} of each device's gate net beside its own signal terminals' nets,
    which the style draws as a contacted gate next to its diffusion stubs."""
    out = {}
    for d in cell.devices:
        if not _signal(d.gate):
            continue
        for net in (d.drain, d.source):
            if _signal(net) and net != d.gate:
                key = tuple(sorted((d.gate, net)))
                out[key] = out.get(key, 0) + 1
    return out


def wiring_ff(cell, rule):
    """{net: fF to ground} of every signal net: one value a device terminal, gate or diffusion,
    or the series value for a net that the style draws without a wire."""
    series = series_nets(cell)
    return {net: (rule.series_af if net in series else rule.wire_af * n) / 1000
            for net, n in terminals(cell).items()}


def coupling_ff(cell, rule):
    """{(net, net): fF} between each gate net and its devices' signal terminals."""
    return {pair: rule.coupling_af * n / 1000 for pair, n in gate_pairs(cell).items()}


def spice(cell, template, rule):
    """The candidate as a SPICE subcircuit with the estimated diffusion and wiring."""
    junctions = diffusion(cell, template)
    lines = [f"* {cell.name}: schematic with the tuning study's estimated parasitics",
             f".subckt {cell.name} {' '.join(cell.ports)}"]
    for d in cell.devices:
        area, perimeter = junctions[d.name]
        name = d.name if d.name[0] in "Xx" else f"X{d.name}"
        lines.append(f"{name} {d.drain} {d.gate} {d.source} {d.bulk} {d.model} "
                     f"w={d.w_nm / 1000:g} l={d.l_nm / 1000:g} ad={area:.5g} pd={perimeter:.5g} "
                     f"as={area:.5g} ps={perimeter:.5g}")
    for k, (net, c) in enumerate(sorted(wiring_ff(cell, rule).items())):
        lines.append(f"Cest{k} {net} VGND {c:.6g}f")
    for k, ((a, b), c) in enumerate(sorted(coupling_ff(cell, rule).items())):
        lines.append(f"Ccpl{k} {a} {b} {c:.6g}f")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def _capacitors(path):
    path = Path(path)
    if not path.is_file():
        raise EstimateError(f"no extracted netlist at {path}")
    out = []
    for line in path.read_text().splitlines():
        words = line.split()
        if not words or words[0][0] not in "Cc":
            continue
        if len(words) < 4:
            raise EstimateError(f"{path}: can't read {line!r}")
        try:
            value = float(words[3]) * 1e15
        except ValueError:
            raise EstimateError(f"{path}: can't read {line!r}") from None
        out.append((words[1].upper(), words[2].upper(), value))
    return out


def extracted_ff(path):
    """{NET: fF} of an extracted netlist: every capacitor counted at each of its two nets."""
    out = {}
    for a, b, value in _capacitors(path):
        for net in (a, b):
            out[net] = out.get(net, 0.0) + value
    return out


def calibration(pairs):
    """Rows of each signal net of drawn cells [(Cell, extracted netlist)] and the fit. The
    coupling value is the extracted capacitance between gate nets and their own devices'
    terminal nets over the device pairs; the wire value is what the wired nets keep besides
    it, over their terminals; the series value is the median of the series nets (a series net
    that a layout happens to wire is not the style's case)."""
    rows, coupled, device_pairs = [], 0.0, 0
    for cell, path in pairs:
        caps = _capacitors(path)
        total = extracted_ff(path)
        upper = {tuple(sorted((a.upper(), b.upper()))): n for (a, b), n in gate_pairs(cell).items()}
        beside = {}
        for a, b, value in caps:
            key = tuple(sorted((a, b)))
            if key in upper:
                for net in key:
                    beside[net] = beside.get(net, 0.0) + value
                coupled += value
        device_pairs += sum(upper.values())
        series = series_nets(cell)
        for net, n in terminals(cell).items():
            if net.upper() not in total:
                raise EstimateError(f"{path}: no capacitance on net {net} of {cell.name}")
            rows.append({"cell": cell.name, "net": net, "terminals": n,
                         "series": net in series, "extracted_ff": total[net.upper()],
                         "coupled_ff": beside.get(net.upper(), 0.0)})
    wired = [r for r in rows if not r["series"]]
    series = [r for r in rows if r["series"]]
    if not wired or not series or not device_pairs:
        raise EstimateError("the calibration needs wired nets, series nets and gate pairs")
    wire_af = 1000 * (sum(r["extracted_ff"] - r["coupled_ff"] for r in wired)
                      / sum(r["terminals"] for r in wired))
    series_af = 1000 * statistics.median(r["extracted_ff"] for r in series)
    return rows, wire_af, series_af, 1000 * coupled / device_pairs


# =============================================================================================
# Area and the layout style
# =============================================================================================
def _problem(cell, template):
    """The placer's problem of a candidate, or the ModelError that says what the style lacks."""
    spec = {"place": {}, "activity": {n: 1.0 for n in cell.nets() if n not in RAILS}}
    return placemodel.build(cell, spec, template)


def style_gap(cell, template):
    """What layout style 2 lacks to draw the candidate, or "" when it draws it as it stands."""
    try:
        _problem(cell, template)
    except placemodel.ModelError as exc:
        return str(exc).removeprefix(f"{cell.name}: ")
    return ""


def levels_nm(cell, template):
    """Contact levels (licon centre y, nm) that the full-width npc band allows beside the
    candidate's widest devices."""
    view = placemodel._Levels(template)
    pieces = [placemodel.PDevice(k, d.name, d.row, d.gate, d.drain, d.source, d.w_nm, d.vt,
                                 d.model, d.l_nm) for k, d in enumerate(cell.devices)]
    return [view.levels_nm[i] for i in sorted(view.npc(pieces))]


def split_allowed(cell, template):
    """True when some pair of contact levels that the npc band allows is far enough apart for
    a split column's N and P pads."""
    view = placemodel._Levels(template)
    pieces = [placemodel.PDevice(k, d.name, d.row, d.gate, d.drain, d.source, d.w_nm, d.vt,
                                 d.model, d.l_nm) for k, d in enumerate(cell.devices)]
    levels = view.npc(pieces)
    return bool(levels) and max(levels) - min(levels) >= template.dist.level_gap


def sites(cell, template):
    """Estimated width in sites: each row's devices with a diffusion break between its trails
    (one trail set for each width and model), or, where no column may be split, a column for
    each gate net's busier row; then the gate-free first and last columns."""
    dist = template.dist
    best = 0
    for row in ("n", "p"):
        mine = {k: v for k, v in groups(cell).items() if k[0] == row}
        if not mine:
            continue
        devices = sum(len(v) for v in mine.values())
        trails = sum(_trails(v) for v in mine.values())
        best = max(best, devices + (dist.break_cols - 1) * (trails - 1))
    if not split_allowed(cell, template):
        by_gate = {}
        for d in cell.devices:
            by_gate.setdefault(d.gate, {"n": 0, "p": 0})[d.row] += 1
        best = max(best, sum(max(v.values()) for v in by_gate.values()))
    return best + dist.first_gate_col + dist.last_gate_from_right - 1


def area_um2(cell, template):
    return round(sites(cell, template) * template["grid"]["site_nm"]
                 * template["grid"]["height_nm"] * 1e-6, 4)
