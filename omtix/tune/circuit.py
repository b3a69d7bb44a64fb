# ---------------------------------------------------------------------------------------------
# circuit.py: candidate schematics written as kit CDL
# ---------------------------------------------------------------------------------------------
import math
from dataclasses import dataclass

from .. import tech

NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8_hvt"
GRID_NM = 5


@dataclass(frozen=True)
class Candidate:
    id: str
    about: str
    cdl: str
    in_tree: bool = True        # lutmux4_1: still the specification's transmission-gate tree


def fingers(w_um, limit_nm):
    """Finger widths (nm) of a device of total width w_um: the fewest equal fingers within the
    row's limit, each on the 5 nm grid."""
    total = round(w_um * 1000)
    count = max(1, math.ceil(total / limit_nm - 1e-9))
    each = GRID_NM * math.ceil(total / count / GRID_NM - 1e-9)
    if each > limit_nm:
        each = limit_nm
    return [each] * count


class Circuit:
    """One subcircuit, its header comment lines first."""

    def __init__(self, name, ports, header):
        rows = tech.load()["rows"]
        self.limit = {"n": rows["nfet_w_max_nm"], "p": rows["pfet_w_max_nm"]}
        self.name, self.ports = name, list(ports)
        self.lines = [f"* {line}" if line else "*" for line in header]
        self.lines.append(f".SUBCKT {name} {' '.join(self.ports)}")

    def note(self, text):
        self.lines.append(f"* {text}")

    def fet(self, row, name, drain, gate, source, w_um, finger_um=None):
        """A device of total width w_um, as fingers of at most finger_um or the row's limit."""
        model, bulk = (NFET, "VNB") if row == "n" else (PFET, "VPB")
        limit = self.limit[row] if finger_um is None else min(self.limit[row],
                                                               round(finger_um * 1000))
        widths = fingers(w_um, limit)
        for k, w in enumerate(widths):
            label = name if len(widths) == 1 else f"{name}_{k + 1}"
            self.lines.append(f"XM{row.upper()}_{label} {drain} {gate} {source} {bulk} {model} "
                              f"w={w / 1000:g} l=0.15")

    def inv(self, name, a, y, wn, wp, finger_um=None):
        self.fet("n", name, y, a, "VGND", wn, finger_um)
        self.fet("p", name, y, a, "VPWR", wp, finger_um)

    def tg(self, name, a, b, on_high, on_low, wn, wp):
        """A transmission gate between a and b, on while on_high is 1 (on_low its complement)."""
        self.fet("n", name, a, on_high, b, wn)
        self.fet("p", name, a, on_low, b, wp)

    def text(self):
        return "\n".join(self.lines + [f".ENDS {self.name}"]) + "\n"
