# ---------------------------------------------------------------------------------------------
# mag.py: rectangles as Magic's .mag for sky130A
# ---------------------------------------------------------------------------------------------
# magscale 1 2: one unit is 5 nm. Tiles of one plane must not overlap, so contacts (ndiffc,
# pdiffc, polycont, viali) are written as drawn and cut out of the layers around them. Implants,
# Vt layers, npc and areaid.standardc go into the properties as MASKHINTS_*, which Magic ORs
# into the GDS layers it generates itself.
from pathlib import Path

from omtix.layout.shapes import Rect

UNIT_NM = 5
GATE_TYPES = {                     # kit model -> Magic device type (sky130A.tech "device mosfet")
    "sky130_fd_pr__nfet_01v8": "scnmos",
    "sky130_fd_pr__nfet_01v8_lvt": "nmoslvt",
    "sky130_fd_pr__pfet_01v8": "scpmos",
    "sky130_fd_pr__pfet_01v8_hvt": "scpmoshvt",
    "sky130_fd_pr__pfet_01v8_lvt": "pmoslvt",
}
MASKHINTS = {"nsdm": "NSDM", "psdm": "PSDM", "hvtp": "HVTP", "lvtn": "LVTN", "npc": "NPC",
             "stdcell": "STDCELL"}
PIN_LAYER = {"VGND": "metal1", "VPWR": "metal1", "VPB": "nwell", "VNB": "pwell"}
PIN_USE = {"VGND": "ground bidirectional abutment", "VPWR": "power bidirectional abutment",
           "VPB": "power bidirectional", "VNB": "ground bidirectional"}


def _u(nm):
    if nm % UNIT_NM:
        raise ValueError(f"{nm} nm is off Magic's 5 nm grid")
    return nm // UNIT_NM


def tiles(include, exclude=()):
    """Union of `include` minus union of `exclude` (tuples x0 y0 x1 y1) as disjoint rects:
    maximal horizontal runs, merged upward where runs of equal x meet."""
    include = [r for r in include if r[2] > r[0] and r[3] > r[1]]
    if not include:
        return []
    xs = sorted({v for r in list(include) + list(exclude) for v in (r[0], r[2])})
    ys = sorted({v for r in list(include) + list(exclude) for v in (r[1], r[3])})

    def covered(rs, x, y):
        return any(r[0] <= x < r[2] and r[1] <= y < r[3] for r in rs)

    runs_by_row = []
    for j in range(len(ys) - 1):
        runs, start = [], None
        for i in range(len(xs) - 1):
            on = covered(include, xs[i], ys[j]) and not covered(exclude, xs[i], ys[j])
            if on and start is None:
                start = xs[i]
            if not on and start is not None:
                runs.append((start, xs[i]))
                start = None
        if start is not None:
            runs.append((start, xs[-1]))
        runs_by_row.append(runs)
    out, open_ = [], {}
    for j, runs in enumerate(runs_by_row):
        nxt = {}
        for run in runs:
            y0 = open_.pop(run, ys[j])
            nxt[run] = y0
        for (x0, x1), y0 in open_.items():
            out.append((x0, y0, x1, ys[j]))
        open_ = nxt
    for (x0, x1), y0 in open_.items():
        out.append((x0, y0, x1, ys[-1]))
    return sorted(out, key=lambda r: (r[1], r[0]))


def _box(r):
    return (r.x0, r.y0, r.x1, r.y1)


def _overlaps(a, b):
    return a[0] < b[2] and b[0] < a[2] and a[1] < b[3] and b[1] < a[3]


