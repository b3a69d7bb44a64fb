# ---------------------------------------------------------------------------------------------
# timing.py: where the ngspice time of a run goes
# ---------------------------------------------------------------------------------------------
import csv
from pathlib import Path

FIELDS = ("process", "cell", "corner", "part", "kind", "runs", "seconds")

# deck kinds as the breakdown names them
KINDS = {"models": "reading models and netlist", "screen": "side-state screens",
         "grid": "arc grids", "tristate_screen": "side-state screens",
         "tristate_grid": "arc grids", "edge": "enable arcs", "sweep": "constraint sweeps",
         "writes": "leakage", "leakage": "leakage"}


class TimingError(Exception):
    """A times file that can't be read."""


def rows(batches):
    """One row for each part of each process, and one for each process's model reading (the
    time from its start to its first clock reading)."""
    out = []
    for batch in batches:
        cell, corner = batch.circuit["cell"], batch.circuit["corner"].name
        out.append({"process": batch.name, "cell": cell, "corner": corner, "part": "models",
                    "kind": "models", "runs": 0, "seconds": round(batch.parse_seconds, 2)})
        for part in batch.parts:
            kind = part.kind
            if kind == "sweep":
                kind = f"sweep {part.extra['level'] + 1}"
            out.append({"process": batch.name, "cell": cell, "corner": corner,
                        "part": part.name, "kind": kind, "runs": len(part.runs),
                        "seconds": round(part.seconds, 2)})
    return out


def write(batches, path):
    with open(path, "w", newline="") as f:
        writer = csv.DictWriter(f, FIELDS)
        writer.writeheader()
        writer.writerows(rows(batches))


def read(path):
    path = Path(path)
    try:
        with open(path, newline="") as f:
            found = list(csv.DictReader(f))
    except OSError as exc:
        raise TimingError(f"can't read {path}: {exc}") from None
    if not found:
        raise TimingError(f"{path} holds no row")
    out = []
    for k, row in enumerate(found, start=2):
        if set(row) != set(FIELDS) or None in row.values():
            raise TimingError(f"{path}:{k}: the row does not hold {', '.join(FIELDS)}")
        try:
            out.append({**row, "runs": int(row["runs"]), "seconds": float(row["seconds"])})
        except ValueError:
            raise TimingError(f"{path}:{k}: runs or seconds is not a number") from None
    return out


def group(kind):
    """The breakdown's name of a part's kind; a sweep's level keeps its number."""
    if kind.startswith("sweep "):
        return f"constraint sweeps, level {kind.split()[1]}"
    if kind not in KINDS:
        raise TimingError(f"unknown part kind {kind!r}")
    return KINDS[kind]


def breakdown(found):
    """{(cell, group): [processes, runs, seconds]}, and the total of each cell."""
    out = {}
    for row in found:
        for key in ((row["cell"], group(row["kind"])), (row["cell"], "all")):
            entry = out.setdefault(key, [set(), 0, 0.0])
            entry[0].add(row["process"])
            entry[1] += row["runs"]
            entry[2] += row["seconds"]
    return {key: (len(p), runs, seconds) for key, (p, runs, seconds) in out.items()}


def table(found):
    """The breakdown as a Markdown table, by cell and group, in seconds of runs."""
    lines = ["| cell | deck kind | processes | runs | seconds |", "|---|---|---|---|---|"]
    for (cell, name), (processes, runs, seconds) in sorted(
            breakdown(found).items(), key=lambda item: (item[0][0], item[0][1] == "all",
                                                        item[0][1])):
        label = "all" if name == "all" else name
        lines.append(f"| {cell} | {label} | {processes} | {runs} | {seconds:.0f} |")
    total = sum(row["seconds"] for row in found)
    lines.append(f"| all | all | {len({row['process'] for row in found})} | "
                 f"{sum(row['runs'] for row in found)} | {total:.0f} |")
    return "\n".join(lines)
