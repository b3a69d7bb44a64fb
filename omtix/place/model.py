# ---------------------------------------------------------------------------------------------
# model.py: the placer's problem, independent of any solver
# ---------------------------------------------------------------------------------------------
import math
from dataclasses import dataclass, field

from omtix import tech

RAILS = ("VGND", "VPWR")
BODIES = ("VNB", "VPB")
PLACE_KEYS = ("budget_work", "seed", "proof_work", "doglegs", "method", "z3_rlimit", "placements",
              "placement", "span_margin")
# Half-columns beyond a net's terminal span that its wiring may reach (the span rule). One
# left cfg_latch_1's placement of least bound unroutable under pin.access, and two keep its
# least capacitance (reports/placer-proof.md).
SPAN_MARGIN = 2


class ModelError(Exception):
    """A cell that the style can't draw."""


@dataclass(frozen=True)
class PDevice:
    index: int
    name: str
    row: str            # "n" or "p"
    gate: str
    a: str              # terminal on the left when not flipped
    b: str
    w_nm: int
    vt: str
    model: str
    l_nm: int


@dataclass
class Problem:
    cell: str
    devices: list
    gate_nets: list
    routed_nets: list           # every net but the rails
    pin_nets: list
    activity: dict              # net -> 1 (signal) or 0 (configuration)
    cost: dict                  # node kind -> capacitance in whole cost units
    ports: list
    levels_nm: list             # contact levels, licon centre y
    level_rows: list            # per level: the li1 rows its pad covers ("ab", "b", ...)
    allowed: dict               # device index -> level indices that its licons allow
    cell_levels: set            # level indices that the cell's npc band allows (npc.4)
    beside: dict                # (device index, "pad" or "jog") -> level indices that a
                                # single-row piece beside the device can't run to (poly.4)
    li_rows: list = field(default_factory=lambda: ["a", "b", "c", "d"])
    row_tracks: dict = field(default_factory=dict)     # li1 row -> met1 track of its mcons
    tracks: list = field(default_factory=list)
    via_tracks: dict = field(default_factory=dict)     # "n", "p" -> track of the stub mcons
    level_gap: int = 3
    break_cols: int = 3
    vt_change_cols: int = 3
    first_gate_col: int = 1
    last_gate_from_right: int = 2
    doglegs: frozenset = frozenset()     # nets that may take a second met1 trunk
    span_margin: int = SPAN_MARGIN
    access: object = None       # tech.PinAccess: what blocks the router's landing on a pin

    def rows(self):
        return {r: [d for d in self.devices if d.row == r] for r in ("n", "p")}

    # grid of width W
    def gate_columns(self, width):
        return range(self.first_gate_col, width - self.last_gate_from_right + 1)

    def edges(self, width):
        return range(1, width)

    def half_columns(self, width):
        return range(2, 2 * width - 1)

    def lower_bound_sites(self):
        """The busier row's devices, a diffusion break between each two of its least Euler
        trails, and the gate-free side columns."""
        best = 0
        for devs in self.rows().values():
            if devs:
                breaks = _least_trails(devs) - 1
                best = max(best, len(devs) + (self.break_cols - 1) * breaks)
        return best + self.first_gate_col + self.last_gate_from_right - 1


def identical_groups(devices):
    """Groups of two or more devices that differ in name only, each in netlist order."""
    groups = {}
    for d in devices:
        key = (d.row, d.model, d.w_nm, d.l_nm, d.vt, d.gate, frozenset((d.a, d.b)))
        groups.setdefault(key, []).append(d)
    return [group for group in groups.values() if len(group) > 1]


