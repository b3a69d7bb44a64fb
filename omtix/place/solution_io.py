# ---------------------------------------------------------------------------------------------
# solution_io.py: read, check and write placer solution files
# ---------------------------------------------------------------------------------------------
import json
from pathlib import Path

from omtix import tech

REQUIRED = ("cell", "width_sites", "devices", "pads", "li1", "bridges", "links", "met1", "mcons",
            "pins")

# entry keys and their kinds
ENTRY = {
    "devices": {"name": "str", "model": "str", "row": "row", "w_nm": "int", "l_nm": "int",
                "column": "int", "left": "str", "gate": "str", "right": "str"},
    "pads":    {"column": "int", "level": "level", "net": "str", "gates": "columns"},
    "li1":     {"row": "lirow", "h": "int", "net": "str"},
    "bridges": {"edge": "int", "row": "row", "net": "str"},
    "links":   {"h": "int", "rows": "linkrows", "net": "str"},
    "met1":    {"h": "int", "t": "int", "net": "str"},
    "mcons":   {"h": "int", "t": "int", "net": "str"},
    "pins":    {"net": "str", "row": "lirow", "h": "int"},
}
OPTIONAL = {"devices": {"flip": "bit"}}
KINDS = {"row": ("n", "p"), "lirow": ("a", "b", "c", "d"), "linkrows": ("ab", "bc", "cd")}


class SolutionError(Exception):
    """A solution file that can't serve: missing, not JSON, or with wrong keys, types or bounds."""


def load_solution(path, template=None) -> dict:
    """Read a solution JSON and check it (see `check_solution`)."""
    path = Path(path)
    try:
        text = path.read_text(encoding="utf-8")
    except FileNotFoundError:
        raise SolutionError(f"solution file not found: {path}") from None
    except (OSError, UnicodeDecodeError) as exc:
        raise SolutionError(f"solution file {path} can't be read: {exc}") from None
    try:
        sol = json.loads(text)
    except json.JSONDecodeError as exc:
        raise SolutionError(f"solution file {path} is not valid JSON: {exc}") from None
    check_solution(sol, template, where=str(path))
    return sol


def dump_solution(sol: dict, path, template=None) -> None:
    """Check a solution and write it as canonical JSON (sorted keys, 1-space indent, newline,
    nothing added)."""
    check_solution(sol, template, where="solution to write")
    Path(path).write_text(json.dumps(sol, sort_keys=True, indent=1) + "\n", encoding="utf-8")


def check_solution(sol, template=None, where="solution") -> None:
    """Keys, types and grid bounds of a solution dict; SolutionError naming the first fault.

    Bounds: columns 0 .. W-1, edges 0 .. W, half-columns 0 .. 2W, met1 and mcon tracks from
    [met1] tracks, pad levels from [contacts] levels_nm, widths up to the row's maximum, models
    from [devices]. Entries carry exactly their keys, so that a file of the first style (a pad's
    gate_column, a bridge on row pt) is refused by name.
    """
    t = template if template is not None else tech.load()
    raw = t.raw if hasattr(t, "raw") else t

    def fail(msg):
        raise SolutionError(f"{where}: {msg}")

    if not isinstance(sol, dict):
        fail(f"top level is {type(sol).__name__}, not an object")
    missing = [k for k in REQUIRED if k not in sol]
    if missing:
        fail(f"missing keys: {', '.join(missing)}")
    if not isinstance(sol["cell"], str) or not sol["cell"]:
        fail(f"cell is {sol['cell']!r}, not a name")
    w = sol["width_sites"]
    if not _is_int(w) or w <= 0:
        fail(f"width_sites is {w!r}, not a positive integer")
    tracks = raw["met1"]["tracks"]
    levels = raw["contacts"]["levels_nm"]
    bounds = {"column": (0, w - 1), "edge": (0, w), "h": (0, 2 * w),
              "t": (min(tracks), max(tracks))}
    w_max = {"n": raw["rows"]["nfet_w_max_nm"], "p": raw["rows"]["pfet_w_max_nm"]}

    for key, fields in ENTRY.items():
        items = sol[key]
        if not isinstance(items, list):
            fail(f"{key} is {type(items).__name__}, not a list")
        optional = OPTIONAL.get(key, {})
        for n, item in enumerate(items):
            at = f"{key}[{n}]"
            if not isinstance(item, dict):
                fail(f"{at} is {type(item).__name__}, not an object")
            extra = sorted(set(item) - set(fields) - set(optional))
            if extra:
                fail(f"{at} has unknown keys {', '.join(map(repr, extra))}; a {key} entry "
                     f"holds {', '.join(list(fields) + list(optional))}")
            for field, kind in {**fields, **optional}.items():
                if field not in item:
                    if field in optional:
                        continue
                    fail(f"{at} lacks {field!r}")
                _check_field(fail, f"{at}.{field}", field, kind, item[field], bounds, levels, w)

            if key == "devices":
                dev = raw["devices"].get(item["model"])
                if dev is None:
                    fail(f"{at}.model {item['model']!r} is not in the template's [devices]")
                if dev["row"] != item["row"]:
                    fail(f"{at} is a {dev['row']} device in row {item['row']!r}")
                if item["w_nm"] > w_max[item["row"]]:
                    fail(f"{at}.w_nm = {item['w_nm']} exceeds the row's "
                         f"{w_max[item['row']]} nm")
            if key in ("met1", "mcons") and item["t"] not in tracks:
                fail(f"{at}.t = {item['t']} is not a met1 track {tracks}")


def _check_field(fail, at, field, kind, v, bounds, levels, w):
    if kind == "str" and (not isinstance(v, str) or not v):
        fail(f"{at} is {v!r}, not a name")
    if kind in KINDS and v not in KINDS[kind]:
        fail(f"{at} is {v!r}, not one of " + ", ".join(repr(k) for k in KINDS[kind]))
    if kind == "bit" and (not _is_int(v) or v not in (0, 1)):
        fail(f"{at} is {v!r}, not 0 or 1")
    if kind == "level" and (not _is_int(v) or v not in levels):
        fail(f"{at} is {v!r}, not a contact level {levels}")
    if kind == "columns":
        if not isinstance(v, list) or not v:
            fail(f"{at} is {v!r}, not a non-empty list of columns")
        for c in v:
            if not _is_int(c) or not 0 <= c <= w - 1:
                fail(f"{at} holds {c!r}, not a column 0 .. {w - 1} (width {w} sites)")
        if len(set(v)) != len(v):
            fail(f"{at} lists a column twice: {v}")
    if kind == "int":
        if not _is_int(v):
            fail(f"{at} is {v!r}, not an integer")
        lo, hi = bounds.get(field, (1, None))
        if v < lo or (hi is not None and v > hi):
            fail(f"{at} = {v} is outside {lo} .. {hi if hi is not None else ''} "
                 f"(width {w} sites)")


def _is_int(v):
    return isinstance(v, int) and not isinstance(v, bool)
