# ---------------------------------------------------------------------------------------------
# candidates.py: lutmux4_1 circuits and sizes for the design study
# ---------------------------------------------------------------------------------------------
from omtix import tech
from omtix.compare.bench import Setup
from omtix.tune.circuit import Candidate, Circuit

CELL = "lutmux4_1"
PORTS = ("A0", "A1", "A2", "A3", "S0", "S1", "VGND", "VNB", "VPB", "VPWR", "X")
REFERENCE = "ref"


# The tile's second-level LUT mux moves A0..A3 as data: one edge each way on each A input with
# its own path selected and the other inputs low.
def _a_edge(k):
    held = {f"A{j}": 0 for j in range(4) if j != k}
    held.update({"S0": k & 1, "S1": k >> 1})
    return Setup("edge", "X", (f"A{k}",), held, dict(held), label=f"a{k}")


REPORTED = {"a_edge": tuple(_a_edge(k) for k in range(4))}


def _header(row, about):
    return [f"{CELL}: 4:1 LUT mux, X = A[S1 S0].",
            f"Design study row {row} (reports/tune/{CELL}.md): {about}.",
            "Kit mix: pfet_01v8_hvt, nfet_01v8. A0..A3 are configuration bits (from "
            "cfg_latch_1), S0 and S1 the LUT inputs."]


def _select(c, n, p):
    c.note("select inverters")
    c.inv("S0", "S0", "S0B", n, p)
    c.inv("S1", "S1", "S1B", n, p)


def _first_level(c, inputs, n, p):
    c.note("first level: S0 = 0 passes A0 and A2, S0 = 1 passes A1 and A3")
    for k, node in ((0, "N0"), (1, "N0"), (2, "N1"), (3, "N1")):
        on_high, on_low = ("S0", "S0B") if k & 1 else ("S0B", "S0")
        c.tg(f"A{k}", inputs[k], node, on_high, on_low, n, p)


def tree(row, select=(0.42, 0.42), first=(0.42, 0.42), second=(0.42, 0.42),
         buffer=((0.42, 0.42), (0.42, 0.42)), a_inverters=None, output=None, finger=None):
    """The transmission-gate tree: with a_inverters (N, P) the tree passes the inverted
    configuration bits and one output inverter drives X, otherwise the two-stage buffer.
    finger: the widest finger of the inverters on A0..A3, so that they stay one width with
    the tree's devices and abut them."""
    parts = [f"select inverters {select[0]:g}/{select[1]:g}",
             f"first level {first[0]:g}/{first[1]:g}", f"second level {second[0]:g}/{second[1]:g}"]
    if a_inverters:
        parts = [f"inverters on A0..A3 {a_inverters[0]:g}/{a_inverters[1]:g}"
                 + (f" as fingers of {finger:g}" if finger else "")] + parts
        parts.append(f"output inverter {output[0]:g}/{output[1]:g}")
    else:
        parts.append(f"buffer {buffer[0][0]:g}/{buffer[0][1]:g} then "
                     f"{buffer[1][0]:g}/{buffer[1][1]:g}")
    about = "transmission-gate tree, " + ", ".join(parts)
    c = Circuit(CELL, PORTS, _header(row, about))
    _select(c, *select)
    inputs = ["A0", "A1", "A2", "A3"]
    if a_inverters:
        c.note("configuration inverters")
        inputs = ["AB0", "AB1", "AB2", "AB3"]
        for k in range(4):
            c.inv(f"I{k}", f"A{k}", inputs[k], *a_inverters, finger_um=finger)
    _first_level(c, inputs, *first)
    c.note("second level: S1 = 0 passes N0, S1 = 1 passes N1")
    c.tg("N0", "N0", "M", "S1B", "S1", *second)
    c.tg("N1", "N1", "M", "S1", "S1B", *second)
    if a_inverters:
        c.note("output inverter")
        c.inv("X", "M", "X", *output)
    else:
        c.note("output buffer")
        c.inv("B1", "M", "MB", *buffer[0])
        c.inv("B2", "MB", "X", *buffer[1])
    return Candidate(row, about, c.text())


def clocked(row, a_inverters=(0.42, 0.42), select=(0.42, 0.42), first=(0.42, 0.42),
            stage=(0.65, 0.975)):
    """Inverters on A0..A3, a transmission-gate level on S0, and two clocked inverters on S1
    driving X."""
    about = (f"inverters on A0..A3 {a_inverters[0]:g}/{a_inverters[1]:g}, select inverters "
             f"{select[0]:g}/{select[1]:g}, transmission-gate level on S0 {first[0]:g}/"
             f"{first[1]:g}, clocked inverters on S1 driving X {stage[0]:g}/{stage[1]:g}")
    c = Circuit(CELL, PORTS, _header(row, about))
    _select(c, *select)
    c.note("configuration inverters")
    inputs = ["AB0", "AB1", "AB2", "AB3"]
    for k in range(4):
        c.inv(f"I{k}", f"A{k}", inputs[k], *a_inverters)
    _first_level(c, inputs, *first)
    c.note("clocked inverters: S1 = 0 drives X from N0, S1 = 1 from N1; select at the rail")
    for node, on_high, on_low in (("N0", "S1B", "S1"), ("N1", "S1", "S1B")):
        c.fet("n", f"{node}D", "X", node, f"{node}N", stage[0])
        c.fet("n", f"{node}S", f"{node}N", on_high, "VGND", stage[0])
        c.fet("p", f"{node}D", "X", node, f"{node}P", stage[1])
        c.fet("p", f"{node}S", f"{node}P", on_low, "VPWR", stage[1])
    return Candidate(row, about, c.text(), in_tree=False)