def _least_trails(devs):
    """Least number of trails that cover a row's diffusion graph (one edge a device)."""
    adj = {}
    for d in devs:
        adj.setdefault(d.a, []).append(d.b)
        adj.setdefault(d.b, []).append(d.a)
    seen = set()
    total = 0
    for start in adj:
        if start in seen:
            continue
        stack, comp = [start], []
        seen.add(start)
        while stack:
            u = stack.pop()
            comp.append(u)
            for v in adj[u]:
                if v not in seen:
                    seen.add(v)
                    stack.append(v)
        odd = sum(1 for u in comp if len(adj[u]) % 2)
        total += max(1, odd // 2)
    return total


def to_units(af, unit_af):
    """A capacitance in whole cost units, rounded to the nearest; a half goes up."""
    return math.floor(af / unit_af + 0.5)


def node_costs(template):
    """Capacitance of one object of each kind, in whole units of `cost_unit_af`."""
    cap = template["capacitance"]
    grid, channel = template["grid"], template["channel"]
    for key in ("cost_unit_af", "mcon_af"):
        if key not in cap:
            raise ModelError(f"the template's [capacitance] lacks {key}")
    unit = cap["cost_unit_af"]
    if isinstance(unit, bool) or not isinstance(unit, (int, float)) or not unit > 0:
        raise ModelError(f"the template's capacitance.cost_unit_af is {unit!r}; it must be "
                         f"positive")
    half = grid["half_column_nm"] / 1000
    li_w = template["rules"]["li_1_width"] / 1000
    m1_w = template["met1"]["wire_width_nm"] / 1000
    row = channel["row_a"]
    row_h = (row[1] - row[0]) / 1000

    def span(pair):
        return (pair[1] - pair[0]) / 1000

    def li1(width, length):
        return (cap["li1_area_af_per_um2"] * width * length
                + cap["li1_perimeter_af_per_um"] * 2 * length)

    met1 = cap["met1_area_af_per_um2"] * m1_w * half + cap["met1_perimeter_af_per_um"] * 2 * half
    pad_row = template["contacts"]["pad_li1_x_nm"] / 1000
    pad_between = 2 * half + li_w
    af = {
        "li1": li1(row_h, half),
        "met1": met1,
        "via": cap["mcon_af"],
        "bridge": li1(li_w, span(channel["n_bridge"])),
        "link": li1(li_w, span(channel["link_ab"])),
        "stub": li1(li_w, span(template["rows"]["n_stub"])),
        "pad_row": li1(row_h, pad_row),
        "pad_between": li1(span(channel["link_ab"]), pad_between),
    }
    return {kind: to_units(value, unit) for kind, value in af.items()}


def _refuse(cell, devices, template):
    """What style 2 does not draw yet, as a ModelError."""
    for d in devices:
        if d.l_nm != template["device"]["gate_length_nm"]:
            raise ModelError(f"{cell}: {d.name} has l = {d.l_nm} nm; the style draws "
                             f"{template['device']['gate_length_nm']} nm gates only")
        limit = template["rows"]["nfet_w_max_nm" if d.row == "n" else "pfet_w_max_nm"]
        if d.w_nm > limit:
            raise ModelError(f"{cell}: {d.name} w = {d.w_nm} nm is over the row's {limit} nm "
                             f"(folding is not built yet)")
    nvt = {d.vt for d in devices if d.row == "n"}
    pvt = {d.vt for d in devices if d.row == "p"}
    if "lvt" in nvt and "hvt" in pvt:
        raise ModelError(f"{cell}: an lvt nfet under hvt pfets needs lvtn.9's 0.74 um, which "
                         f"the style can't give yet")
    if len(pvt) > 1:
        raise ModelError(f"{cell}: mixed pfet Vt in one cell is not built yet")
    view = _Levels(template)
    for d in devices:
        if not view.licon(d):
            raise ModelError(f"{cell}: {d.name} (w = {d.w_nm} nm) allows no contact level")
    for dn in (d for d in devices if d.row == "n"):
        for dp in (d for d in devices if d.row == "p"):
            if not view.licon(dn) & view.licon(dp):
                lo, hi = tech.contact_window(view.raw, dn.w_nm, dp.w_nm)
                raise ModelError(
                    f"{cell}: {dn.name} (n, w = {dn.w_nm} nm) and {dp.name} (p, w = "
                    f"{dp.w_nm} nm) leave licon centres {lo} to {hi} nm, where no contact "
                    f"level lies (DR-17); the style does not draw such a column")
    if not view.npc(devices):
        raise ModelError(f"{cell}: the npc band over any contact level would come within "
                         f"npc.4 of the gate of its widest devices; the style does not cut "
                         f"the band")


class _Levels:
    """Contact levels that devices allow, from the template's rules."""

    def __init__(self, template):
        self.raw = template.raw if hasattr(template, "raw") else template
        self.levels_nm = self.raw["contacts"]["levels_nm"]

    def _within(self, lo, hi):
        return {i for i, y in enumerate(self.levels_nm) if lo <= y <= hi}

    def licon(self, d):
        """Levels that licon.14 (N) or licon.9 with psdm.5a (P) allow beside device d."""
        n_w, p_w = (d.w_nm, None) if d.row == "n" else (None, d.w_nm)
        return self._within(*tech.contact_window(self.raw, n_w, p_w))

    def npc(self, devices):
        """Levels whose npc band, which runs the full width, keeps npc.4 from every gate."""
        rows, bands, rules = self.raw["rows"], self.raw["bands"], self.raw["rules"]
        keep = (rules["npc_4_gate_spacing"] + bands["npc_licon_enclosure_nm"]
                + self.raw["device"]["licon_nm"] // 2)
        lo = max((rows["ndiff_bottom_nm"] + d.w_nm + keep for d in devices if d.row == "n"),
                 default=-10 ** 9)
        hi = min((rows["pdiff_top_nm"] - d.w_nm - keep for d in devices if d.row == "p"),
                 default=10 ** 9)
        core = bands["npc_core"]
        if core[0] < lo - keep + rules["npc_4_gate_spacing"] \
                or core[1] > hi + keep - rules["npc_4_gate_spacing"]:
            return set()
        return self._within(lo, hi)

    def beside(self, d):
        """{"pad": levels, "jog": levels} that a single-row piece of the other row, in a
        column next to device d or in its own, can't run to: its poly end would come within
        poly.4 of d's diffusion."""
        rows, con = self.raw["rows"], self.raw["contacts"]
        space = self.raw["rules"]["poly_4_diff_spacing"]
        out = {}
        for kind, reach in (("pad", con["pad_poly_y_nm"] // 2), ("jog", con["jog_poly_y_nm"] // 2)):
            if d.row == "p":
                edge = rows["pdiff_top_nm"] - d.w_nm
                out[kind] = {i for i, y in enumerate(self.levels_nm) if y + reach + space > edge}
            else:
                edge = rows["ndiff_bottom_nm"] + d.w_nm
                out[kind] = {i for i, y in enumerate(self.levels_nm) if y - reach - space < edge}
        return out


def check_landing(template):
    """A net's met1 is its pin, and an M1M2_PR lands on any of its nodes that holds an mcon:
    the style keeps every other mcon more than one step away (mcon.2) and other nets' met1 off
    the neighbouring half-columns of its track (section 5). ModelError where the template's
    vias need more room than that, which the model does not encode."""
    access = template.access
    step = {(dh, dt) for dh in (-1, 0, 1) for dt in (-1, 0, 1)}
    if not access.met1_mcon <= step or not access.met1_met1 <= {(-1, 0), (0, 0), (1, 0)} \
            or not set(template["met1"]["tracks"]) <= access.met1_tracks:
        raise ModelError("the template's M1M2_PR needs more room on a net's met1 than the "
                         "style's spacing gives; the model does not encode pin.access there")


def _doglegs(cell, spec, routed):
    """The nets of `[place] doglegs`, a list of routed net names."""
    nets = spec["place"].get("doglegs", [])
    if not isinstance(nets, list) or not all(isinstance(n, str) for n in nets):
        raise ModelError(f"{cell}: the cell spec's place.doglegs is {nets!r}; it lists the "
                         f"nets that may take a dogleg, by name")
    unknown = [n for n in nets if n not in routed]
    if unknown:
        raise ModelError(f"{cell}: the cell spec's place.doglegs names {', '.join(unknown)}, "
                         f"not a routed net of the cell")
    return frozenset(nets)


def _span_margin(cell, spec):
    """`[place] span_margin`, a whole number of half-columns from 1 up."""
    margin = spec["place"].get("span_margin", SPAN_MARGIN)
    if type(margin) is not int or margin < 1:
        raise ModelError(f"{cell}: the cell spec's place.span_margin is {margin!r}; it is a "
                         f"whole number of half-columns, at least 1")
    return margin


def build(cell, spec, template) -> Problem:
    """The placer's problem for one cell, or ModelError."""
    devices = []
    for i, d in enumerate(cell.devices):
        if d.gate in RAILS or d.gate in BODIES:
            raise ModelError(f"{cell.name}: {d.name} has {d.gate} on its gate, which the style "
                             f"can't draw (no tie cells yet)")
        a, b = d.drain, d.source
        if a == b:
            raise ModelError(f"{cell.name}: {d.name} has one net on both terminals")
        if d.row == "n" and "VPWR" in (a, b) or d.row == "p" and "VGND" in (a, b):
            raise ModelError(f"{cell.name}: {d.name} ties a terminal to the other row's rail")
        devices.append(PDevice(i, d.name, d.row, d.gate, a, b, d.w_nm, d.vt, d.model, d.l_nm))
    _refuse(cell.name, devices, template)
    check_landing(template)
    unknown = [k for k in spec["place"] if k not in PLACE_KEYS]
    if unknown:
        raise ModelError(f"{cell.name}: the cell spec's [place] has {', '.join(unknown)}, "
                         f"which style 2 does not know")

    nets = cell.nets()
    routed = [n for n in nets if n not in RAILS]
    pins = [p for p in cell.ports if p not in RAILS and p not in BODIES]
    for p in pins:
        if p not in nets:
            raise ModelError(f"{cell.name}: port {p} touches no device")
    activity = {}
    for n in routed:
        if n not in spec["activity"]:
            raise ModelError(f"{cell.name}: the cell spec gives no activity for net {n}")
        value = spec["activity"][n]
        if isinstance(value, bool) or value not in (0, 1):
            raise ModelError(f"{cell.name}: the cell spec's activity of {n} is {value!r}; the "
                             f"objective takes 1 for a signal net and 0 for a configuration "
                             f"net")
        activity[n] = int(value)
    gate_nets = []
    for d in devices:
        if d.gate not in gate_nets:
            gate_nets.append(d.gate)

    view = _Levels(template)
    channel, rows, contacts = template["channel"], template["rows"], template["contacts"]
    dist = template.dist
    if len(contacts["level_rows"]) != len(contacts["levels_nm"]):
        raise ModelError("the template's contacts.level_rows and levels_nm differ in length")
    if any(r not in channel["rows"] for k in contacts["level_rows"] for r in k):
        raise ModelError("the template's contacts.level_rows name a row that [channel] lacks")
    stack = [rows["n_via_track"]] + list(channel["row_tracks"]) + [rows["p_via_track"]]
    if stack != list(template["met1"]["tracks"]):
        raise ModelError(f"the template's mcon tracks {stack} (N stub, rows, P stub) are not "
                         f"its met1 tracks {template['met1']['tracks']} in order")
    return Problem(
        cell=cell.name, devices=devices, gate_nets=gate_nets, routed_nets=routed,
        pin_nets=pins, activity=activity, cost=node_costs(template), ports=list(cell.ports),
        levels_nm=list(contacts["levels_nm"]), level_rows=list(contacts["level_rows"]),
        allowed={d.index: view.licon(d) for d in devices},
        cell_levels=view.npc(devices),
        beside={(d.index, kind): levels for d in devices
                for kind, levels in view.beside(d).items()},
        li_rows=list(channel["rows"]),
        row_tracks=dict(zip(channel["rows"], channel["row_tracks"])),
        tracks=list(template["met1"]["tracks"]),
        via_tracks={"n": rows["n_via_track"], "p": rows["p_via_track"]},
        level_gap=dist.level_gap, break_cols=dist.break_cols,
        vt_change_cols=dist.vt_change_cols, first_gate_col=dist.first_gate_col,
        last_gate_from_right=dist.last_gate_from_right,
        doglegs=_doglegs(cell.name, spec, routed),
        span_margin=_span_margin(cell.name, spec),
        access=template.access,
    )
