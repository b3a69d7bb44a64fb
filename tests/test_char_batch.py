# ---------------------------------------------------------------------------------------------
# test_char_batch.py: processes of parts, their clocks, schedule and time steps
# ---------------------------------------------------------------------------------------------
import re
from pathlib import Path

import pytest

from omtix.char import latch, measure, ngspice, timing
from omtix.char.corners import Corner

TT = Corner("tt", "tt", 1.8, 25.0)


def _circuit(**over):
    values = dict(cell="made_up", corner=TT, netlist=Path("x.spice"),
                  ports=["a", "b", "vgnd", "vnb", "vpb", "vpwr", "x"], models=Path("m"),
                  inputs=["A", "B"], outputs=["X"], floating=[], seeded=[],
                  reltol=measure.RELTOL, trtol=measure.TRTOL, chgtol=measure.CHGTOL)
    values.update(over)
    return values


def _run(label, measures=(), analysis="tran 3e-10 2e-08", inputs=("A", "B")):
    return {"kind": "ROW", "label": label,
            "alter": [f"alter @V{name}[pwl] = [ 0 0 1 0 ]" for name in inputs],
            "analysis": analysis, "measures": list(measures), "fields": ("v",)}


def _batch(count):
    parts = [ngspice.Part(f"part {k}", "grid", [_run(f"r{k}")]) for k in range(count)]
    return ngspice.Batch("made_up/tt/1", Path("/nonexistent"), _circuit(), parts)


def _clock(tag, seconds):
    return [f"{tag} CLOCK", f"Total elapsed time (seconds) = {seconds} "]


# =============================================================================================
# A run's sources and time points
# =============================================================================================
def test_a_run_without_an_input_waveform_fails():
    with pytest.raises(ngspice.CharError, match="run r0 sets no waveform on B"):
        ngspice._complete(_run("r0", inputs=("A",)), _circuit())


def test_unset_loads_and_output_sources_take_their_idle_values():
    run = ngspice._complete(_run("r0"), _circuit(outputs=["X", "Y"], floating=["Y"]))
    assert "alter CX = 1e-18" in run["alter"] and "alter CY = 1e-18" in run["alter"]
    assert "alter @VHOLDY[pwl] = [ 0 0 1 0 ]" in run["alter"]
    assert "alter @VCTLY[pwl] = [ 0 0 1 0 ]" in run["alter"]
    given = _run("r0")
    given["alter"].append("alter CX = 8e-15")
    assert [a for a in ngspice._complete(given, _circuit())["alter"]
            if a.startswith("alter CX")] == ["alter CX = 8e-15"]


def test_every_window_end_is_a_time_point():
    measures = ["meas tran q1 integ i(VPWR) from=1e-09 to=1.1e-08",
                "meas tran i0 avg i(VPWR) from=7e-10 to=1e-09",
                "meas tran v find v(x) at=2.09e-08",
                "meas tran t when v(x)=0.9 cross=1 td=1e-09"]
    run = ngspice._complete(_run("r0", measures), _circuit())
    assert run["alter"][-1] == "alter @VMARK[pwl] = [ 7e-10 0 1e-09 0 1.1e-08 0 2.09e-08 0 ]"


def test_an_operating_point_has_no_time_points():
    run = ngspice._complete(_run("r0", analysis="op"), _circuit())
    assert not any("VMARK" in line for line in run["alter"])


def test_a_deck_carries_the_step_tolerances_and_its_tags():
    text = ngspice.deck(_circuit(), _batch(2).parts, "made_up")
    assert ".option method=gear reltol=0.0001 trtol=1 chgtol=1e-17" in text
    assert 'echo "@1 ROW r1 $&v"' in text
    assert text.count("rusage everything") == 3
    untagged = ngspice.deck(_circuit(), _batch(1).parts, "made_up", tags=False)
    assert 'echo "ROW r0 $&v"' in untagged and "rusage" not in untagged


def test_transient_line():
    assert measure.transient(2.1e-8) == "tran 1e-10 2.1e-08"


# =============================================================================================
# A process's output split into its parts
# =============================================================================================
def test_split_gives_each_part_its_lines_and_seconds():
    batch = _batch(2)
    text = "\n".join(["noise"] + _clock("@start", 5.5) + ["@0 ROW r0 1.0", "@1 ROW r1 2.0"]
                     + _clock("@0", 7.0) + _clock("@1", 10.25) + ["DONE"])
    start, timed = ngspice.split(batch, text)
    assert (start, timed) == (5.5, 2)
    assert batch.parts[0].result == "ROW r0 1.0\nDONE\n"
    assert batch.parts[1].result == "ROW r1 2.0\nDONE\n"
    assert batch.parts[0].seconds == pytest.approx(1.5)
    assert batch.parts[1].seconds == pytest.approx(3.25)


