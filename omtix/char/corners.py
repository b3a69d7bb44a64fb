# ---------------------------------------------------------------------------------------------
# corners.py: characterisation corners from the sign-off limits
# ---------------------------------------------------------------------------------------------
import tomllib
from dataclasses import dataclass
from pathlib import Path

from .. import tech

LIMITS = tech.ROOT / "signoff" / "omtix.limits.toml"


class CornerError(Exception):
    """A corner that the specification does not name, or a limits file that can't be read."""


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float

    @property
    def tag(self):
        """The kit's name of the corner, as in sky130_fd_sc_hd__tt_025C_1v80."""
        temp = f"n{abs(round(self.temp)):02d}" if self.temp < 0 else f"{round(self.temp):03d}"
        return f"{self.process}_{temp}C_{self.vdd:.2f}".replace(".", "v")

    @property
    def library(self):
        return f"omtix_{self.name}_{self.vdd:.2f}".replace(".", "v")


def load(path=LIMITS):
    """Every [[corner]] of the limits file, in its order."""
    path = Path(path)
    try:
        with open(path, "rb") as f:
            raw = tomllib.load(f)
    except (OSError, tomllib.TOMLDecodeError) as exc:
        raise CornerError(f"can't read the corners of {path}: {exc}") from None
    out = []
    for item in raw.get("corner", []):
        try:
            out.append(Corner(item["name"], item["process"], float(item["vdd"]),
                              float(item["temp"])))
        except (KeyError, TypeError, ValueError) as exc:
            raise CornerError(f"{path}: a [[corner]] lacks or garbles {exc}") from None
    if not out:
        raise CornerError(f"{path} names no [[corner]]")
    return out


def pick(names, path=LIMITS):
    corners = {c.name: c for c in load(path)}
    unknown = [n for n in names if n not in corners]
    if unknown:
        raise CornerError(f"unknown corner {', '.join(unknown)}: the specification names "
                          f"{', '.join(corners)}")
    return [corners[n] for n in names]
