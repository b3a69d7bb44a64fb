# ---------------------------------------------------------------------------------------------
# ngspice.py: deck rendering and the ngspice process pool
# ---------------------------------------------------------------------------------------------
import os
import subprocess
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import jinja2

DECKS = Path(__file__).parent / "decks"


class CharError(Exception):
    """A run that failed, or a result that can't make a table."""


@dataclass
class Task:
    """One ngspice process: one cell, related pin (or leakage) and corner, in its own folder."""
    name: str
    folder: Path
    deck: str
    result: str = ""
    seconds: float = 0.0
    extra: dict = field(default_factory=dict)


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


def run_task(task, log):
    task.folder.mkdir(parents=True, exist_ok=True)
    deck = task.folder / "deck.sp"
    deck.write_text(task.deck)
    start = time.monotonic()
    r = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=task.folder, capture_output=True,
                       text=True, stdin=subprocess.DEVNULL,
                       env=dict(os.environ, OMP_NUM_THREADS="1"))
    task.seconds = time.monotonic() - start
    (task.folder / "ngspice.log").write_text(r.stdout + r.stderr)
    if r.returncode != 0:
        raise CharError(f"{task.name}: ngspice exited {r.returncode}; see "
                        f"{task.folder / 'ngspice.log'}")
    task.result = r.stdout
    log(f"char: {task.name} done in {task.seconds:.1f} s")
    return task


def pool(tasks, jobs, log):
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as ex:
        return list(ex.map(lambda t: run_task(t, log), tasks))
