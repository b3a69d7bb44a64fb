# ---------------------------------------------------------------------------------------------
# netlist.py: a cell's CDL schematic, read
# ---------------------------------------------------------------------------------------------
import re
from dataclasses import dataclass, field
from pathlib import Path


class NetlistError(Exception):
    """A schematic that can't be read or names a device the kit has no model for."""


@dataclass(frozen=True)
class Device:
    name: str
    model: str
    drain: str
    gate: str
    source: str
    bulk: str
    w_nm: int
    l_nm: int
    row: str          # "n" or "p", from the template's device table
    vt: str           # "std", "lvt" or "hvt"


@dataclass
class Cell:
    name: str
    ports: list
    devices: list = field(default_factory=list)

    def nets(self) -> list:
        """Every net that a device touches, in order of first use."""
        seen = []
        for d in self.devices:
            for n in (d.drain, d.gate, d.source):
                if n not in seen:
                    seen.append(n)
        return seen


_PARAM = re.compile(r"^(\w+)=([0-9.eE+-]+)(u?)$")


def _size_nm(text: str, where: str) -> int:
    m = _PARAM.match(text)
    if not m:
        raise NetlistError(f"{where}: can't read the size {text!r}")
    value = float(m.group(2))
    return int(round(value * 1000))


def read(path, template, cell_name=None) -> Cell:
    """Parse the one .SUBCKT in `path` (it must be `cell_name` when given)."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"schematic not found: {path}")
    models = template["devices"]
    lines = []
    for raw in path.read_text().splitlines():
        s = raw.strip()
        if not s or s.startswith("*"):
            continue
        if s.startswith("+"):
            if not lines:
                raise NetlistError(f"{path}: continuation line with nothing before it: {raw!r}")
            lines[-1] = (lines[-1][0] + " " + s[1:].strip(), lines[-1][1])
            continue
        lines.append((s, raw))
    cell = None
    ended = False
    for s, raw in lines:
        words = s.split()
        key = words[0].upper()
        where = f"{path}: {raw.strip()!r}"
        if key == ".SUBCKT":
            if cell is not None:
                raise NetlistError(f"{path}: more than one .SUBCKT")
            if len(words) < 2:
                raise NetlistError(f"{where}: .SUBCKT without a name")
            cell = Cell(words[1], words[2:])
        elif key == ".ENDS":
            if cell is None:
                raise NetlistError(f"{where}: .ENDS before .SUBCKT")
            ended = True
        elif key[0] in "XM" and cell is not None and not ended:
            if len(words) < 8:
                raise NetlistError(f"{where}: a device needs d g s b model w= l=")
            name, d, g, s_, b, model = words[:6]
            if model not in models:
                raise NetlistError(f"{where}: no model {model!r} in the kit's device table")
            params = {}
            for p in words[6:]:
                m = _PARAM.match(p)
                if not m:
                    raise NetlistError(f"{where}: can't read {p!r}")
                params[m.group(1).lower()] = p
            if "w" not in params or "l" not in params:
                raise NetlistError(f"{where}: w= and l= are needed")
            w_nm = _size_nm(params["w"], where)
            l_nm = _size_nm(params["l"], where)
            spec = models[model]
            if w_nm < spec["w_min_nm"] or l_nm < spec["l_min_nm"]:
                raise NetlistError(
                    f"{where}: {model} has no model at w={w_nm / 1000:g} l={l_nm / 1000:g} "
                    f"(least w {spec['w_min_nm'] / 1000:g} um, l {spec['l_min_nm'] / 1000:g} um)")
            cell.devices.append(Device(name, model, d, g, s_, b, w_nm, l_nm,
                                       spec["row"], spec["vt"]))
        else:
            raise NetlistError(f"{where}: line not understood")
    if cell is None or not ended:
        raise NetlistError(f"{path}: no complete .SUBCKT ... .ENDS")
    if cell_name is not None and cell.name != cell_name:
        raise NetlistError(f"{path}: holds {cell.name!r}, not {cell_name!r}")
    if not cell.devices:
        raise NetlistError(f"{path}: {cell.name} has no devices")
    for p in ("VGND", "VNB", "VPB", "VPWR"):
        if p not in cell.ports:
            raise NetlistError(f"{path}: {cell.name} lacks the port {p}")
    for dev in cell.devices:
        want = "VNB" if dev.row == "n" else "VPB"
        if dev.bulk != want:
            raise NetlistError(f"{path}: {dev.name} bulk is {dev.bulk}, not {want}")
    return cell
