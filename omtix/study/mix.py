# ---------------------------------------------------------------------------------------------
# mix.py: device mixes and the model swap on an extracted netlist
# ---------------------------------------------------------------------------------------------
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

from .circuit import Device, StudyError

PREFIX = "sky130_fd_pr__"
PFETS = {"hvt": "sky130_fd_pr__pfet_01v8_hvt", "std": "sky130_fd_pr__pfet_01v8",
         "lvt": "sky130_fd_pr__pfet_01v8_lvt"}
NFETS = {"std": "sky130_fd_pr__nfet_01v8", "lvt": "sky130_fd_pr__nfet_01v8_lvt"}

# The kit draws some devices with a model of its own that stands for a base device of the
# same row and Vt; a mix that keeps that Vt keeps the kit's model.
VARIANTS = {"sky130_fd_pr__special_nfet_01v8": "sky130_fd_pr__nfet_01v8",
            "sky130_fd_pr__special_pfet_01v8_hvt": "sky130_fd_pr__pfet_01v8_hvt"}


@dataclass(frozen=True)
class Mix:
    name: str
    pfet: str
    nfet: str

    @property
    def label(self):
        return f"{self.pfet.removeprefix(PREFIX)} + {self.nfet.removeprefix(PREFIX)}"


# The kit's own mix (hvt PMOS, standard NMOS) is the all-high mix: there is no high-Vt nfet.
KIT = "hvt_std"
ALL_LOW = "lvt_lvt"
RULE = "rule"
MIXES = tuple(Mix(f"{p}_{n}", PFETS[p], NFETS[n]) for p in PFETS for n in NFETS)


def mix_named(name):
    for m in MIXES:
        if m.name == name:
            return m
    raise StudyError(f"no mix {name!r}: the mixes are {', '.join(m.name for m in MIXES)}")


# =============================================================================================
# The combined models
# =============================================================================================
@lru_cache(maxsize=8)
def library_devices(path, section):
    """Lower-case names of every .subckt and .model that a section of a model library defines,
    its .include and .lib files followed."""
    names, seen = set(), set()

    def scan(file, part):
        file = Path(file).resolve()
        if not file.is_file():
            raise StudyError(f"the model library names {file}, which is missing")
        inside = part is None
        for line in file.read_text(errors="replace").splitlines():
            words = line.split()
            if not words:
                continue
            key = words[0].lower()
            if part is not None:
                if key == ".lib" and len(words) == 2 and words[1] == part:
                    inside = True
                    continue
                if key == ".endl" and inside:
                    return
                if not inside:
                    continue
            if key in (".include", ".inc") and len(words) >= 2:
                target = (file.parent / words[1].strip("\"'")).resolve()
                if target not in seen:
                    seen.add(target)
                    scan(target, None)
            elif key == ".lib" and len(words) == 3:
                scan(file.parent / words[1].strip("\"'"), words[2])
            elif key in (".subckt", ".model") and len(words) >= 2:
                names.add(words[1].lower())
        if part is not None and not inside:
            raise StudyError(f"{file} has no section {part}")

    scan(path, section)
    if not names:
        raise StudyError(f"{path} section {section} defines no device")
    return frozenset(names)


def device_rows(template):
    """{model: (row, Vt)} of the template's devices and the kit's variants of them."""
    devices = template["devices"]
    out = {m: (d["row"], d["vt"]) for m, d in devices.items()}
    for variant, base in VARIANTS.items():
        if base in out:
            out[variant] = out[base]
    return out


# =============================================================================================
# The swap
# =============================================================================================
@dataclass(frozen=True)
class Target:
    """The model a device is given, and its length and width in nm where the mix sets them."""
    model: str
    l_nm: int | None = None
    w_nm: int | None = None


