"""The placer's model description, shared by its encodings.

In: a `netlist.Cell`, its cell spec and the template. Out: a `Problem`: the devices of each row
with their gate net and the two terminal nets, the nets to route, the pins, the activity and the
per-node capacitance costs, and the routing grid for a given width. The encodings (`cpsat`, `smt`)
turn one `Problem` and one width into constraints; nothing here depends on a solver.
"""
from dataclasses import dataclass, field

RAILS = ("VGND", "VPWR")
BODIES = ("VNB", "VPB")


class ModelError(Exception):
    """A cell that the style can't draw at all (for example a rail on a gate)."""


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
    routed_nets: list           # nets that need wires (not rails)
    pin_nets: list              # signal ports: each needs a pin node
    activity: dict              # net -> activity, 0..1
    cost: dict                  # node kind -> capacitance in 0.1 aF units
    ports: list
    track_min: int = 1
    track_max: int = 6
    via_tracks: dict = field(default_factory=dict)   # "n", "p", "row_a", "row_b" -> track
    doglegs: bool = False       # a second met1 trunk a net, joined to the first by one jog
    row_c: bool = False         # li1 row C above the p stubs

    def rows(self):
        return {r: [d for d in self.devices if d.row == r] for r in ("n", "p")}

    # the grid for width W
    def gate_columns(self, width):
        return range(1, width - 1)

    def edges(self, width):
        return range(1, width)

    def half_columns(self, width):
        """Half-columns where li1 channel nodes and met1 nodes may sit (away from the sides)."""
        return range(2, 2 * width - 1)

    def lower_bound_sites(self):
        """Least width: the gates of the busier row, the diffusion breaks that its Euler trails
        force, and the two gate-free side columns."""
        best = 0
        for row, devs in self.rows().items():
            if not devs:
                continue
            trails = _least_trails(devs)
            best = max(best, len(devs) + 2 * (trails - 1))
        return best + 2


def _least_trails(devs):
    """Least number of trails that cover a row's diffusion graph (one edge per device)."""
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


def node_costs(template):
    """Capacitance of one grid node of each kind, in 0.1 aF, from the template's per-unit values."""
    cap = template["capacitance"]
    half = template["grid"]["half_column_nm"] / 1000
    m1w = template["met1"]["wire_width_nm"] / 1000
    li_w = template["rules"]["li_1_width"] / 1000
    li_row = template["channel"]["row_a"]
    li_h = (li_row[1] - li_row[0]) / 1000
    n_stub = template["rows"]["n_stub"]
    stub_len = (n_stub[1] - n_stub[0]) / 1000
    br = template["channel"]["n_bridge"]
    br_len = (br[1] - br[0]) / 1000

    def li1(w, l):
        return cap["li1_area_af_per_um2"] * w * l + cap["li1_perimeter_af_per_um"] * 2 * l

    met1 = cap["met1_area_af_per_um2"] * m1w * half + cap["met1_perimeter_af_per_um"] * 2 * half
    return {
        "met1": round(10 * met1),
        "li1": round(10 * li1(li_h, half)),
        "via": round(10 * cap["via_af"]),
        "bridge": round(10 * li1(li_w, br_len)),
        "stub": round(10 * li1(li_w, stub_len)),
    }


def build(cell, spec, template) -> Problem:
    """The placer's problem for one cell."""
    devices = []
    for i, d in enumerate(cell.devices):
        for n in (d.gate,):
            if n in RAILS or n in BODIES:
                raise ModelError(f"{cell.name}: {d.name} has {n} on its gate, which the style "
                                 f"can't draw (no tie cells yet)")
        a, b = d.drain, d.source
        if a == b:
            raise ModelError(f"{cell.name}: {d.name} has one net on both terminals")
        if d.row == "n" and "VPWR" in (a, b) or d.row == "p" and "VGND" in (a, b):
            raise ModelError(f"{cell.name}: {d.name} ties a terminal to the other row's rail")
        devices.append(PDevice(i, d.name, d.row, d.gate, a, b, d.w_nm, d.vt, d.model, d.l_nm))
    for d in devices:
        if d.l_nm != template["device"]["gate_length_nm"]:
            raise ModelError(f"{cell.name}: {d.name} has l = {d.l_nm} nm; the style draws "
                             f"{template['device']['gate_length_nm']} nm gates only")
        limit = template["rows"]["nfet_w_max_nm" if d.row == "n" else "pfet_w_max_nm"]
        if d.w_nm > limit:
            raise ModelError(f"{cell.name}: {d.name} w = {d.w_nm} nm is over the row's "
                             f"{limit} nm (folding is not built yet)")
    vts = {d.vt for d in devices if d.row == "n"}
    pvts = {d.vt for d in devices if d.row == "p"}
    if "lvt" in vts and "hvt" in pvts:
        raise ModelError(f"{cell.name}: an lvt nfet under hvt pfets needs lvtn.9's 0.74 um, "
                         f"which the style can't give yet")
    if len(pvts) > 1:
        raise ModelError(f"{cell.name}: mixed pfet Vt in one cell is not built yet")
    nets = cell.nets()
    routed = [n for n in nets if n not in RAILS]
    pins = [p for p in cell.ports if p not in RAILS and p not in BODIES]
    for p in pins:
        if p not in nets:
            raise ModelError(f"{cell.name}: port {p} touches no device")
    act = {}
    for n in routed:
        if n not in spec["activity"]:
            raise ModelError(f"{cell.name}: the cell spec gives no activity for net {n}")
        act[n] = float(spec["activity"][n])
    gate_nets = []
    for d in devices:
        if d.gate not in gate_nets:
            gate_nets.append(d.gate)
    rows = template["rows"]
    return Problem(
        cell=cell.name, devices=devices, gate_nets=gate_nets, routed_nets=routed,
        pin_nets=pins, activity=act, cost=node_costs(template), ports=list(cell.ports),
        track_min=min(template["met1"]["tracks"]), track_max=max(template["met1"]["tracks"]),
        doglegs=bool(spec["place"].get("doglegs", False)),
        row_c=bool(spec["place"].get("row_c", False)),
        via_tracks={"n": rows["n_via_track"], "p": rows["p_via_track"],
                    "row_a": template["channel"]["row_a_track"],
                    "row_b": template["channel"]["row_b_track"],
                    "row_c": template["channel"]["row_c_track"]},
    )
