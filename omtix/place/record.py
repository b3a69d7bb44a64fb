# ---------------------------------------------------------------------------------------------
# record.py: proof records kept at the end of a cell spec
# ---------------------------------------------------------------------------------------------
import json
import re
from pathlib import Path

RULE = "# " + "=" * 93
TITLE = "# Proof record"
NOTE = ("# Written by `omtix prove` (make prove) from the staged proof and Z3's steps 1 and 3; "
        "the\n# next run of it writes this part again.")
BARE = re.compile(r"^[A-Za-z0-9_-]+$")


class RecordError(Exception):
    """A record that TOML can't hold as written."""


def _key(name):
    return name if BARE.match(name) else json.dumps(name)


def _value(v):
    if isinstance(v, bool):
        return "true" if v else "false"
    if isinstance(v, int):
        return str(v)
    if isinstance(v, float):
        if v != v or v in (float("inf"), float("-inf")):
            raise RecordError(f"{v} has no place in a proof record")
        return repr(v)
    if isinstance(v, str):
        return json.dumps(v)
    if isinstance(v, (list, tuple)):
        return "[" + ", ".join(_value(x) for x in v) + "]"
    raise RecordError(f"a {type(v).__name__} has no place in a proof record")


def _table(path, table, array=False):
    lines = [f"[[{path}]]" if array else f"[{path}]"]
    nested = []
    for name, v in table.items():
        if isinstance(v, dict):
            nested.append((name, v, False))
        elif isinstance(v, list) and v and all(isinstance(x, dict) for x in v):
            nested.append((name, v, True))
        else:
            lines.append(f"{_key(name)} = {_value(v)}")
    for name, v, many in nested:
        where = f"{path}.{_key(name)}"
        for item in (v if many else [v]):
            lines.append("")
            lines += _table(where, item, array=many)
    return lines


def render(tables):
    """The record part of a cell spec for {table name: dict}."""
    lines = [RULE, TITLE, RULE, NOTE]
    for name, table in tables.items():
        lines.append("")
        lines += _table(_key(name), table)
    return "\n".join(lines) + "\n"


def write(spec_path, tables):
    """Replace the record part of the cell spec at `spec_path` (or add one at its end)."""
    path = Path(spec_path)
    text = path.read_text(encoding="utf-8")
    head = text.split(f"{RULE}\n{TITLE}\n", 1)[0].rstrip("\n")
    path.write_text(head + "\n\n" + render(tables), encoding="utf-8")
