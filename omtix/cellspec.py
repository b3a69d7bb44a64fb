"""Read a cell spec, `cells/CELL.toml`.

In: the path. Out: the spec as a dict, checked for the keys that the placer needs (cell, pins,
activity, place.budget_work, place.seed). A missing or garbled file is a CellSpecError.
"""
import tomllib
from pathlib import Path


class CellSpecError(Exception):
    """A cell spec that is missing, garbled or incomplete."""


def read(path) -> dict:
    path = Path(path)
    if not path.is_file():
        raise CellSpecError(f"cell spec not found: {path}")
    try:
        with open(path, "rb") as f:
            spec = tomllib.load(f)
    except tomllib.TOMLDecodeError as exc:
        raise CellSpecError(f"cell spec {path} is not valid TOML: {exc}") from None
    for key in ("cell", "pins", "activity", "place"):
        if key not in spec:
            raise CellSpecError(f"cell spec {path} lacks {key!r}")
    for key in ("budget_work", "seed"):
        if key not in spec["place"]:
            raise CellSpecError(f"cell spec {path} lacks place.{key}")
    return spec