def targets(sub, mix, template, low=None):
    """{device name: Target} of a mix: every device gets its row's model, pfet_01v8_lvt at the
    template's least length. Under the rule, `low` devices get the all-low models and the rest
    the kit's."""
    lvt_l = template["devices"][PFETS["lvt"]]["l_min_nm"]

    def target(model):
        return Target(model, lvt_l if model == PFETS["lvt"] else None)

    out = {}
    for d in sub.devices:
        if mix == RULE:
            chosen = mix_named(ALL_LOW if d in (low or []) else KIT)
        else:
            chosen = mix
        out[d.name] = target(chosen.pfet if d.row == "p" else chosen.nfet)
    return out


def _um(nm):
    return f"{nm / 1000:g}"


def swap(sub, assigned, template, library, name):
    """(subckt text named `name`, [resized devices]) of `sub` with each device given its
    Target. A device keeps its model where the target has the same row and Vt (a kit variant
    stays itself, at its own size), takes the length and width that the target sets, and is
    widened to the model's least width otherwise. A length is never changed unless the target
    sets it, so a device under the template's least length fails, as does a model that the
    library lacks."""
    classes = device_rows(template)
    limits = template["devices"]
    notes, lines = [], []
    for line in sub.lines:
        if not isinstance(line, Device):
            lines.append(line)
            continue
        d = line
        target = assigned.get(d.name, Target(d.model))
        if target.model.lower() not in library:
            raise StudyError(f"{d.name}: the combined models have no {target.model}")
        if target.model not in classes:
            raise StudyError(f"{d.name}: {target.model} is not a device of the template")
        if classes[target.model][0] != d.row:
            raise StudyError(f"{d.name}: a {d.row}-row device can't be a {target.model}")
        model = d.model if classes.get(d.model) == classes[target.model] else target.model
        w_nm = round(d.size_um("w") * 1000)
        l_nm = round(d.size_um("l") * 1000)
        new_w = w_nm if target.w_nm is None else target.w_nm
        new_l = l_nm if target.l_nm is None else target.l_nm
        if model not in VARIANTS:
            least = limits[model]
            if target.w_nm is None:
                new_w = max(new_w, least["w_min_nm"])
            if new_l < least["l_min_nm"] or new_w < least["w_min_nm"]:
                raise StudyError(
                    f"{d.name}: {model.removeprefix(PREFIX)} at W {_um(new_w)} um, L "
                    f"{_um(new_l)} um is under the template's least size (W "
                    f"{_um(least['w_min_nm'])} um, L {_um(least['l_min_nm'])} um)")
        if (new_w, new_l) != (w_nm, l_nm):
            notes.append({"device": d.name, "model": model, "w_from": w_nm, "w_to": new_w,
                          "l_from": l_nm, "l_to": new_l})
        params = []
        for word in d.params:
            key = word.partition("=")[0].lower()
            params.append(f"w={_um(new_w)}" if key == "w" else
                          f"l={_um(new_l)}" if key == "l" else word)
        lines.append(" ".join([d.name, d.drain, d.gate, d.source, d.bulk, model] + params))
    head = f".subckt {name} {' '.join(sub.ports)}"
    return "\n".join([head] + lines + [f".ends {name}"]) + "\n", notes


def with_sense(sub, stages):
    """A copy of `sub` whose rail devices of each stage meet the rail through ports of their
    own (SP0, SN0, SP1, ...), so that a deck can sense each stage's supply and ground charge."""
    moved = {}
    for k, stage in enumerate(stages):
        for row, rail, port in (("p", "VPWR", f"SP{k}"), ("n", "VGND", f"SN{k}")):
            for d in stage.rail_devices(row):
                moved[d.name] = (rail, port)
    lines = []
    for line in sub.lines:
        if isinstance(line, Device) and line.name in moved:
            rail, port = moved[line.name]
            d = line
            line = Device(d.name, port if d.drain == rail else d.drain, d.gate,
                          port if d.source == rail else d.source, d.bulk, d.model, d.params,
                          d.row)
        lines.append(line)
    ports = sub.ports + [f"S{r}{k}" for k in range(len(stages)) for r in "PN"]
    out = type(sub)(sub.name, ports, lines)
    out.devices = [line for line in lines if isinstance(line, Device)]
    return out