def test_split_of_an_output_that_stopped_early():
    batch = _batch(2)
    text = "\n".join(_clock("@start", 5.5) + ["@0 ROW r0 1.0"] + _clock("@0", 7.0))
    start, timed = ngspice.split(batch, text)
    assert timed == 1
    assert "DONE" not in batch.parts[0].result
    with pytest.raises(measure.MeasureError, match="stopped before the end"):
        measure.rows(batch.parts[0].result, "ROW", ("v",), "part 0")


def test_split_without_a_first_clock_fails():
    with pytest.raises(ngspice.CharError, match="no clock reading before the first part"):
        ngspice.split(_batch(1), "\n".join(["@0 ROW r0 1.0"] + _clock("@0", 7.0) + ["DONE"]))


def test_split_with_a_garbled_clock_fails():
    text = "\n".join(_clock("@start", "5.5s") + ["DONE"])
    with pytest.raises(ngspice.CharError, match="clock reading '5.5s' is not a number"):
        ngspice.split(_batch(1), text)


# =============================================================================================
# The schedule
# =============================================================================================
def _fake(log, order, fail=None):
    def run(batch, _log):
        order.append(batch.name)
        if batch.name == fail:
            raise ngspice.CharError(f"{batch.name}: ngspice exited 1")
        for part in batch.parts:
            part.result = "DONE\n"
        return batch
    return run


def test_schedule_starts_the_longest_and_runs_what_follows(monkeypatch):
    order = []
    monkeypatch.setattr(ngspice, "run_batch", _fake(None, order))
    short, long = _batch(1), _batch(3)
    short.name, long.name = "short", "long"
    after = _batch(1)
    after.name = "after"
    short.follow = lambda b: [after]
    done = ngspice.schedule([short, long], 1, lambda *_: None)
    assert order == ["long", "short", "after"]
    assert [b.name for b in done] == order


def test_schedule_in_the_other_order(monkeypatch):
    order = []
    monkeypatch.setattr(ngspice, "run_batch", _fake(None, order))
    short, long = _batch(1), _batch(3)
    short.name, long.name = "short", "long"
    short.later = 5
    ngspice.schedule([long, short], 1, lambda *_: None)
    assert order == ["short", "long"]


def test_a_failed_process_stops_the_schedule(monkeypatch):
    order = []
    monkeypatch.setattr(ngspice, "run_batch", _fake(None, order, fail="first"))
    first, second = _batch(3), _batch(1)
    first.name, second.name = "first", "second"
    with pytest.raises(ngspice.CharError, match="first: ngspice exited 1"):
        ngspice.schedule([first, second], 1, lambda *_: None)
    assert order == ["first"]


# =============================================================================================
# Constraint sweeps from coarse to fine
# =============================================================================================
class _Part:
    name = "sweep"


def _found(value, offsets, threshold):
    """Sweep results of a latch that stores `value` from `threshold` ns on, and the other
    value before it."""
    def result(stored):
        q = 1.8 * stored
        return [{"vend": q, "vworst": q, "vworstn": 1.8 - q}]
    return {f"{value}:0.01:0.01:{o}": result(value if o >= threshold else 1 - value)
            for o in offsets}


def test_first_level_offsets_keep_both_ends():
    assert latch._offsets(-1.0, 3.0, 80) == [-1.0, -0.2, 0.6, 1.4, 2.2, 3.0]
    assert latch._offsets(-1.6, 1.0, 80) == [-1.6, -0.8, 0.0, 0.8, 1.0]


def test_inner_offsets_leave_out_the_bounds():
    assert latch._inside(0.6, 1.4, 20) == [0.8, 1.0, 1.2]
    assert latch._inside(0.8, 1.0, 20) == []
    assert latch._inside(0.12, 0.16, 1) == [0.13, 0.14, 0.15]


