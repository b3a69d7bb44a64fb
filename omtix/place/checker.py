# ---------------------------------------------------------------------------------------------
# checker.py: a cell's rectangles judged against the template's rules
# ---------------------------------------------------------------------------------------------
from dataclasses import dataclass

from omtix.layout.shapes import LAYERS, Rect

# conductor class of each layer: a gate is poly for joining and for poly.2
CONDUCTOR = {"ndiff": "ndiff", "pdiff": "pdiff", "poly": "poly", "gate": "poly",
             "licon": "licon", "li1": "li1", "mcon": "mcon", "met1": "met1"}
# contacts: which classes a contact joins where it overlaps them
CONTACT_JOINS = {"licon": ("ndiff", "pdiff", "poly", "li1"), "mcon": ("li1", "met1")}
# spacing between different pieces of one layer group: (group, layers, [rules] key, rule name).
# Spacing follows Magic's corner convention: two shapes fail only when both their x gap and their
# y gap are below the rule, so diagonal neighbours are not judged by Euclidean distance.
SPACING = (("diff", ("ndiff", "pdiff"), "difftap_3_diff_spacing", "difftap.3"),
           ("poly", ("poly", "gate"), "poly_2_spacing", "poly.2"),
           ("li1", ("li1",), "li_3_spacing", "li.3"),
           ("met1", ("met1",), "met1_2_spacing", "met1.2"),
           ("mcon", ("mcon",), "mcon_2_spacing", "mcon.2"),
           ("licon", ("licon",), "licon_2_spacing", "licon.2"))
WIDTH = (("li1", "li_1_width", "li.1"), ("met1", "met1_1_width", "met1.1"))
AREA = (("li1", "li_6_area_nm2", "li.6"), ("met1", "met1_6_area_nm2", "met1.6"))
# layers that must stay between x = 0 and x = width (rails excepted)
INSIDE = ("ndiff", "pdiff", "poly", "gate", "licon", "li1", "mcon", "met1")
# rule name: (template table, key) of each limit whose value is checked before use
CONTACT_LIMITS = {"licon.8": ("rules", "licon_8_poly_enclosure"),
                  "licon.8a": ("rules", "licon_8a_poly_enclosure"),
                  "li.5": ("rules", "li_5_licon_enclosure"),
                  "licon.9": ("rules", "licon_9_psdm_spacing"),
                  "psdm.5a": ("bands", "psdm_pdiff_enclosure_nm"),
                  "licon.15": ("bands", "npc_licon_enclosure_nm"),
                  "poly.4": ("rules", "poly_4_diff_spacing"),
                  "npc.4": ("rules", "npc_4_gate_spacing")}


@dataclass(frozen=True)
class Finding:
    """One failed rule: its name, a message with coordinates in um, and the nets involved."""
    rule: str
    message: str
    nets: tuple = ()

    def __str__(self):
        return f"{self.rule}: {self.message}"


class CheckError(Exception):
    """The cell fails the checker; `findings` holds every finding."""

    def __init__(self, findings):
        self.findings = list(findings)
        super().__init__("geometry check failed:\n" + "\n".join(f"  {f}" for f in self.findings))


def check_or_raise(width_sites, rects, pin_nets, template):
    """As `check`, but raise CheckError with every finding; returns None when the cell passes."""
    findings = check(width_sites, rects, pin_nets, template)
    if findings:
        raise CheckError(findings)