def nmos_tree(row, select=(0.42, 0.42), pass_n=0.42, restorer=0.42,
              buffer=((0.42, 0.42), (0.42, 0.42)), a_inverters=None):
    """An NMOS-only tree with a PMOS level restorer on its output node M, fed back from MB."""
    parts = [f"select inverters {select[0]:g}/{select[1]:g}", f"pass devices {pass_n:g}",
             f"restorer P {restorer:g}",
             f"buffer {buffer[0][0]:g}/{buffer[0][1]:g} then {buffer[1][0]:g}/{buffer[1][1]:g}"]
    if a_inverters:
        parts = [f"inverters on A0..A3 {a_inverters[0]:g}/{a_inverters[1]:g}"] + parts
    about = "NMOS-only tree, " + ", ".join(parts)
    c = Circuit(CELL, PORTS, _header(row, about))
    _select(c, *select)
    inputs = ["A0", "A1", "A2", "A3"]
    if a_inverters:
        c.note("configuration inverters")
        inputs = ["AB0", "AB1", "AB2", "AB3"]
        for k in range(4):
            c.inv(f"I{k}", f"A{k}", inputs[k], *a_inverters)
    c.note("first level")
    for k, node in ((0, "N0"), (1, "N0"), (2, "N1"), (3, "N1")):
        c.fet("n", f"A{k}", inputs[k], "S0" if k & 1 else "S0B", node, pass_n)
    c.note("second level")
    c.fet("n", "N0", "N0", "S1B", "M", pass_n)
    c.fet("n", "N1", "N1", "S1", "M", pass_n)
    c.note("level restorer on M")
    c.fet("p", "R", "M", "MB", "VPWR", restorer)
    c.note("output buffer")
    c.inv("B1", "M", "MB", *buffer[0])
    if a_inverters:
        c.fet("n", "B2", "X", "M", "VGND", buffer[1][0])
        c.fet("p", "B2", "X", "M", "VPWR", buffer[1][1])
    else:
        c.inv("B2", "MB", "X", *buffer[1])
    return Candidate(row, about, c.text(), in_tree=False)


def _inverted_grid():
    """The tree on inverted configuration bits with stronger inverters on A0..A3, whose
    outputs stand still during a LUT edge, so that their size costs leakage and area rather
    than switched charge."""
    out, k = [], 5
    for a_inverters in ((0.42, 0.64), (0.65, 0.64)):
        for select in ((0.42, 0.42), (0.42, 0.64)):
            for output in ((0.42, 0.42), (0.42, 0.64)):
                out.append(tree(f"i{k}", a_inverters=a_inverters, select=select,
                                output=output))
                k += 1
    return out


CANDIDATES = [
    Candidate(REFERENCE, "today's schematic, transmission-gate tree, every device 0.42",
              (tech.ROOT / "cells" / f"{CELL}.cdl").read_text()),
    # the tree as drawn today, sized
    tree("t1", select=(0.42, 0.64)),
    tree("t2", select=(0.65, 0.64)),
    tree("t3", second=(0.64, 0.64)),
    tree("t4", buffer=((0.42, 0.42), (0.42, 0.64))),
    tree("t5", buffer=((0.42, 0.42), (0.65, 0.975))),
    tree("t6", select=(0.42, 0.64), buffer=((0.42, 0.42), (0.42, 0.64))),
    # the tree on inverted configuration bits with one output inverter
    tree("i1", a_inverters=(0.42, 0.42), output=(0.42, 0.42)),
    tree("i2", a_inverters=(0.42, 0.42), output=(0.42, 0.64)),
    tree("i3", a_inverters=(0.42, 0.42), output=(0.65, 0.975)),
    tree("i4", a_inverters=(0.42, 0.42), select=(0.42, 0.64), output=(0.42, 0.64)),
    *_inverted_grid(),
    tree("i13", a_inverters=(0.42, 0.42), output=(0.65, 0.42)),
    tree("i14", a_inverters=(0.42, 0.42), select=(0.42, 0.64), output=(0.65, 0.42)),
    tree("i15", a_inverters=(0.42, 0.84), output=(0.42, 0.42), finger=0.42),
    # clocked inverters on S1
    clocked("c1"),
    clocked("c2", stage=(0.65, 0.65)),
    clocked("c3", stage=(0.42, 0.64)),
    clocked("c4", stage=(0.42, 0.42)),
    clocked("c5", a_inverters=(0.42, 0.64), stage=(0.42, 0.42)),
    # NMOS-only tree with a restorer
    nmos_tree("n1"),
    nmos_tree("n2", buffer=((0.42, 0.42), (0.42, 0.64))),
    nmos_tree("n3", a_inverters=(0.42, 0.42), buffer=((0.42, 0.42), (0.42, 0.64))),
]