@pytest.mark.parametrize("threshold", [-0.99, -0.47, 0.0, 0.61, 2.99, 3.0])
def test_levels_find_the_first_passing_offset_of_the_lattice(threshold):
    # the levels must give what a sweep of every 0.01 ns step would give
    lo, hi = -1.0, 3.0
    offsets = latch._offsets(lo, hi, latch.STRIDES[0])
    bounds = latch._boundaries(_Part(), _found(1, offsets, threshold), 1.8, 0.4)
    for stride in latch.STRIDES[1:]:
        inner = latch._inside(*bounds[1, 0.01, 0.01], stride)
        bounds = latch._narrow(_Part(), _found(1, inner, threshold), bounds, 1.8, 0.4)
    every = [round(lo + k * latch.UNIT_NS, 6) for k in range(401)]
    assert bounds[1, 0.01, 0.01][1] == min(o for o in every if o >= threshold - 1e-9)


@pytest.mark.parametrize("reverse", [False, True])
def test_narrowing_in_both_orders(reverse):
    found = _found(0, [0.13, 0.14, 0.15], 0.14)
    if reverse:
        found = dict(reversed(list(found.items())))
    assert latch._narrow(_Part(), found, {(0, 0.01, 0.01): (0.12, 0.16)}, 1.8, 0.4) == {
        (0, 0.01, 0.01): (0.13, 0.14)}


def test_narrowing_that_fails_above_a_pass_fails():
    found = _found(1, [0.13, 0.14, 0.15], 0.14)
    found["1:0.01:0.01:0.15"] = _found(1, [0.15], 0.2)["1:0.01:0.01:0.15"]
    with pytest.raises(latch.LatchError, match="fails above the first passing offset 0.14"):
        latch._narrow(_Part(), found, {(1, 0.01, 0.01): (0.12, 0.16)}, 1.8, 0.4)


def test_a_constraint_run_loads_each_output():
    assert latch._stored_loads({"q": "Q", "qn": "Q_N"}) == ["alter CQ = 1e-15",
                                                            "alter CQ_N = 1e-15"]
    assert latch._stored_loads({"q": "Q", "qn": None}) == ["alter CQ = 1e-15"]


# =============================================================================================
# The breakdown of a run's time
# =============================================================================================
ROWS = [{"process": "c/tt/1", "cell": "c", "corner": "tt", "part": "models", "kind": "models",
         "runs": "0", "seconds": "5.5"},
        {"process": "c/tt/1", "cell": "c", "corner": "tt", "part": "c/tt/A->X grid",
         "kind": "grid", "runs": "25", "seconds": "10.0"},
        {"process": "c/tt/2", "cell": "c", "corner": "tt", "part": "c/tt/setup sweep 2",
         "kind": "sweep 2", "runs": "54", "seconds": "4.5"}]


def _write(path, rows, fields=timing.FIELDS):
    lines = [",".join(fields)] + [",".join(str(r[f]) for f in fields) for r in rows]
    path.write_text("\n".join(lines) + "\n")


def test_breakdown_by_cell_and_kind(tmp_path):
    _write(tmp_path / "times.csv", ROWS)
    found = timing.breakdown(timing.read(tmp_path / "times.csv"))
    assert found["c", "reading models and netlist"] == (1, 0, 5.5)
    assert found["c", "arc grids"] == (1, 25, 10.0)
    assert found["c", "constraint sweeps, level 2"] == (1, 54, 4.5)
    assert found["c", "all"] == (2, 79, 20.0)
    table = timing.table(timing.read(tmp_path / "times.csv"))
    assert table.splitlines()[-1] == "| all | all | 2 | 79 | 20 |"


@pytest.mark.parametrize("change, message", [
    ({"seconds": "fast"}, "runs or seconds is not a number"),
    ({"runs": ""}, "runs or seconds is not a number"),
])
def test_a_garbled_times_file_fails(tmp_path, change, message):
    _write(tmp_path / "times.csv", [ROWS[0], {**ROWS[1], **change}])
    with pytest.raises(timing.TimingError, match=re.escape(message)):
        timing.read(tmp_path / "times.csv")


def test_a_times_file_without_a_column_fails(tmp_path):
    _write(tmp_path / "times.csv", ROWS, fields=timing.FIELDS[:-1])
    with pytest.raises(timing.TimingError, match="does not hold"):
        timing.read(tmp_path / "times.csv")


def test_an_empty_or_missing_times_file_fails(tmp_path):
    (tmp_path / "times.csv").write_text(",".join(timing.FIELDS) + "\n")
    with pytest.raises(timing.TimingError, match="holds no row"):
        timing.read(tmp_path / "times.csv")
    with pytest.raises(timing.TimingError, match="can't read"):
        timing.read(tmp_path / "nothing.csv")


def test_an_unknown_kind_fails():
    with pytest.raises(timing.TimingError, match="unknown part kind 'fine'"):
        timing.group("fine")
