# ---------------------------------------------------------------------------------------------
# test_char_steps.py: time steps set by the edges against a fixed 2 ps step
# ---------------------------------------------------------------------------------------------
import pytest

from omtix import tech
from omtix.char import corners, measure, ngspice, run

CELL = "lutmux4_1"
STATE = (("A0", 0), ("A1", 1), ("A2", 0), ("A3", 0), ("S1", 0))
FINE = 2e-12
# the fastest edge of the grid with its least load, and the slowest with its greatest
POINTS = ((0.01e-9, 0.0005e-12), (1.5e-9, 0.1e-12))


@pytest.fixture(scope="module")
def rows(tmp_path_factory):
    """S0 to X at tt at both points, from the char's own runs and then, in the same process,
    from the same runs at a fixed 2 ps step with ngspice's default tolerances."""
    netlist, ports = run.extracted(CELL)
    spec, inputs, outputs, _latch = run.describe(CELL)
    corner = corners.pick(["tt"])[0]
    base = dict(cell=CELL, corner=corner, netlist=netlist, ports=ports,
                models=ngspice.models(), grid=tech.load()["char"])
    runs = [measure.arc_run(base, "S0", "X", STATE, s, c, f"{s:g}:{c:g}") for s, c in POINTS]
    default = "option reltol=1e-3 trtol=7 chgtol=1e-14"
    fixed = [{**r, "alter": r["alter"] + [default],
              "analysis": r["analysis"].replace(f"tran {measure.MAX_STEP:.6g} ",
                                                f"tran {FINE:.6g} ")} for r in runs]
    assert all(r["analysis"] != f["analysis"] for r, f in zip(runs, fixed))
    parts = [ngspice.Part("edges", "grid", runs), ngspice.Part("fixed", "grid", fixed)]
    batch = ngspice.Batch("steps", tmp_path_factory.mktemp("steps"),
                          measure.circuit(base, inputs, outputs), parts)
    ngspice.run_batch(batch, lambda *_: None)
    window = base["grid"]["window_ns"]["tt"] * 1e-9
    out = {}
    for part in parts:
        found = measure.rows(part.result, "ROW", ("slew", "cload") + measure.ROW_FIELDS,
                             part.name)
        out[part.name] = {label: measure.edges(v[0], corner.vdd, window, True)
                          for label, v in found.items()}
    return out


@pytest.mark.parametrize("point", range(len(POINTS)))
@pytest.mark.parametrize("edge", [0, 1])
def test_delay_and_transition_against_a_fixed_step(rows, point, edge):
    label = "{:g}:{:g}".format(*POINTS[point])
    ours, fixed = rows["edges"][label][edge], rows["fixed"][label][edge]
    for key in ("delay", "slew"):
        assert ours[key] == pytest.approx(fixed[key], rel=0.01, abs=0.0005), (label, key)


@pytest.mark.parametrize("point", range(len(POINTS)))
@pytest.mark.parametrize("edge", [0, 1])
def test_energy_and_capacitance_against_a_fixed_step(rows, point, edge):
    # a rising output at 0.1 pF is the hardest: its energy is the supply's 330 fJ less the
    # load's 324 fJ
    label = "{:g}:{:g}".format(*POINTS[point])
    ours, fixed = rows["edges"][label][edge], rows["fixed"][label][edge]
    assert ours["energy"] == pytest.approx(fixed["energy"], rel=0.02, abs=1e-4), label
    assert ours["cap"] == pytest.approx(fixed["cap"], rel=0.01), label
