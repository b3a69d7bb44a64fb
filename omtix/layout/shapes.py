"""Rectangles in nm on the layers that the layout style uses.

In: nothing. Out: the `Rect` record shared by the geometry builder, the checker and the .mag
writer. Layers are neutral names: ndiff, pdiff, poly, gate, licon, li1, mcon, met1, nwell, nsdm,
psdm, hvtp, lvtn, npc, stdcell. Rects of one layer may overlap; `net` names the net a conductor
belongs to (None for wells and implants); a `gate` rect carries the device's model in `kind`.
"""
from typing import NamedTuple, Optional

LAYERS = ("ndiff", "pdiff", "poly", "gate", "licon", "li1", "mcon", "met1",
          "nwell", "nsdm", "psdm", "hvtp", "lvtn", "npc", "stdcell")


class Rect(NamedTuple):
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
