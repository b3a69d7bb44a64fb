# ---------------------------------------------------------------------------------------------
# shapes.py: rectangles in nm on the style's layers
# ---------------------------------------------------------------------------------------------
from typing import NamedTuple, Optional

LAYERS = ("ndiff", "pdiff", "poly", "gate", "licon", "li1", "mcon", "met1",
          "nwell", "nsdm", "psdm", "hvtp", "lvtn", "npc", "stdcell")


class Rect(NamedTuple):
    """One rectangle. `net` is None on wells and implants; a gate carries its model in `kind`."""
    layer: str
    x0: int
    y0: int
    x1: int
    y1: int
    net: Optional[str] = None
    kind: Optional[str] = None

    def width_nm(self) -> int:
        return self.x1 - self.x0

    def height_nm(self) -> int:
        return self.y1 - self.y0
