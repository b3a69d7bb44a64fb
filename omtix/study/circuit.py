# ---------------------------------------------------------------------------------------------
# circuit.py: an extracted cell, its stages, stacks and latch paths
# ---------------------------------------------------------------------------------------------
from collections import deque
from dataclasses import dataclass, field
from pathlib import Path

POWER, GROUND = "VPWR", "VGND"
RAILS = ("VPWR", "VGND", "VPB", "VNB")


class StudyError(Exception):
    """A netlist, mix or run that the study can't use, with the reason."""


@dataclass
class Device:
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    model: str
    params: list            # "key=value" words in their order
    row: str = ""           # "n" or "p"

    def channel(self):
        return (self.drain, self.source)

    def other(self, net):
        return self.source if self.drain == net else self.drain

    def size_um(self, key):
        for word in self.params:
            name, _, value = word.partition("=")
            if name.lower() == key:
                try:
                    return float(value)
                except ValueError:
                    raise StudyError(f"{self.name}: can't read {word!r}") from None
        raise StudyError(f"{self.name}: no {key}= on the device line")


@dataclass
class Subckt:
    name: str
    ports: list
    lines: list                         # every line inside, a Device where the line is one
    devices: list = field(default_factory=list)

    def nets(self):
        seen = []
        for d in self.devices:
            for n in (d.drain, d.gate, d.source):
                if n not in seen:
                    seen.append(n)
        return seen

    def internal_nets(self):
        return sorted(n for n in self.nets() if n not in self.ports)


def read(path, cell, rows):
    """The .subckt `cell` of a SPICE file; `rows` gives "n" or "p" for each model name."""
    path = Path(path)
    if not path.is_file():
        raise StudyError(f"no netlist at {path}")
    sub = None
    for raw in path.read_text().splitlines():
        words = raw.split()
        if not words:
            continue
        key = words[0].lower()
        if key == ".subckt" and len(words) >= 2 and words[1] == cell:
            sub = Subckt(cell, words[2:], [])
        elif sub is not None and key == ".ends":
            break
        elif sub is not None and key[0] in "xm" and len(words) >= 6 and "=" not in words[5]:
            name, d, g, s, b, model = words[:6]
            if model not in rows:
                raise StudyError(f"{path}: {name} is a {model}, which the study has no row for")
            device = Device(name, d, g, s, b, model, words[6:], rows[model])
            sub.devices.append(device)
            sub.lines.append(device)
        elif sub is not None:
            sub.lines.append(raw)
    else:
        if sub is not None:
            raise StudyError(f"{path}: .subckt {cell} has no .ends")
    if sub is None:
        raise StudyError(f"{path} has no .subckt {cell}")
    if not sub.devices:
        raise StudyError(f"{path}: {cell} has no devices")
    missing = [r for r in RAILS if r not in sub.ports]
    if missing:
        raise StudyError(f"{path}: {cell} lacks the port {', '.join(missing)}")
    return sub


# =============================================================================================
# Stages
# =============================================================================================
@dataclass
class Stage:
    """Devices joined by their channels between the rails and the input pins."""
    nets: list
    devices: list
    outputs: list           # nets of the stage that drive a gate or are output pins

    @property
    def node(self):
        return self.outputs[0] if len(self.outputs) == 1 else None

    def rail_devices(self, row):
        rail = POWER if row == "p" else GROUND
        return [d for d in self.devices if d.row == row and rail in d.channel()]


def stages(sub, inputs, outputs):
    """Every stage of a cell, in order of its first device."""
    boundary = {POWER, GROUND, *inputs}
    parent = {}

    def find(n):
        while parent.setdefault(n, n) != n:
            parent[n] = parent[parent[n]]
            n = parent[n]
        return n

    for d in sub.devices:
        inside = [n for n in d.channel() if n not in boundary]
        for n in inside:
            find(n)
        if len(inside) == 2:
            parent[find(inside[0])] = find(inside[1])
    gates = {d.gate for d in sub.devices}
    groups = {}
    for d in sub.devices:
        inside = [n for n in d.channel() if n not in boundary]
        if not inside:
            raise StudyError(f"{sub.name}: {d.name} joins {d.drain} and {d.source} directly")
        groups.setdefault(find(inside[0]), []).append(d)
    out = []
    for devices in groups.values():
        nets = []
        for d in devices:
            nets += [n for n in d.channel() if n not in boundary and n not in nets]
        out.append(Stage(nets, devices, [n for n in nets if n in outputs or n in gates]))
    return out


def crowbar_stages(stage_list):
    """(stages whose crowbar charge is separated, [(stage, reason)] of the others): a stage
    is separated where it holds devices on both rails and has one output node."""
    kept, left = [], []
    for s in stage_list:
        if not s.rail_devices("p") or not s.rail_devices("n"):
            left.append((s, "no path between the rails"))
        elif s.node is None:
            left.append((s, f"{len(s.outputs)} output nodes"))
        else:
            kept.append(s)
    return kept, left


# =============================================================================================
# Series stacks
# =============================================================================================
@dataclass
class Stack:
    """Two groups of devices of one row in series between a rail and `top`."""
    net: str
    row: str
    upper: list
    lower: list
    top: str