def _planes(rects):
    """{Magic type: [boxes nm]} in the order the .mag lists them."""
    by = {}
    for r in rects:
        by.setdefault(r.layer, []).append(_box(r))
    ndiff, pdiff = by.get("ndiff", []), by.get("pdiff", [])
    gates = [r for r in rects if r.layer == "gate"]
    unknown = {g.kind for g in gates} - set(GATE_TYPES)
    if unknown:
        raise ValueError(f"no Magic device type for {sorted(unknown)}")
    gate_boxes = [_box(g) for g in gates]
    licon = {"ndiffc": [], "pdiffc": [], "polycont": []}
    for b in by.get("licon", []):
        if any(_overlaps(b, d) for d in ndiff):
            licon["ndiffc"].append(b)
        elif any(_overlaps(b, d) for d in pdiff):
            licon["pdiffc"].append(b)
        else:
            licon["polycont"].append(b)
    contacts = [b for v in licon.values() for b in v]
    mcon = by.get("mcon", [])
    nwell = by.get("nwell", [])
    out = {}
    out["nwell"] = tiles(nwell)
    out["pwell"] = tiles(by.get("pwell", []), nwell)
    for kind in sorted({g.kind for g in gates}):
        out[GATE_TYPES[kind]] = tiles([_box(g) for g in gates if g.kind == kind], contacts)
    out["ndiff"] = tiles(ndiff, gate_boxes + contacts)
    out["pdiff"] = tiles(pdiff, gate_boxes + contacts)
    out["ndiffc"] = tiles(licon["ndiffc"])
    out["pdiffc"] = tiles(licon["pdiffc"])
    out["poly"] = tiles(by.get("poly", []), gate_boxes + contacts)
    out["polycont"] = tiles(licon["polycont"])
    out["locali"] = tiles(by.get("li1", []), contacts + mcon)
    out["viali"] = tiles(mcon)
    out["metal1"] = tiles(by.get("met1", []), mcon)
    return out


def write_mag(cell, rects, pins, template, path, port_order, directions=None):
    """Write CELL's .mag to `path`. `pins` are geometry.Pin boxes; `directions` maps each signal
    pin to input, output or inout (the cell spec's [pins]); without it a signal pin is an output
    when its net has diffusion, else an input. Every net in `port_order` must have a label."""
    height = template.height_nm
    width = max(r.x1 for r in rects if r.layer == "stdcell")
    nwell_y0 = min(r.y0 for r in rects if r.layer == "nwell")
    vnb = [p for p in pins if p.net == "VNB"]
    # the substrate under the n row, with VNB's label box on it as the kit draws it
    body = [Rect("pwell", 0, 0, width, nwell_y0)] + [Rect("pwell", *p[1:]) for p in vnb]
    planes = _planes(list(rects) + body)
    diff_nets = {r.net for r in rects if r.layer in ("ndiff", "pdiff")}
    labelled = {p.net for p in pins}
    missing = [n for n in port_order if n not in labelled]
    if missing:
        raise ValueError(f"{cell}: ports without a label: {missing}")
    lines = ["magic", "tech sky130A", "magscale 1 2", "timestamp 0"]
    for mtype, boxes in planes.items():
        if boxes:
            lines.append(f"<< {mtype} >>")
            lines += ["rect " + " ".join(str(_u(v)) for v in b) for b in boxes]
    lines.append("<< labels >>")
    for p in sorted(pins, key=lambda p: (port_order.index(p.net) if p.net in port_order
                                         else len(port_order), p.x0)):
        if p.net not in port_order:
            raise ValueError(f"{cell}: pin {p.net} is not in the port order")
        layer = PIN_LAYER.get(p.net, "locali")
        if directions and p.net in directions:
            kind = {"inout": "bidirectional"}.get(directions[p.net], directions[p.net])
            use = PIN_USE.get(p.net) or f"signal {kind}"
        else:
            use = PIN_USE.get(p.net) or ("signal output" if p.net in diff_nets
                                         else "signal input")
        size = 200 if p.net in PIN_LAYER else 340
        lines.append(f"flabel {layer} s {_u(p.x0)} {_u(p.y0)} {_u(p.x1)} {_u(p.y1)} 0 FreeSans "
                     f"{size} 0 0 0 {p.net}")
        lines.append(f"port {port_order.index(p.net) + 1} nsew {use}")
    props = [f"string FIXED_BBOX 0 0 {_u(width)} {_u(height)}",
             "string LEFclass CORE", "string LEFsite unithd", "string LEFsymmetry X Y"]
    for layer, name in MASKHINTS.items():
        boxes = tiles([_box(r) for r in rects if r.layer == layer])
        if boxes:
            props.append(f"string MASKHINTS_{name} "
                         + " ".join(str(_u(v)) for b in boxes for v in b))
    props.append("string generator omtix place")
    lines.append("<< properties >>")
    lines += props
    lines.append("<< end >>")
    Path(path).write_text("\n".join(lines) + "\n")