def check(width_sites, rects, pin_nets, template) -> list:
    """Every finding of the cell's rects against the template's rules; empty means it passes.

    `pin_nets` holds net names, or (net, x_nm, y_nm) points that must sit on li1 of that net;
    `template` is an `omtix.tech.Template` or its raw dict.
    """
    raw = template.raw if hasattr(template, "raw") else template
    try:
        rules = raw["rules"]
        site_nm = raw["grid"]["site_nm"]
        height_nm = raw["grid"]["height_nm"]
        rail_half_nm = raw["rails"]["met1_width_nm"] // 2
        strip_half_nm = raw["rails"]["li1_strip_half_nm"]
        devices = raw["devices"]
        for _group, _layers, key, _name in SPACING:
            rules[key]
        for key in ("li_1_width", "met1_1_width", "li_6_area_nm2", "met1_6_area_nm2",
                    "licon_11_to_gate", "licon_11_to_gate_lvt", "licon_14_poly_contact_to_diff",
                    "lvtn_3a_fet_spacing", "hvtp_4_fet_spacing", "lvtn_9_lvtn_hvtp",
                    "difftap_edge_margin"):
            rules[key]
        limits = _contact_limits(raw)
        landing = _landing(raw)
    except (KeyError, TypeError, ValueError) as exc:
        return [Finding("template", f"the template lacks {exc}; the check can't run")]

    out = []
    good = []
    for r in rects:
        if getattr(r, "layer", None) not in LAYERS:
            out.append(Finding("rect", f"unknown layer in {r!r}"))
        elif not all(_whole(v) for v in (r.x0, r.y0, r.x1, r.y1)):
            out.append(Finding("rect", f"{r.layer} rect {r!r} has coordinates that are not "
                                       f"whole nm", _nets(r)))
        elif r.x1 <= r.x0 or r.y1 <= r.y0:
            out.append(Finding("rect", f"{r.layer} rect at {_at(r)} is empty", _nets(r)))
        else:
            good.append(r)
    by_layer = {name: [r for r in good if r.layer == name] for name in LAYERS}

    out += _width(width_sites, by_layer, site_nm, height_nm, rail_half_nm, strip_half_nm)
    out += _edge_margin(width_sites * site_nm, by_layer, rules["difftap_edge_margin"])
    out += _row_margin(height_nm, by_layer, rules["difftap_edge_margin"],
                       rules["poly_2_spacing"] // 2)
    found, conductors, placed = _connectivity(by_layer, pin_nets)
    out += found
    out += _pin_access(conductors, placed, landing)
    for group, layers, key, name in SPACING:
        rs = [r for layer in layers for r in by_layer[layer]]
        bridges = by_layer["gate"] if group == "diff" else []
        out += _spacing(group, rs, _pieces(rs, bridges), rules[key], name)
    for layer, key, name in WIDTH:
        out += _min_width(layer, by_layer[layer], rules[key], name)
    for layer, key, name in AREA:
        rs = by_layer[layer]
        out += _min_area(layer, rs, _pieces(rs), rules[key], name)
    gates, unknown = _gates(by_layer["gate"], devices)
    out += unknown
    diff_cts, poly_cts = _licons(by_layer)
    out += _contacts(by_layer, diff_cts, poly_cts, gates, rules)
    out += _poly_to_diff(by_layer, limits["poly.4"])
    out += _npc_to_gates(by_layer, limits["npc.4"])
    out += _enclosures(by_layer, diff_cts, poly_cts, limits)
    out += _implants(by_layer, poly_cts, limits)
    span = _span(by_layer, height_nm, rail_half_nm)
    if span is None and _whole_sites(width_sites):
        span = (0, width_sites * site_nm)
    if span is not None:
        out += _npc_band(by_layer, poly_cts, span, limits)
    out += _vt(gates, by_layer, rules)
    return out


def _contact_limits(raw):
    """The contact and implant limits in nm by rule name; KeyError, TypeError or ValueError
    where the template lacks one or gives a value that can't serve."""
    limits = {}
    for name, (table, key) in CONTACT_LIMITS.items():
        value = raw[table][key]
        if not _whole(value) or value < 0:
            raise ValueError(f"a usable {table}.{key} (got {value!r})")
        limits[name] = value
    core = raw["bands"]["npc_core"]
    if not (isinstance(core, list) and len(core) == 2 and all(_whole(v) for v in core)
            and core[0] < core[1]):
        raise ValueError(f"a usable bands.npc_core (got {core!r}; needs [y0, y1], y0 < y1)")
    limits["npc.band"] = tuple(core)
    return limits


def _landing(raw):
    """The router's landing on a pin: its vias' met1 pads and mcon, the spacing they keep, and
    the grid of its access points; ValueError where the template lacks a usable value."""
    grid = raw["grid"]
    out = {"mcon": raw["device"]["mcon_nm"], "met1.2": raw["rules"]["met1_2_spacing"],
           "mcon.2": raw["rules"]["mcon_2_spacing"], "half": grid["half_column_nm"],
           "track": grid["track_nm"], "offset": grid["track_offset_nm"]}
    for via, key in (("L1M1_PR", "l1m1_pad_nm"), ("M1M2_PR", "m1m2_pad_nm")):
        pad = raw["router"][key]
        if not (isinstance(pad, list) and len(pad) == 2 and all(_whole(v) and v > 0
                                                                for v in pad)):
            raise ValueError(f"a usable router.{key} (got {pad!r}; needs [x, y])")
        out[via] = tuple(pad)
    for key, value in out.items():
        if isinstance(value, tuple):
            continue
        if not _whole(value) or value <= 0:
            raise ValueError(f"a usable {key} for the pin landing (got {value!r})")
    return out


def _whole(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) \
        and float(value).is_integer()


def _span(by_layer, height_nm, rail_half_nm):
    """The cell's x extent from its stdcell rects, else from its met1 rails; None without both."""
    rail_ys = {(-rail_half_nm, rail_half_nm), (height_nm - rail_half_nm, height_nm + rail_half_nm)}
    frame = by_layer["stdcell"] or [r for r in by_layer["met1"] if (r.y0, r.y1) in rail_ys]
    if not frame:
        return None
    return min(r.x0 for r in frame), max(r.x1 for r in frame)


def _whole_sites(width_sites):
    return isinstance(width_sites, int) and not isinstance(width_sites, bool) and width_sites > 0


# ---- geometry helpers -------------------------------------------------------------------------

def _um(v):
    return f"{v / 1000:.3f}"


def _at(r):
    return f"({_um(r.x0)}, {_um(r.y0)})-({_um(r.x1)}, {_um(r.y1)}) um"


def _nets(*rs):
    return tuple(sorted({r.net for r in rs if r.net is not None}))


def _gaps(a, b):
    """x gap and y gap between two rects (0 where they overlap or touch)."""
    return (max(0, b.x0 - a.x1, a.x0 - b.x1), max(0, b.y0 - a.y1, a.y0 - b.y1))


def _overlap(a, b):
    """x and y overlap lengths; negative where the rects are apart."""
    return (min(a.x1, b.x1) - max(a.x0, b.x0), min(a.y1, b.y1) - max(a.y0, b.y0))


def _touch(a, b):
    """Rects share an edge segment or overlap (a corner alone does not join)."""
    ox, oy = _overlap(a, b)
    return ox >= 0 and oy >= 0 and (ox > 0 or oy > 0)


def _overlaps(a, b):
    ox, oy = _overlap(a, b)
    return ox > 0 and oy > 0


def _between(a, b):
    """The point midway between (or inside the overlap of) two rects, in um."""
    x = (max(a.x0, b.x0) + min(a.x1, b.x1)) / 2
    y = (max(a.y0, b.y0) + min(a.y1, b.y1)) / 2
    return f"({_um(x)}, {_um(y)}) um"


def _pairs(a, b=None, reach=0):
    """Index pairs (i, j) of rects whose x ranges are at most `reach` apart: from one list (i < j)
    when b is None, else i in a and j in b. A sort-and-sweep by x0."""
    same = b is None
    items = [(r.x0, 0, i) for i, r in enumerate(a)]
    if not same:
        items += [(r.x0, 1, j) for j, r in enumerate(b)]
    items.sort()
    lists = (a, a if same else b)
    active = ([], [])
    for x0, side, i in items:
        other = 0 if same else 1 - side
        act = [k for k in active[other] if lists[other][k].x1 + reach >= x0]
        active[other][:] = act
        for k in act:
            if same:
                yield (min(i, k), max(i, k))
            else:
                yield (i, k) if side == 0 else (k, i)
        active[side].append(i)


class _Union:
    def __init__(self, n):
        self.up = list(range(n))

    def find(self, i):
        while self.up[i] != i:
            self.up[i] = self.up[self.up[i]]
            i = self.up[i]
        return i

    def join(self, i, j):
        self.up[self.find(i)] = self.find(j)


def _pieces(rs, bridges=()):
    """Piece id of each rect: rects that touch are one piece; so are rects that touch one bridge
    (a gate joins the diffusion on its two sides into one region for spacing)."""
    u = _Union(len(rs))
    for i, j in _pairs(rs):
        if _touch(rs[i], rs[j]):
            u.join(i, j)
    first = {}
    for i, k in _pairs(rs, list(bridges)):
        if _touch(rs[i], bridges[k]):
            if k in first:
                u.join(i, first[k])
            else:
                first[k] = i
    return [u.find(i) for i in range(len(rs))]


def _union_area(rs):
    """Area in nm2 covered by a list of rects."""
    xs = sorted({x for r in rs for x in (r.x0, r.x1)})
    total = 0
    for xa, xb in zip(xs, xs[1:]):
        spans = sorted((r.y0, r.y1) for r in rs if r.x0 <= xa and r.x1 >= xb)
        covered, top = 0, None
        for y0, y1 in spans:
            if top is None or y0 > top:
                covered += y1 - y0
                top = y1
            elif y1 > top:
                covered += y1 - top
                top = y1
        total += covered * (xb - xa)
    return total


def _clip(r, box):
    return r._replace(x0=max(r.x0, box.x0), y0=max(r.y0, box.y0),
                      x1=min(r.x1, box.x1), y1=min(r.y1, box.y1))


def _subtract(r, cut):
    """r minus cut, as up to four rects."""
    if not _overlaps(r, cut):
        return [r]
    out = []
    if cut.x0 > r.x0:
        out.append(r._replace(x1=cut.x0))
    if cut.x1 < r.x1:
        out.append(r._replace(x0=cut.x1))
    mx0, mx1 = max(r.x0, cut.x0), min(r.x1, cut.x1)
    if cut.y0 > r.y0:
        out.append(r._replace(x0=mx0, x1=mx1, y1=cut.y0))
    if cut.y1 < r.y1:
        out.append(r._replace(x0=mx0, x1=mx1, y0=cut.y1))
    return out


# ---- rules ------------------------------------------------------------------------------------

def _width(width_sites, by_layer, site_nm, height_nm, rail_half_nm, strip_half_nm):
    """The claimed width equals the stdcell (else the rails') extent, and nothing crosses a side."""
    out = []
    rail_ys = {(-rail_half_nm, rail_half_nm), (height_nm - rail_half_nm, height_nm + rail_half_nm)}
    strip_ys = {(-strip_half_nm, strip_half_nm),
                (height_nm - strip_half_nm, height_nm + strip_half_nm)}
    rails = [r for r in by_layer["met1"] if (r.y0, r.y1) in rail_ys]
    strips = [r for r in by_layer["li1"] if (r.y0, r.y1) in strip_ys]
    frame = by_layer["stdcell"] or rails
    if not isinstance(width_sites, int) or isinstance(width_sites, bool) or width_sites <= 0:
        return [Finding("width", f"claimed width {width_sites!r} is not a positive whole number "
                                 f"of sites")]
    if not frame:
        out.append(Finding("width", "no stdcell rect and no met1 rail: the width can't be "
                                    "checked"))
    else:
        x0 = min(r.x0 for r in frame)
        x1 = max(r.x1 for r in frame)
        what = "stdcell" if by_layer["stdcell"] else "rails"
        if x0 != 0:
            out.append(Finding("width", f"the {what} start at x = {_um(x0)} um, not 0"))
        if x1 - x0 != width_sites * site_nm:
            out.append(Finding("width", f"the {what} span {_um(x1 - x0)} um "
                                        f"({(x1 - x0) / site_nm:g} sites), the solution claims "
                                        f"{width_sites} sites ({_um(width_sites * site_nm)} um)"))
    w_nm = width_sites * site_nm
    skip = {id(r) for r in rails + strips}
    for layer in INSIDE:
        for r in by_layer[layer]:
            if id(r) not in skip and (r.x0 < 0 or r.x1 > w_nm):
                out.append(Finding("width", f"{layer} at {_at(r)} crosses a cell side "
                                            f"(x = 0 or {_um(w_nm)} um)", _nets(r)))
    return out


def _edge_margin(w_nm, by_layer, margin_nm):
    """Every diffusion at least the edge margin inside x = 0 and x = width (DR-3)."""
    out = []
    for layer in ("ndiff", "pdiff"):
        for r in by_layer[layer]:
            gap = min(r.x0, w_nm - r.x1)
            if gap < margin_nm:
                out.append(Finding("difftap.3.edge",
                                   f"{layer} at {_at(r)} is {_um(gap)} um from a cell side; "
                                   f"needs {_um(margin_nm)} um", _nets(r)))
    return out


def _row_margin(height_nm, by_layer, diff_margin_nm, poly_margin_nm):
    """Diffusion and poly far enough from y = 0 and y = height that the mirrored rows above and
    below keep difftap.3 and poly.2 (half of each rule on either side)."""
    out = []
    for layers, margin, rule in ((("ndiff", "pdiff"), diff_margin_nm, "difftap.3.row"),
                                 (("poly", "gate"), poly_margin_nm, "poly.2.row")):
        for layer in layers:
            for r in by_layer[layer]:
                gap = min(r.y0, height_nm - r.y1)
                if gap < margin:
                    out.append(Finding(rule, f"{layer} at {_at(r)} is {_um(gap)} um from the "
                                             f"row edge (y = 0 or {_um(height_nm)} um); needs "
                                             f"{_um(margin)} um", _nets(r)))
    return out


def _connectivity(by_layer, pin_nets):
    """Opens, shorts and pins over a union-find of conductor rects."""
    gates = by_layer["gate"]
    nodes = []                                   # (class, rect)
    for layer in ("ndiff", "pdiff"):
        rs = by_layer[layer]
        cuts = {}
        for i, k in _pairs(rs, gates):
            if _overlaps(rs[i], gates[k]):
                cuts.setdefault(i, []).append(gates[k])
        for i, r in enumerate(rs):
            parts = [r]
            for g in cuts.get(i, ()):
                parts = [p for q in parts for p in _subtract(q, g)]
            nodes += [(layer, p) for p in parts]
    for layer, cls in CONDUCTOR.items():
        if cls not in ("ndiff", "pdiff"):
            nodes += [(cls, r) for r in by_layer[layer]]
    rects = [r for _c, r in nodes]
    u = _Union(len(nodes))
    out = []
    shorted = set()
    for i, j in _pairs(rects):
        (ci, a), (cj, b) = nodes[i], nodes[j]
        if ci == cj:
            joined = _touch(a, b)
        else:
            joined = (cj in CONTACT_JOINS.get(ci, ()) or ci in CONTACT_JOINS.get(cj, ())) \
                and _overlaps(a, b)
        if not joined:
            continue
        u.join(i, j)
        if a.net is not None and b.net is not None and a.net != b.net:
            key = (frozenset((a.net, b.net)), ci, cj)
            if key not in shorted:
                shorted.add(key)
                where = f"{ci} of {a.net} and {cj} of {b.net}" if ci != cj else \
                    f"{ci} of {a.net} and {b.net}"
                out.append(Finding("short", f"{where} join at {_between(a, b)}",
                                   _nets(a, b)))
    comp_nets = {}
    net_comps = {}
    for i, (_c, r) in enumerate(nodes):
        if r.net is not None:
            c = u.find(i)
            comp_nets.setdefault(c, set()).add(r.net)
            net_comps.setdefault(r.net, {}).setdefault(c, r)
    reported = {k for k, _ci, _cj in shorted}
    for c, nets in comp_nets.items():
        if len(nets) > 1:
            pairs = {frozenset((p, q)) for p in nets for q in nets if p < q}
            if not pairs <= reported:
                out.append(Finding("short", f"nets {', '.join(sorted(nets))} are one piece "
                                            f"through unlabelled shapes", tuple(sorted(nets))))
    for net in sorted(net_comps):
        comps = net_comps[net]
        if len(comps) > 1:
            where = "; ".join(f"{r.layer} at {_at(r)}" for r in
                              sorted(comps.values(), key=lambda r: (r.x0, r.y0)))
            out.append(Finding("open", f"net {net} is {len(comps)} pieces: {where}", (net,)))
    li1 = [(i, r) for i, (c, r) in enumerate(nodes) if c == "li1"]
    placed = []
    for pin in pin_nets:
        if isinstance(pin, str):
            net, point = pin, None
        else:
            net, point = pin[0], (pin[1], pin[2])
        on = [(i, r) for i, r in li1 if net in comp_nets.get(u.find(i), ())]
        if point is not None:
            on = [(i, r) for i, r in on if r.x0 <= point[0] <= r.x1 and r.y0 <= point[1] <= r.y1]
        if not on:
            where = f" at ({_um(point[0])}, {_um(point[1])}) um" if point else ""
            out.append(Finding("pin", f"pin {net}{where} is on no li1 of net {net}", (net,)))
        else:
            placed.append((net, point, {u.find(i) for i, _r in on}))
    return out, (nodes, u), placed


def _pin_access(conductors, placed, landing):
    """pin.access: the router can land on each pin. Where the pin's piece holds met1, the pin
    is that met1 (Magic writes the LEF with -toplayer) and an M1M2_PR must fit at a grid point
    on it; else an L1M1_PR must fit at the pin's point on its li1, or with a net name alone at
    any column centre on a track of that li1. A via fits, as the kit defines it or turned,
    where its met1 pad keeps met1.2 from every other piece's met1 and its mcon keeps mcon.2
    from every other piece's mcon."""
    nodes, u = conductors
    layer = {name: [(u.find(i), r) for i, (c, r) in enumerate(nodes) if c == name]
             for name in ("li1", "mcon", "met1")}
    half, track, offset = landing["half"], landing["track"], landing["offset"]
    out = []
    for net, point, own in placed:
        own_met1 = [r for k, r in layer["met1"] if k in own]
        other_met1 = [r for k, r in layer["met1"] if k not in own]
        other_mcon = [r for k, r in layer["mcon"] if k not in own]
        if own_met1:
            via, cut = "M1M2_PR", None
            points = _grid_points(own_met1, half, offset, track, 1)
        else:
            via, cut = "L1M1_PR", landing["mcon"]
            own_li1 = [r for k, r in layer["li1"] if k in own]
            points = [point] if point else _grid_points(own_li1, half, offset, track, 2)
            points = [p for p in points if not _uncovered(_box(p, cut, cut), own_li1)]
        x, y = landing[via]

        def in_the_way(p, w, h):
            hit = _blocker(_box(p, w, h), other_met1, landing["met1.2"])
            if hit is None and cut is not None:
                hit = _blocker(_box(p, cut, cut), other_mcon, landing["mcon.2"])
            return hit

        tried = [(p, in_the_way(p, w, h)) for p in points for w, h in ((x, y), (y, x))]
        if any(hit is None for _p, hit in tried):
            continue
        if not tried:
            where = "no grid point of its met1" if own_met1 else "no room for an mcon on its li1"
            out.append(Finding("pin.access", f"pin {net}: {where} for an {via}", (net,)))
            continue
        (px, py), hit = tried[0]
        out.append(Finding("pin.access", f"pin {net}: no {via} lands on it; at ({_um(px)}, "
                                         f"{_um(py)}) um {hit.layer} {_at(hit)} is in the way",
                           tuple(sorted({net} | set(_nets(hit))))))
    return out


def _grid_points(rs, half, offset, track, step):
    """Access points inside rects rs: x on every `step`-th half-column from half-column
    `step` - 1, y on the tracks."""
    points = set()
    for r in rs:
        k0 = -(-r.x0 // half)
        for k in range(k0, r.x1 // half + 1):
            if k % step != step - 1:
                continue
            t0 = -(-(r.y0 - offset) // track)
            for t in range(t0, (r.y1 - offset) // track + 1):
                points.add((k * half, offset + t * track))
    return sorted(points)


def _box(point, w, h):
    x, y = point
    return Rect("met1", x - w // 2, y - h // 2, x + w - w // 2, y + h - h // 2)


def _blocker(r, others, space):
    """The first of `others` within `space` of r by the corner convention, or None."""
    for o in others:
        gx, gy = _gaps(r, o)
        if gx < space and gy < space:
            return o
    return None


def _spacing(group, rs, piece, space_nm, name):
    """Different pieces of one layer group keep `space_nm` (corner rule); one finding a pair."""
    out = []
    seen = set()
    for i, j in _pairs(rs, reach=space_nm):
        if piece[i] == piece[j]:
            continue
        gx, gy = _gaps(rs[i], rs[j])
        key = frozenset((piece[i], piece[j]))
        if gx < space_nm and gy < space_nm and key not in seen:
            seen.add(key)
            a, b = rs[i], rs[j]
            out.append(Finding(name, f"{group} pieces {_at(a)} and {_at(b)} are x {_um(gx)} um, "
                                     f"y {_um(gy)} um apart at {_between(a, b)}; needs "
                                     f"{_um(space_nm)} um", _nets(a, b)))
    return out


def _min_width(layer, rs, width_nm, name):
    """Each rect at least `width_nm` wide unless another rect of the layer holds it whole."""
    out = []
    held = set()
    for i, j in _pairs(rs):
        a, b = rs[i], rs[j]
        if b.x0 <= a.x0 and a.x1 <= b.x1 and b.y0 <= a.y0 and a.y1 <= b.y1:
            held.add(i)
        elif a.x0 <= b.x0 and b.x1 <= a.x1 and a.y0 <= b.y0 and b.y1 <= a.y1:
            held.add(j)
    for i, r in enumerate(rs):
        w = min(r.x1 - r.x0, r.y1 - r.y0)
        if w < width_nm and i not in held:
            out.append(Finding(name, f"{layer} at {_at(r)} is {_um(w)} um wide; needs "
                                     f"{_um(width_nm)} um", _nets(r)))
    return out


def _min_area(layer, rs, piece, area_nm2, name):
    """Each piece of the layer covers at least `area_nm2`."""
    out = []
    groups = {}
    for i, p in enumerate(piece):
        groups.setdefault(p, []).append(rs[i])
    for members in groups.values():
        area = _union_area(members)
        if area < area_nm2:
            r = min(members, key=lambda m: (m.x0, m.y0))
            out.append(Finding(name, f"{layer} piece at {_at(r)} covers {area / 1e6:.4f} um2; "
                                     f"needs {area_nm2 / 1e6:.4f} um2", _nets(*members)))
    return out


def _gates(gate_rects, devices):
    """(rect, row, vt) of each gate from its kind via [devices]; findings for unknown kinds."""
    gates, out = [], []
    for r in gate_rects:
        dev = devices.get(r.kind) if r.kind is not None else None
        if not dev or "row" not in dev or "vt" not in dev:
            out.append(Finding("device", f"gate at {_at(r)} has model {r.kind!r}, which is not "
                                         f"in the template's [devices]", _nets(r)))
        else:
            gates.append((r, dev["row"], dev["vt"]))
    return gates, out


def _licons(by_layer):
    """Diffusion licons (over ndiff or pdiff) and poly licons (over poly and no diffusion)."""
    licons = by_layer["licon"]
    diffs = by_layer["ndiff"] + by_layer["pdiff"]
    polys = by_layer["poly"] + by_layer["gate"]
    on_diff = set(i for i, k in _pairs(licons, diffs) if _overlaps(licons[i], diffs[k]))
    on_poly = set(i for i, k in _pairs(licons, polys) if _overlaps(licons[i], polys[k]))
    return [licons[i] for i in sorted(on_diff)], [licons[i] for i in sorted(on_poly - on_diff)]


def _contacts(by_layer, diff_cts, poly_cts, gates, rules):
    """licon.11 (diffusion contact to gate; the lvt value by an lvt gate) and licon.14 (poly
    contact to diffusion)."""
    out = []
    diffs = by_layer["ndiff"] + by_layer["pdiff"]
    std, lvt = rules["licon_11_to_gate"], rules["licon_11_to_gate_lvt"]
    grs = [g for g, _row, _vt in gates]
    for i, k in _pairs(diff_cts, grs, reach=max(std, lvt)):
        a, (g, _row, vt) = diff_cts[i], gates[k]
        s = lvt if vt == "lvt" else std
        gx, gy = _gaps(a, g)
        if gx < s and gy < s:
            out.append(Finding("licon.11", f"diffusion licon {_at(a)} is x {_um(gx)} um, "
                                           f"y {_um(gy)} um from the {vt} gate {_at(g)}; needs "
                                           f"{_um(s)} um", _nets(a, g)))
    s = rules["licon_14_poly_contact_to_diff"]
    for i, k in _pairs(poly_cts, diffs, reach=s):
        a, d = poly_cts[i], diffs[k]
        gx, gy = _gaps(a, d)
        if gx < s and gy < s:
            out.append(Finding("licon.14", f"poly licon {_at(a)} is x {_um(gx)} um, y {_um(gy)} "
                                           f"um from diffusion {_at(d)}; needs {_um(s)} um",
                               _nets(a, d)))
    return out


def _poly_to_diff(by_layer, space_nm):
    """poly.4: poly and gates keep their spacing from diffusion that they do not form a device
    with. A gate forms a device with the diffusion that touches it, and a poly rect with the
    diffusion of the gates that it touches, as long as the poly over that diffusion is all
    gate."""
    gates = by_layer["gate"]
    diffs = by_layer["ndiff"] + by_layer["pdiff"]
    polys = by_layer["poly"] + gates
    device = [set() for _ in gates]
    for k, j in _pairs(gates, diffs):
        if _touch(gates[k], diffs[j]):
            device[k].add(j)
    own = [set() for _ in polys]
    for i, k in _pairs(polys, gates):
        if _touch(polys[i], gates[k]):
            own[i] |= device[k]
    piece = _pieces(polys)
    out = []
    seen = set()
    for i, j in _pairs(polys, diffs, reach=space_nm):
        a, d = polys[i], diffs[j]
        if (piece[i], j) in seen:
            continue
        if j in own[i] and not (_overlaps(a, d) and _uncovered(_clip(a, d), gates)):
            continue
        gx, gy = _gaps(a, d)
        if _overlaps(a, d) or (gx < space_nm and gy < space_nm):
            seen.add((piece[i], j))
            out.append(Finding("poly.4", f"{a.layer} {_at(a)} is x {_um(gx)} um, y {_um(gy)} um "
                                         f"from {d.layer} {_at(d)}, which it does not gate; "
                                         f"needs {_um(space_nm)} um", _nets(a, d)))
    return out


def _npc_to_gates(by_layer, space_nm):
    """npc.4: npc keeps its spacing from every gate, and never covers one."""
    npc, gates = by_layer["npc"], by_layer["gate"]
    out = []
    flagged = set()
    for i, k in _pairs(npc, gates, reach=space_nm):
        n, g = npc[i], gates[k]
        gx, gy = _gaps(n, g)
        covers = _overlaps(n, g)
        if (covers or (gx < space_nm and gy < space_nm)) and k not in flagged:
            flagged.add(k)
            what = "covers" if covers else f"is x {_um(gx)} um, y {_um(gy)} um from"
            out.append(Finding("npc.4", f"npc {_at(n)} {what} the gate {_at(g)}; needs "
                                        f"{_um(space_nm)} um", _nets(g)))
    return out


def _grow(r, dx, dy):
    return r._replace(x0=r.x0 - dx, y0=r.y0 - dy, x1=r.x1 + dx, y1=r.y1 + dy)


def _uncovered(r, cover):
    """The parts of rect r that no rect of `cover` holds."""
    parts = [r]
    for c in cover:
        parts = [q for p in parts for q in _subtract(p, c)]
        if not parts:
            break
    return parts


def _near(rs, cover, reach):
    """For each rect of rs, the rects of `cover` within `reach` of it in x and y."""
    near = [[] for _ in rs]
    for i, k in _pairs(rs, cover, reach=reach):
        gx, gy = _gaps(rs[i], cover[k])
        if gx <= reach and gy <= reach:
            near[i].append(cover[k])
    return near


def _short_side(r, cover, margin):
    """Where `cover` misses rect r grown by `margin`, as text; None where it holds all of it."""
    parts = _uncovered(_grow(r, margin, margin), cover)
    if not parts:
        return None
    return ", ".join(_at(p) for p in sorted(parts, key=lambda p: (p.x0, p.y0)))


def _enclosures(by_layer, diff_cts, poly_cts, limits):
    """licon.8 and licon.8a (poly around a poly licon) and li.5 (li1 around every licon).

    A directional rule (licon.8a, li.5) holds when the cover reaches the margin on both sides in
    x or on both sides in y, which is how Magic's `directional` surround reads.
    """
    out = []
    polys = by_layer["poly"] + by_layer["gate"]
    e8, e8a, e5 = limits["licon.8"], limits["licon.8a"], limits["li.5"]
    for a, near in zip(poly_cts, _near(poly_cts, polys, max(e8, e8a))):
        missing = _short_side(a, near, e8)
        if missing:
            out.append(Finding("licon.8", f"poly encloses poly licon {_at(a)} by less than "
                                          f"{_um(e8)} um; no poly at {missing}", _nets(a)))
        if not _directional(a, near, e8a):
            out.append(Finding("licon.8a", f"poly encloses poly licon {_at(a)} by less than "
                                           f"{_um(e8a)} um on both sides in x and in y",
                               _nets(a)))
    licons = diff_cts + poly_cts
    for a, near in zip(licons, _near(licons, by_layer["li1"], e5)):
        if not _directional(a, near, e5):
            out.append(Finding("li.5", f"li1 encloses licon {_at(a)} by less than {_um(e5)} um "
                                       f"on both sides in x and in y", _nets(a)))
    return out


def _directional(r, cover, margin):
    return not _uncovered(_grow(r, margin, 0), cover) or \
        not _uncovered(_grow(r, 0, margin), cover)


def _implants(by_layer, poly_cts, limits):
    """licon.9: a poly licon keeps its spacing from psdm, and that spacing plus psdm.5a from p
    diffusion, since Magic grows psdm around every p diffusion when it writes the GDS
    (Magic's licon.9 + psdm.5a). licon.15: npc encloses every poly licon on every side."""
    out = []
    s9, e5a = limits["licon.9"], limits["psdm.5a"]
    for layer, rule, s in (("psdm", "licon.9", s9), ("pdiff", "licon.9+psdm.5a", s9 + e5a)):
        rs = by_layer[layer]
        flagged = set()
        for i, k in _pairs(poly_cts, rs, reach=s):
            a, p = poly_cts[i], rs[k]
            gx, gy = _gaps(a, p)
            if gx < s and gy < s and i not in flagged:
                flagged.add(i)
                out.append(Finding(rule, f"poly licon {_at(a)} is x {_um(gx)} um, y {_um(gy)} "
                                         f"um from {layer} {_at(p)}; needs {_um(s)} um",
                                   _nets(a, p)))
    e15 = limits["licon.15"]
    for a, near in zip(poly_cts, _near(poly_cts, by_layer["npc"], e15)):
        missing = _short_side(a, near, e15)
        if missing:
            out.append(Finding("licon.15", f"npc encloses poly licon {_at(a)} by less than "
                                           f"{_um(e15)} um; no npc at {missing}", _nets(a)))
    return out


def _npc_band(by_layer, poly_cts, span, limits):
    """npc holds the core band over the cell's full width, so that it meets any hd neighbour's
    band (DR-20). The width is the stdcell or rail extent, which leaves a wrong claim to the
    width check. A cell with neither a poly licon nor npc needs no band, because nothing of it
    can come near a neighbour's npc. Any npc at all must hold the band, or its edge could fall
    within npc.2 of the neighbour's."""
    if not poly_cts and not by_layer["npc"]:
        return []
    y0, y1 = limits["npc.band"]
    x0, x1 = span
    parts = _uncovered(Rect("npc", x0, y0, x1, y1), by_layer["npc"])
    if not parts:
        return []
    where = ", ".join(_at(p) for p in sorted(parts, key=lambda p: (p.x0, p.y0)))
    return [Finding("npc.band", f"npc misses the band y {_um(y0)} to {_um(y1)} um over the "
                                f"cell's width (x {_um(x0)} to {_um(x1)} um) at {where}")]


def _covered(r, cover):
    """How much of rect r the rects `cover` hold: 'all', 'some' or 'none'."""
    parts = [_clip(c, r) for c in cover if _overlaps(c, r)]
    if not parts:
        return "none"
    return "all" if _union_area(parts) == (r.x1 - r.x0) * (r.y1 - r.y0) else "some"


def _vt(gates, by_layer, rules):
    """Vt spacing between gates of different classes (lvtn.3a, hvtp.4, lvtn.9) and the Vt layer
    over each gate (lvtn over lvt gates only, hvtp over hvt pFETs and no other pFET)."""
    out = []
    l3a, h4, l9 = (rules["lvtn_3a_fet_spacing"], rules["hvtp_4_fet_spacing"],
                   rules["lvtn_9_lvtn_hvtp"])
    grs = [g for g, _row, _vt in gates]
    for i, j in _pairs(grs, reach=max(l3a, h4, l9)):
        (a, ra, va), (b, rb, vb) = gates[i], gates[j]
        gx, gy = _gaps(a, b)
        checks = []
        if (va == "lvt") != (vb == "lvt"):
            checks.append(("lvtn.3a", l3a))
        if ra == rb == "p" and (va == "hvt") != (vb == "hvt"):
            checks.append(("hvtp.4", h4))
        if {(ra, va), (rb, vb)} == {("n", "lvt"), ("p", "hvt")}:
            checks.append(("lvtn.9", l9))
        for name, s in checks:
            if gx < s and gy < s:
                out.append(Finding(name, f"{ra} {va} gate {_at(a)} and {rb} {vb} gate {_at(b)} "
                                         f"are x {_um(gx)} um, y {_um(gy)} um apart; needs "
                                         f"{_um(s)} um", _nets(a, b)))
    for g, row, vt in gates:
        wants = [("lvtn", vt == "lvt")]
        if row == "p":
            wants.append(("hvtp", vt == "hvt"))
        for layer, want in wants:
            got = _covered(g, by_layer[layer])
            if (want and got != "all") or (not want and got != "none"):
                out.append(Finding("vt.layer", f"{row} {vt} gate {_at(g)} has {got} of its area "
                                               f"under {layer}; needs "
                                               f"{'all' if want else 'none'}", _nets(g)))
    return out
