# ---------------------------------------------------------------------------------------------
# ngspice.py: deck rendering and the ngspice process pool
# ---------------------------------------------------------------------------------------------
import os
import re
import subprocess
import time
from concurrent.futures import FIRST_COMPLETED, ThreadPoolExecutor, wait
from dataclasses import dataclass, field
from pathlib import Path

import jinja2

DECKS = Path(__file__).parent / "decks"
CELL_DECK = "cell.sp.j2"
CLOCK = re.compile(r"^@(\d+|start) CLOCK\s*$")
ELAPSED = re.compile(r"^Total elapsed time \(seconds\) = (\S+)\s*$")
TAGGED = re.compile(r"^@(\d+) (.*)$")
WINDOW = re.compile(r"\b(?:from|to|at)=(\S+)")


class CharError(Exception):
    """A run that failed, or a result that can't make a table."""


@dataclass
class Task:
    """One ngspice process of one deck, in its own folder."""
    name: str
    folder: Path
    deck: str
    result: str = ""
    seconds: float = 0.0
    extra: dict = field(default_factory=dict)


@dataclass
class Part:
    """The runs of one figure (a pin's screen or grid, a sweep, the leakage states), one group
    of a cell's process. Its result holds only its own lines of the process's output."""
    name: str
    kind: str
    runs: list
    extra: dict = field(default_factory=dict)
    result: str = ""
    seconds: float = 0.0


@dataclass
class Batch:
    """One ngspice process of one cell and corner: its parts, the circuit that they share, and
    the batches that its results make (`follow`)."""
    name: str
    folder: Path
    circuit: dict
    parts: list
    follow: object = None
    later: int = 0
    deck: str = ""
    result: str = ""
    seconds: float = 0.0
    parse_seconds: float = 0.0

    @property
    def cost(self):
        """Transient runs of the batch and of those that will follow it."""
        own = sum(1 for p in self.parts for r in p.runs if r["analysis"].startswith("tran"))
        return own + self.later


def models():
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise CharError("PDK_ROOT is not set")
    path = Path(pdk) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    if not path.is_file():
        raise CharError(f"no device models at {path}")
    return path


def render(name, **values):
    env = jinja2.Environment(loader=jinja2.FileSystemLoader(DECKS),
                             undefined=jinja2.StrictUndefined, keep_trailing_newline=True)
    return env.get_template(name).render(**values)


# =============================================================================================
# Decks of parts
# =============================================================================================
def _complete(run, circuit):
    """A run's lines with every source and load of the circuit set: a run must give each
    input its waveform, and an unset load or output source takes its idle value."""
    given = " ".join(run["alter"])
    missing = [n for n in circuit["inputs"] if f"@V{n}[pwl]" not in given]
    if missing:
        raise CharError(f"run {run['label']} sets no waveform on {', '.join(missing)}")
    lines = list(run["alter"])
    lines += [f"alter C{o} = 1e-18" for o in circuit["outputs"] if f"alter C{o} =" not in given]
    for pin in circuit.get("floating", []):
        for source in (f"VHOLD{pin}", f"VCTL{pin}"):
            if f"@{source}[pwl]" not in given:
                lines.append(f"alter @{source}[pwl] = [ 0 0 1 0 ]")
    if run["analysis"].startswith("tran"):
        times = sorted({float(t) for m in run["measures"] for t in WINDOW.findall(m)})
        marks = " ".join(f"{t:.6g} 0" for t in times) or "0 0"
        lines.append(f"alter @VMARK[pwl] = [ {marks} ]")
    return {**run, "alter": lines}


def deck(circuit, parts, title, tags=True):
    """One deck of a cell and corner that runs `parts` in order. With tags, each result line
    and each part's closing clock reading starts with @INDEX of its part."""
    groups = []
    for k, part in enumerate(parts):
        groups.append({"tag": f"@{k}" if tags else "", "name": part.name,
                       "runs": [_complete(r, circuit) for r in part.runs]})
    return render(CELL_DECK, title=title, groups=groups, **circuit)


def split(batch, text):
    """Each part's own lines of the process's output, and its seconds from the clock readings
    (`rusage`) that close each part; returns the seconds before the first part (reading the
    models and the netlist) and the parts that were timed."""
    lines = {k: [] for k in range(len(batch.parts))}
    clocks, waiting = {}, None
    for line in text.splitlines():
        m = CLOCK.match(line)
        if m:
            waiting = m.group(1)
            continue
        m = ELAPSED.match(line)
        if m and waiting is not None:
            try:
                clocks[waiting] = float(m.group(1))
            except ValueError:
                raise CharError(f"{batch.name}: clock reading {m.group(1)!r} is not a "
                                f"number") from None
            waiting = None
            continue
        m = TAGGED.match(line)
        if m and int(m.group(1)) in lines:
            lines[int(m.group(1))].append(m.group(2))
    done = "\nDONE" in "\n" + text
    for k, part in enumerate(batch.parts):
        part.result = "\n".join(lines[k] + (["DONE"] if done else [])) + "\n"
    if "start" not in clocks:
        raise CharError(f"{batch.name}: no clock reading before the first part")
    previous = clocks["start"]
    timed = 0
    for k, part in enumerate(batch.parts):
        if str(k) not in clocks:
            break
        part.seconds = max(0.0, clocks[str(k)] - previous)
        previous = clocks[str(k)]
        timed += 1
    return clocks["start"], timed


# =============================================================================================
# Processes
# =============================================================================================
def _ngspice(name, folder, text):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text(text)
    start = time.monotonic()
    r = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True,
                       text=True, stdin=subprocess.DEVNULL,
                       env=dict(os.environ, OMP_NUM_THREADS="1"))
    seconds = time.monotonic() - start
    (folder / "ngspice.log").write_text(r.stdout + r.stderr)
    if r.returncode != 0:
        raise CharError(f"{name}: ngspice exited {r.returncode}; see {folder / 'ngspice.log'}")
    return r.stdout, seconds


def run_task(task, log):
    task.result, task.seconds = _ngspice(task.name, task.folder, task.deck)
    log(f"char: {task.name} done in {task.seconds:.1f} s")
    return task


def pool(tasks, jobs, log):
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as ex:
        return list(ex.map(lambda t: run_task(t, log), tasks))


def run_batch(batch, log):
    batch.deck = deck(batch.circuit, batch.parts, batch.name)
    batch.result, batch.seconds = _ngspice(batch.name, batch.folder, batch.deck)
    batch.parse_seconds, timed = split(batch, batch.result)
    if timed != len(batch.parts):
        raise CharError(f"{batch.name}: {timed} of {len(batch.parts)} parts ran; see "
                        f"{batch.folder / 'ngspice.log'}")
    log(f"char: {batch.name} done in {batch.seconds:.1f} s")
    return batch


def schedule(batches, jobs, log):
    """Every batch and those that follow from its results, at most `jobs` processes at a time;
    the ready batch with the most runs ahead of it starts first. The first failure stops the
    pool once the running processes end."""
    pending, done = list(batches), []
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as ex:
        running = {}
        while pending or running:
            while pending and len(running) < max(1, jobs):
                pending.sort(key=lambda b: -b.cost)
                batch = pending.pop(0)
                running[ex.submit(run_batch, batch, log)] = batch
            finished, _ = wait(running, return_when=FIRST_COMPLETED)
            for future in finished:
                batch = running.pop(future)
                try:
                    future.result()
                    if batch.follow:
                        pending += batch.follow(batch)
                except Exception:
                    pending.clear()
                    wait(running)
                    raise
                done.append(batch)
    return done
