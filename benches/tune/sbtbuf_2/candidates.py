# ---------------------------------------------------------------------------------------------
# candidates.py: sbtbuf_2 circuits and sizes for the design study
# ---------------------------------------------------------------------------------------------
from omtix import tech
from omtix.tune.circuit import Candidate, Circuit

CELL = "sbtbuf_2"
PORTS = ("A", "TE_B", "VGND", "VNB", "VPB", "VPWR", "Z")
REFERENCE = "ref"
REPORTED = {}


def _header(row, about):
    return [f"{CELL}: config-enabled three-state track driver, Z = A while TE_B = 0, else Z "
            f"floats.",
            f"Design study row {row} (reports/tune/{CELL}.md): {about}.",
            "Kit mix: pfet_01v8_hvt, nfet_01v8. TE_B is a configuration bit from resettable "
            "storage."]


def stacked(row, data_n, data_p, enable_n, enable_p, inv_n, inv_p, finger_p=None):
    """finger_p: the widest pFET finger, where narrow fingers keep split columns."""
    about = (f"stacked output, data N {data_n:g} P {data_p:g}, enable N {enable_n:g} "
             f"P {enable_p:g}, data inverter {inv_n:g}/{inv_p:g}, enable inverter 0.42/0.64")
    if finger_p:
        about += f", pFET fingers of at most {finger_p:g}"
    c = Circuit(CELL, PORTS, _header(row, about))
    c.note("data and enable inverters")
    c.inv("A", "A", "AB", inv_n, inv_p)
    c.inv("E", "TE_B", "TE", 0.42, 0.64)
    c.note("output stack: data device at Z, enable device at the rail")
    c.fet("n", "Z", "Z", "AB", "SN", data_n)
    c.fet("n", "T", "SN", "TE", "VGND", enable_n)
    c.fet("p", "Z", "Z", "AB", "SP", data_p, finger_p)
    c.fet("p", "T", "SP", "TE_B", "VPWR", enable_p, finger_p)
    return Candidate(row, about, c.text())


def split(row, out_n, out_p, nand_n, nand_p, nor_n, nor_p):
    about = (f"unstacked output N {out_n:g} P {out_p:g}, driven by NAND2(A, TE) N {nand_n:g} "
             f"P {nand_p:g} and NOR2(A, TE_B) N {nor_n:g} P {nor_p:g}, enable inverter "
             f"0.42/0.42")
    c = Circuit(CELL, PORTS, _header(row, about))
    c.note("enable inverter")
    c.inv("E", "TE_B", "TE", 0.42, 0.42)
    c.note("nand2 of A and TE to the pull-up gate, TE at the rail")
    c.fet("n", "PA", "PG", "A", "PN", nand_n)
    c.fet("n", "PT", "PN", "TE", "VGND", nand_n)
    c.fet("p", "PA", "PG", "A", "VPWR", nand_p)
    c.fet("p", "PT", "PG", "TE", "VPWR", nand_p)
    c.note("nor2 of A and TE_B to the pull-down gate, TE_B at the rail")
    c.fet("n", "NA", "NG", "A", "VGND", nor_n)
    c.fet("n", "NT", "NG", "TE_B", "VGND", nor_n)
    c.fet("p", "NA", "NG", "A", "NP", nor_p)
    c.fet("p", "NT", "NP", "TE_B", "VPWR", nor_p)
    c.note("output")
    c.fet("n", "Z", "Z", "NG", "VGND", out_n)
    c.fet("p", "Z", "Z", "PG", "VPWR", out_p)
    return Candidate(row, about, c.text())


def _stacked_grid():
    """Single-finger data devices with wide enable devices, whose gates are held: the data
    nFET, the enable pFET and the data inverter varied."""
    out, k = [], 1
    for data_n in (0.5, 0.65):
        for enable_p in (2.925, 3.9):
            for inverter in ((0.42, 0.42), (0.42, 0.64), (0.55, 0.55)):
                out.append(stacked(f"s{k}", data_n, 0.975, 1.3, enable_p, *inverter))
                k += 1
    return out


CANDIDATES = [
    Candidate(REFERENCE, "today's schematic, stacked output, data and enable N 2 x 0.65 "
              "P 2 x 0.97, data and enable inverters 0.42/0.64",
              (tech.ROOT / "cells" / f"{CELL}.cdl").read_text()),
    stacked("s0", 0.65, 0.975, 1.3, 1.95, 0.42, 0.64),
    *_stacked_grid(),
    stacked("s13", 0.65, 1.3, 1.3, 2.6, 0.42, 0.64, finger_p=0.65),
    split("u1", 0.65, 0.975, 0.42, 0.42, 0.42, 0.42),
    split("u2", 0.65, 0.975, 0.42, 0.42, 0.42, 0.64),
    split("u3", 0.65, 1.3, 0.42, 0.42, 0.42, 0.64),
]
