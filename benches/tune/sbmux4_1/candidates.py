# ---------------------------------------------------------------------------------------------
# candidates.py: sbmux4_1 sizes for the design study
# ---------------------------------------------------------------------------------------------
from omtix import tech
from omtix.tune.circuit import Candidate, Circuit

CELL = "sbmux4_1"
PORTS = ("A0", "A1", "A2", "A3", "S0", "S1", "S2", "S3", "VGND", "VNB", "VPB", "VPWR", "X")
REFERENCE = "ref"
REPORTED = {}


def _header(row, about):
    return [f"{CELL}: one-hot switch-box mux, X = (A0 & S0) | (A1 & S1) | (A2 & S2) | "
            f"(A3 & S3).",
            f"Design study row {row} (reports/tune/{CELL}.md): {about}.",
            "Kit mix: pfet_01v8_hvt, nfet_01v8. S0..S3 are configuration bits; at most one is "
            "high, and with none high X = 0 (an unused mux)."]


def andor(row, aoi=(0.42, 0.42), nand=(0.42, 0.42)):
    about = f"and-or-invert pair {aoi[0]:g}/{aoi[1]:g}, output nand {nand[0]:g}/{nand[1]:g}"
    c = Circuit(CELL, PORTS, _header(row, about))
    for half, (first, second) in enumerate(((0, 1), (2, 3))):
        y, p = f"Y{half}", f"P{half}"
        c.note(f"and-or-invert of paths {first} and {second}")
        for k in (first, second):
            c.fet("n", f"A{k}", y, f"A{k}", f"N{k}", aoi[0])
            c.fet("n", f"S{k}", f"N{k}", f"S{k}", "VGND", aoi[0])
        c.fet("p", f"A{first}", p, f"A{first}", "VPWR", aoi[1])
        c.fet("p", f"S{first}", p, f"S{first}", "VPWR", aoi[1])
        c.fet("p", f"A{second}", y, f"A{second}", p, aoi[1])
        c.fet("p", f"S{second}", y, f"S{second}", p, aoi[1])
    c.note("output nand")
    c.fet("n", "Y0", "X", "Y0", "NX", nand[0])
    c.fet("n", "Y1", "NX", "Y1", "VGND", nand[0])
    c.fet("p", "Y0", "X", "Y0", "VPWR", nand[1])
    c.fet("p", "Y1", "X", "Y1", "VPWR", nand[1])
    return Candidate(row, about, c.text())


CANDIDATES = [
    Candidate(REFERENCE, "today's schematic, every device 0.42",
              (tech.ROOT / "cells" / f"{CELL}.cdl").read_text()),
    andor("m1", nand=(0.65, 0.42)),
    andor("m2", nand=(0.42, 0.64)),
    andor("m3", aoi=(0.42, 0.64)),
    andor("m4", aoi=(0.42, 0.64), nand=(0.65, 0.64)),
]
