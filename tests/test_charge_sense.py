# ---------------------------------------------------------------------------------------------
# test_charge_sense.py: Liberty energy against the charge-sense bench
# ---------------------------------------------------------------------------------------------
import os
import re
import subprocess
from pathlib import Path

import jinja2
import pytest

from omtix import tech
from omtix.char import corners, liberty, measure

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "charge_sense.sp.j2"
TT_LIB = ROOT / "lib" / "omtix_tt_1v80.lib"

# cell, related pin, output, timing sense of the arc whose output rise is compared
# (an arc whose related pin has no arc of the other sense, since Liberty's internal_power of a
# related pin is the mean of its arcs)
ARCS = [("lutmux4_1", "A0", "X", "positive_unate"),
        ("cfg_latch_1", "D", "Q", "positive_unate")]


def _side_states(text, cell, output, related, sense):
    """The rise side state that the Liberty comment of this arc names, as {pin: 0/1}."""
    block = text[text.index(f'cell ("{cell}")'):]
    block = block[block.index(f'pin ("{output}")'):]
    for timing in block.split("timing ()")[1:]:
        if f'related_pin : "{related}"' in timing and f'timing_sense : "{sense}"' in timing:
            m = re.search(r"/\* side states: rise (\S+), fall", timing)
            assert m, f"{cell} {related} -> {output}: no side-state comment"
            return {t.lstrip("!"): 0 if t.startswith("!") else 1 for t in m.group(1).split("&")}
    raise AssertionError(f"{cell}: no {sense} arc {related} -> {output}")


@pytest.mark.parametrize("cell, related, output, sense", ARCS)
def test_energy_against_charge_sense(tmp_path, cell, related, output, sense):
    # The bench integrates the supply current on a capacitor through a current-controlled
    # source; less leakage and the load's C V^2, it must give the Liberty rise_power at the
    # middle of the grid within 3 %.
    if not TT_LIB.is_file():
        pytest.fail(f"{TT_LIB} is missing: run make char-views")
    text = TT_LIB.read_text()
    lib = liberty.read_back(TT_LIB)
    grid = tech.load()["char"]
    corner = corners.pick(["tt"])[0]
    mid = (len(grid["slew_ns"]) - 1) // 2
    slew, load = grid["slew_ns"][mid] * 1e-9, grid["load_pf"][mid] * 1e-12
    arc = next(a for c in lib["cells"] if c["name"] == cell for a in c["arcs"]
               if a["pin"] == output and a["related_pin"] == related
               and a["timing_sense"] == sense)
    expected = arc["rise_power"][mid][mid]

    netlist = ROOT / "build" / "extracted" / f"{cell}.spice"
    subprocess.run(["signoff", "extract", "signoff/omtix.toml", cell], cwd=ROOT, check=True,
                   capture_output=True)
    ports = next(line.split()[2:] for line in netlist.read_text().splitlines()
                 if line.startswith(".subckt"))
    side = sorted(_side_states(text, cell, output, related, sense).items())
    deck = jinja2.Template(BENCH.read_text(), undefined=jinja2.StrictUndefined).render(
        cell=cell, related=related, output=output, corner=corner, side=side,
        models=Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/combined/sky130.lib.spice",
        netlist=netlist, ports=[p.lower() for p in ports], csense=1e-12,
        t0=grid["t0_ns"] * 1e-9, ramp=slew / grid["ramp_share"], load=load,
        window=grid["window_ns"]["tt"] * 1e-9, quiet=grid["quiet_ns"] * 1e-9,
        step=grid["step_ns"] * 1e-9)
    (tmp_path / "deck.sp").write_text(deck)
    r = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True,
                       text=True)
    found = measure.rows(r.stdout, "SENSE", ("energy",), f"charge sense of {cell}")
    energy_pj = next(iter(found.values()))[0]["energy"] * 1e12
    assert energy_pj == pytest.approx(expected, rel=0.03)
