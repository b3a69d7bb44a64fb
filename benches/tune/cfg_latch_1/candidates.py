# ---------------------------------------------------------------------------------------------
# candidates.py: cfg_latch_1 circuits and sizes for the design study
# ---------------------------------------------------------------------------------------------
from omtix import tech
from omtix.tune.circuit import Candidate, Circuit

CELL = "cfg_latch_1"
PORTS = ("D", "GATE", "VGND", "VNB", "VPB", "VPWR", "Q", "Q_N")
REFERENCE = "ref"
REPORTED = {}


def _header(row, about):
    return [f"{CELL}: static configuration latch, transparent while GATE is high.",
            f"Design study row {row} (reports/tune/{CELL}.md): {about}.",
            "Kit mix: pfet_01v8_hvt, nfet_01v8. D passes a transmission gate to the storage "
            "node N1 while GATE = 1; the feedback holds N1 while GATE = 0. Q = D (through "
            "N2), Q_N = not D (from N1)."]


def latch(row, gate=(0.42, 0.42), write=(0.42, 0.42), forward=(0.42, 0.42),
          output=(0.42, 0.42), feedback="clocked"):
    """feedback: "clocked" (off while GATE = 1) or "stacked" (always on, two series devices a
    side, weaker than the write gate)."""
    about = (f"gate inverter {gate[0]:g}/{gate[1]:g}, write gate {write[0]:g}/{write[1]:g}, "
             f"forward inverter {forward[0]:g}/{forward[1]:g}, Q inverter "
             f"{output[0]:g}/{output[1]:g}, Q_N inverter 0.42/0.42, {feedback} feedback "
             f"0.42")
    c = Circuit(CELL, PORTS, _header(row, about))
    c.note("gate inverter")
    c.inv("G", "GATE", "GB", *gate)
    c.note("write transmission gate")
    c.tg("T", "D", "N1", "GATE", "GB", *write)
    c.note("forward inverter")
    c.inv("F", "N1", "N2", *forward)
    if feedback == "clocked":
        c.note("clocked feedback inverter, on while GATE = 0")
        c.fet("p", "K1", "KP", "N2", "VPWR", 0.42)
        c.fet("p", "K2", "N1", "GATE", "KP", 0.42)
        c.fet("n", "K2", "N1", "GB", "KN", 0.42)
        c.fet("n", "K1", "KN", "N2", "VGND", 0.42)
    else:
        c.note("feedback inverter, two series devices a side")
        c.fet("p", "K1", "KP", "N2", "VPWR", 0.42)
        c.fet("p", "K2", "N1", "N2", "KP", 0.42)
        c.fet("n", "K2", "N1", "N2", "KN", 0.42)
        c.fet("n", "K1", "KN", "N2", "VGND", 0.42)
    c.note("outputs")
    c.inv("Q", "N2", "Q", *output)
    c.inv("QN", "N1", "Q_N", 0.42, 0.42)
    return Candidate(row, about, c.text())


CANDIDATES = [
    Candidate(REFERENCE, "today's schematic, every device 0.42, clocked feedback",
              (tech.ROOT / "cells" / f"{CELL}.cdl").read_text()),
    latch("l1", write=(0.42, 0.64), forward=(0.52, 0.64), output=(0.42, 0.64)),
    latch("l2", write=(0.42, 0.64), forward=(0.42, 0.64), output=(0.42, 0.64)),
    latch("l3", output=(0.42, 0.64)),
    latch("l4", forward=(0.42, 0.64), output=(0.42, 0.64)),
    latch("l5", write=(0.42, 0.64), output=(0.42, 0.975)),
    latch("l6", write=(0.64, 0.64), forward=(0.42, 0.64), output=(0.42, 0.64)),
    latch("l7", gate=(0.65, 0.42), write=(0.42, 0.64), forward=(0.42, 0.64),
          output=(0.42, 0.64)),
    latch("l8", write=(0.42, 0.64), output=(0.42, 0.64)),
    latch("l9", write=(0.42, 0.64), forward=(0.42, 0.64), output=(0.42, 0.64),
          feedback="stacked"),
    latch("l10", write=(0.42, 0.55), output=(0.42, 0.55)),
    latch("l11", write=(0.42, 0.55), output=(0.42, 0.64)),
    latch("l12", write=(0.42, 0.64), output=(0.42, 0.55)),
    latch("l13", output=(0.42, 0.55)),
]