def stacks(sub):
    """The two-high series stacks of a cell: an internal net that drives no gate, between one
    group of devices from the rail and one from another net."""
    gates = {d.gate for d in sub.devices}
    out = []
    for net in sub.internal_nets():
        if net in gates:
            continue
        touching = [d for d in sub.devices if net in d.channel()]
        rows = {d.row for d in touching}
        if len(rows) != 1:
            continue
        row = rows.pop()
        rail = POWER if row == "p" else GROUND
        groups = {}
        for d in touching:
            groups.setdefault(d.other(net), []).append(d)
        if len(groups) != 2 or rail not in groups:
            continue
        top = next(n for n in groups if n != rail)
        if top in RAILS:
            continue
        out.append(Stack(net, row, groups[top], groups[rail], top))
    return out


# =============================================================================================
# The latch rule
# =============================================================================================
def clock_inverters(stage_list, enable):
    """(clock nets, devices) of the inverters on the enable line: stages whose every gate is
    the enable or another clock net, and whose one output is therefore a clock net."""
    clocks, devices = {enable}, []
    grew = True
    while grew:
        grew = False
        for s in stage_list:
            if s.node is None or s.node in clocks:
                continue
            if all(d.gate in clocks for d in s.devices) and s.rail_devices("p") \
                    and s.rail_devices("n"):
                clocks.add(s.node)
                devices += s.devices
                grew = True
    return clocks, devices


def _series_partners(stage, gated):
    """Devices of a stage in series with `gated`, through nets that are not its outputs."""
    found, queue = list(gated), deque(gated)
    while queue:
        d = queue.popleft()
        for net in d.channel():
            if net in stage.outputs or net in RAILS or net not in stage.nets:
                continue
            for e in stage.devices:
                if e not in found and net in e.channel():
                    found.append(e)
                    queue.append(e)
    return found


def forward_path(sub, stage_list, inputs, data, q):
    """Devices on every shortest path from the data pin to Q: the pass devices from an input
    pin into a stage, and the devices that a path net gates with their series partners."""
    edges = {}
    for s in stage_list:
        for out in s.outputs:
            for d in s.devices:
                if d.gate != out:
                    edges.setdefault((d.gate, out), []).append(d)
                for pin in inputs:
                    if pin in d.channel():
                        edges.setdefault((pin, out), []).append(d)
    graph = {}
    for (a, b) in edges:
        graph.setdefault(a, set()).add(b)

    def distances(start, forward):
        seen, queue = {start: 0}, deque([start])
        links = graph if forward else {}
        if not forward:
            for a, bs in graph.items():
                for b in bs:
                    links.setdefault(b, set()).add(a)
        while queue:
            n = queue.popleft()
            for m in sorted(links.get(n, ())):
                if m not in seen:
                    seen[m] = seen[n] + 1
                    queue.append(m)
        return seen

    ahead, behind = distances(data, True), distances(q, False)
    if q not in ahead:
        raise StudyError(f"{sub.name}: no path from {data} to {q}")
    length = ahead[q]
    stage_of = {id(d): s for s in stage_list for d in s.devices}
    devices = []
    for (a, b), through in sorted(edges.items()):
        if ahead.get(a, length + 1) + 1 + behind.get(b, length + 1) != length:
            continue
        for d in through:
            for e in _series_partners(stage_of[id(d)], [d]) if d.gate == a else [d]:
                if e not in devices:
                    devices.append(e)
    return devices


def latch_rule(sub, latch, outputs):
    """{"clock", "forward", "high": devices} of the reference's flip-flop rule on a latch: low
    Vt on the inverters of the enable line and on the path from the data pin to Q, whose first
    stage holds the write gate, and high Vt on the rest."""
    inputs = [latch["data"], latch["enable"]]
    stage_list = stages(sub, inputs, outputs)
    _, clock = clock_inverters(stage_list, latch["enable"])
    forward = forward_path(sub, stage_list, inputs, latch["data"], latch["q"])
    forward = [d for d in forward if d not in clock]
    return {"clock": clock, "forward": forward,
            "high": [d for d in sub.devices if d not in clock and d not in forward]}


def describe(device, names=None):
    """A device by its schematic name where `names` has it, else by its nets."""
    if names and device.name in names:
        return names[device.name]
    return f"{device.name} ({device.row}, gate {device.gate}, {device.drain}-{device.source})"


def schematic_names(sub, schematic):
    """{extracted device name: schematic device name}, matched by row, gate and channel nets
    (Magic keeps the schematic's net names, in lower case for internal nets)."""
    def key(row, gate, a, b):
        return (row, gate.lower(), frozenset((a.lower(), b.lower())))

    by_key = {}
    for d in schematic.devices:
        by_key.setdefault(key(d.row, d.gate, d.drain, d.source), []).append(d.name)
    out = {}
    for d in sub.devices:
        names = by_key.get(key(d.row, d.gate, d.drain, d.source), [])
        if names:
            out[d.name] = "/".join(sorted(set(names))).removeprefix("X")
    return out
