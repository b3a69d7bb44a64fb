# ---------------------------------------------------------------------------------------------
# tech.py: the cell template and distances derived from it
# ---------------------------------------------------------------------------------------------
import math
import os
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DEFAULT_TEMPLATE = ROOT / "tech" / "sky130_template.toml"
REQUIRED = ("grid", "rails", "bands", "rows", "channel", "contacts", "met1", "router", "device",
            "rules", "devices", "capacitance")
# grid offsets searched for what blocks a landing; a blocked offset at the edge is refused
ACCESS_SPAN = 4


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
    level_gap: int                # least level steps between poly of two nets in one column


@dataclass(frozen=True)
class PinAccess:
    """Where the router can land on a pin (layout style section 9.1, pin.access). Offsets are
    (dh, dt) from the landing on the routing grid, both signs included."""
    li1_met1: frozenset           # another net's met1 node that blocks an L1M1_PR landing
    li1_mcon: frozenset           # another net's mcon that blocks it
    met1_met1: frozenset          # another net's met1 node that blocks an M1M2_PR landing
    met1_mcon: frozenset          # another net's mcon that blocks it
    li1_tracks: frozenset         # tracks whose L1M1_PR pad keeps met1.2 from both rails
    met1_tracks: frozenset        # tracks whose M1M2_PR pad does


class Template:
    """The parsed template: `t.raw[...]` for tables, `t.dist` for the derived distances and
    `t.access` for where the router can land on a pin."""

    def __init__(self, raw: dict, path: Path):
        self.raw = raw
        self.path = path
        self.dist = derive(raw)
        self.access = pin_access(raw)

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

    def contact_window(self, n_w_nm=None, p_w_nm=None):
        """Least and greatest poly licon centre y beside an n device of width n_w_nm and a p
        device of width p_w_nm (None: no device of that row)."""
        return contact_window(self.raw, n_w_nm, p_w_nm)

    def levels(self, n_w_nm=None, p_w_nm=None):
        """The contact levels (licon centre y) that such devices allow."""
        lo, hi = self.contact_window(n_w_nm, p_w_nm)
        return [y for y in self.raw["contacts"]["levels_nm"] if lo <= y <= hi]


def contact_window(raw, n_w_nm=None, p_w_nm=None):
    """licon.14 keeps a poly licon 190 from n diffusion; licon.9 (110 to psdm) and psdm.5a (125
    around p diffusion) keep it 235 from p diffusion. Without a device the window is open."""
    rows, rules, bands = raw["rows"], raw["rules"], raw["bands"]
    half = raw["device"]["licon_nm"] // 2
    lo, hi = -10 ** 9, 10 ** 9
    if n_w_nm is not None:
        lo = rows["ndiff_bottom_nm"] + n_w_nm + rules["licon_14_poly_contact_to_diff"] + half
    if p_w_nm is not None:
        keep = max(rules["licon_14_poly_contact_to_diff"],
                   rules["licon_9_psdm_spacing"] + bands["psdm_pdiff_enclosure_nm"])
        hi = rows["pdiff_top_nm"] - p_w_nm - keep - half
    return lo, hi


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

    # two pads, a pad and a jog or two jogs of different nets in one column, or two pads in
    # neighbouring columns (which overlap in x), keep poly.2 in y
    con = raw["contacts"]
    levels = con["levels_nm"]
    steps = {b - a for a, b in zip(levels, levels[1:])}
    if len(steps) != 1:
        raise TemplateError(f"contact levels {levels} are not evenly spaced")
    step = steps.pop()
    if site - con["pad_poly_x_nm"] >= rules["poly_2_spacing"]:
        raise TemplateError("pads in neighbouring columns keep poly.2 in x; the style assumes "
                            "they do not")
    reach = max(con["pad_poly_y_nm"], con["jog_poly_y_nm"]) + rules["poly_2_spacing"]
    level_gap = math.ceil(reach / step)
    return Distances(
        shared_contact_cols=1,
        stack_cols=1,
        break_cols=break_cols,
        vt_change_cols=vt_change,
        first_gate_col=first,
        last_gate_from_right=first + 1,
        break_gap_nm=edges * site - 2 * end,
        short_break_gap_nm=(edges - 1) * site - 2 * end,
        level_gap=level_gap,
    )


def pin_access(raw: dict) -> PinAccess:
    """What keeps the router's vias off a pin, from the kit's via sizes and met1.2 and mcon.2.

    The router lands on a li1 pin with L1M1_PR (an mcon and its met1 pad) and on met1 with
    M1M2_PR. Another net's met1 node is a square of wire width, and its mcon is the mcon with
    a pad that a join beside it stretches to half a step less half a wire either way. The
    model lands with the vias as the kit's LEF defines them (the pad's long side along met1);
    the geometry checker also accepts the turned ones.
    """
    grid, met1, rules = raw["grid"], raw["met1"], raw["rules"]
    half, track = grid["half_column_nm"], grid["track_nm"]
    wire = met1["wire_width_nm"]
    cut = (raw["device"]["mcon_nm"],) * 2
    node = (wire, wire)
    pad = (max(met1["via_pad_x_nm"], 2 * half - wire), met1["via_pad_y_nm"])
    l1m1 = _pair(raw["router"], "l1m1_pad_nm")
    m1m2 = _pair(raw["router"], "m1m2_pad_nm")
    space_met1, space_mcon = rules["met1_2_spacing"], rules["mcon_2_spacing"]

    def near(a, b, dh, dt, space):
        # Magic's corner convention: apart when either gap keeps the rule
        gx = dh * half - (a[0] + b[0]) / 2
        gy = dt * track - (a[1] + b[1]) / 2
        return gx < space and gy < space

    def offsets(blocks):
        found = {(dh, dt) for dh in range(ACCESS_SPAN + 1) for dt in range(ACCESS_SPAN + 1)
                 if blocks(dh, dt)}
        if any(ACCESS_SPAN in k for k in found):
            raise TemplateError(f"a pin landing is blocked {ACCESS_SPAN} grid steps away; the "
                                f"template's via sizes can't serve")
        return frozenset((sh * dh, st * dt) for dh, dt in found for sh in (1, -1)
                         for st in (1, -1))

    rail = raw["rails"]["met1_width_nm"] / 2
    height = grid["height_nm"]

    def clear_of_rails(size):
        out = set()
        for t in met1["tracks"]:
            y = grid["track_offset_nm"] + track * t
            if y - size[1] / 2 - rail >= space_met1 and height - rail - y - size[1] / 2 \
                    >= space_met1:
                out.add(t)
        return frozenset(out)

    return PinAccess(
        li1_met1=offsets(lambda dh, dt: near(l1m1, node, dh, dt, space_met1)),
        li1_mcon=offsets(lambda dh, dt: near(l1m1, pad, dh, dt, space_met1)
                         or near(cut, cut, dh, dt, space_mcon)),
        met1_met1=offsets(lambda dh, dt: near(m1m2, node, dh, dt, space_met1)),
        met1_mcon=offsets(lambda dh, dt: near(m1m2, pad, dh, dt, space_met1)),
        li1_tracks=clear_of_rails(l1m1),
        met1_tracks=clear_of_rails(m1m2),
    )


def _pair(table, key):
    value = table[key]
    if not (isinstance(value, list) and len(value) == 2
            and all(isinstance(v, int) and v > 0 for v in value)):
        raise TemplateError(f"router.{key} must be [x, y] in whole nm (got {value!r})")
    return tuple(value)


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
