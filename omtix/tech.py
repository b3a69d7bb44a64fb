"""The cell template and the column distances derived from its rule values.

In: `tech/sky130_template.toml` (or another template path). Out: a `Template` with the raw
tables and the derived distances, in columns and nm, that the placer and the checker use.
A template that names a kit not under $PDK_ROOT, or lacks a table, is an error.
"""
import math
import os
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DEFAULT_TEMPLATE = ROOT / "tech" / "sky130_template.toml"
REQUIRED = ("grid", "rails", "bands", "rows", "channel", "met1", "device", "rules", "devices",
            "capacitance")


class TemplateError(Exception):
    """A template that can't serve: missing, garbled, incomplete or naming an absent kit."""


@dataclass(frozen=True)
class Distances:
    """Column distances derived from the rules (see `derive`)."""
    shared_contact_cols: int      # neighbouring gates that share a contacted diffusion edge
    stack_cols: int               # an uncontacted series stack (one gate a column)
    break_cols: int               # least column difference of two gates whose diffusions are apart
    vt_change_cols: int           # least column difference of two gates of different Vt in a row
    first_gate_col: int           # first column that may hold a gate
    last_gate_from_right: int     # W - this is the last column that may hold a gate
    break_gap_nm: int             # diffusion gap that a break leaves
    short_break_gap_nm: int       # the gap one column short of a break


class Template:
    """The parsed template: `t.raw[...]` for tables, `t.dist` for the derived distances."""

    def __init__(self, raw: dict, path: Path):
        self.raw = raw
        self.path = path
        self.dist = derive(raw)

    def __getitem__(self, key):
        return self.raw[key]

    @property
    def site_nm(self) -> int:
        return self.raw["grid"]["site_nm"]

    @property
    def height_nm(self) -> int:
        return self.raw["grid"]["height_nm"]

    def track_y_nm(self, t: int) -> int:
        g = self.raw["grid"]
        return g["track_offset_nm"] + g["track_nm"] * t

    def half_x_nm(self, h: int) -> int:
        return self.raw["grid"]["half_column_nm"] * h


def derive(raw: dict) -> Distances:
    """Column distances from the rule values.

    A diffusion ends `contact_to_diff_end_nm` past its last contact centre; contacts sit on site
    edges. Two diffusions whose nearest contacts are `k` edges apart leave k * site - 2 * end.
    Gates are one a column, so neighbouring gates are 1 column apart whether they share a contact
    (the contact fits between gates when site - poly - licon >= 2 * licon.11) or not.
    """
    site = raw["grid"]["site_nm"]
    dev = raw["device"]
    rules = raw["rules"]
    end = dev["contact_to_diff_end_nm"]
    # a contact between two gates one column apart must keep licon.11 to both
    gap_each_side = (site - dev["poly_width_nm"] - dev["licon_nm"]) / 2
    if gap_each_side < rules["licon_11_to_gate_lvt"]:
        raise TemplateError(f"a contact between neighbouring gates leaves {gap_each_side} nm, "
                            f"less than licon.11 {rules['licon_11_to_gate_lvt']} nm")
    if site - dev["poly_width_nm"] < rules["poly_2_spacing"]:
        raise TemplateError("gates one site apart break poly.2")
    edges = math.ceil((rules["difftap_3_diff_spacing"] + 2 * end) / site)
    break_cols = edges + 1            # device a: edges c, c+1; device b: edges c+1+edges, ...
    # different Vt: the gates' Vt layers keep lvtn.3a / hvtp.4 and the diffusions are apart
    vt_gates = math.ceil((max(rules["lvtn_3a_fet_spacing"], rules["hvtp_4_fet_spacing"])
                          + dev["poly_width_nm"]) / site)
    vt_change = max(vt_gates, break_cols)
    margin = rules["difftap_edge_margin"]
    # a gate in column c puts diffusion at 460 c - end; it must stay margin inside x = 0
    first = math.ceil((end + margin) / site)
    return Distances(
        shared_contact_cols=1,
        stack_cols=1,
        break_cols=break_cols,
        vt_change_cols=vt_change,
        first_gate_col=first,
        last_gate_from_right=first + 1,
        break_gap_nm=edges * site - 2 * end,
        short_break_gap_nm=(edges - 1) * site - 2 * end,
    )


def load(path=None) -> Template:
    """Read and check a template; raise TemplateError with a clear message if it can't serve."""
    path = Path(path) if path else DEFAULT_TEMPLATE
    try:
        with open(path, "rb") as f:
            raw = tomllib.load(f)
    except FileNotFoundError:
        raise TemplateError(f"template not found: {path}") from None
    except tomllib.TOMLDecodeError as exc:
        raise TemplateError(f"template {path} is not valid TOML: {exc}") from None
    missing = [k for k in REQUIRED if k not in raw]
    if missing:
        raise TemplateError(f"template {path} lacks tables: {', '.join(missing)}")
    kit = raw.get("kit")
    pdk_root = os.environ.get("PDK_ROOT", "")
    if not kit or not pdk_root or not (Path(pdk_root) / kit).is_dir():
        raise TemplateError(f"template {path} names kit {kit!r}, which is not under "
                            f"$PDK_ROOT ({pdk_root or 'unset'})")
    return Template(raw, path)
