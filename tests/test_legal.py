# ---------------------------------------------------------------------------------------------
# test_legal.py: cell spec and sign-off agree on legal inputs
# ---------------------------------------------------------------------------------------------
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def _signoff_legal():
    with open(ROOT / "signoff" / "omtix.toml", "rb") as f:
        config = tomllib.load(f)
    return {c["name"]: c["legal"] for c in config.get("cell", []) if "legal" in c}


def _spec_legal():
    found = {}
    for path in sorted((ROOT / "cells").glob("*.toml")):
        with open(path, "rb") as f:
            spec = tomllib.load(f)
        if "legal" in spec:
            found[spec["cell"]] = spec["legal"]
    return found


def test_every_legal_entry_is_the_cell_specs():
    # The cell spec is where the legal inputs are written; sign-off gets the same string.
    assert _spec_legal(), "no cell spec has a legal entry"
    assert _signoff_legal() == _spec_legal()
