# ---------------------------------------------------------------------------------------------
# runs.py: the study's decks and the lines that ngspice prints
# ---------------------------------------------------------------------------------------------
import math
from pathlib import Path

import jinja2

from .circuit import StudyError

DECKS = Path(__file__).parent / "decks"


def render(name, **values):
    env = jinja2.Environment(loader=jinja2.FileSystemLoader(DECKS),
                             undefined=jinja2.StrictUndefined, keep_trailing_newline=True)
    return env.get_template(name).render(**values)


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise StudyError(f"{where}: {text!r} is not a number (a measure failed)") from None
    if not math.isfinite(value):
        raise StudyError(f"{where}: {text!r} is not a finite number")
    return value


def lines(text, kind, keys, values, where):
    """[(key words, numbers)] of the lines `KIND key... value...` that a run printed; the run
    must have reached DONE and every such line must hold `keys` words and `values` numbers
    (any number of them, at least one, where `values` is None)."""
    if "\nDONE" not in "\n" + text:
        raise StudyError(f"{where}: ngspice stopped before the end of the deck")
    out = []
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] != kind:
            continue
        wrong = (len(words) != 1 + keys + values) if values is not None else len(words) < 2 + keys
        if wrong:
            raise StudyError(f"{where}: {line!r} holds {len(words) - 1} of the "
                             f"{keys + (values or 1)} fields")
        head = tuple(words[1:1 + keys])
        out.append((head, [number(w, f"{where}, {' '.join(head)}") for w in words[1 + keys:]]))
    if not out:
        raise StudyError(f"{where}: no {kind} line in ngspice's output")
    return out


def one_each(found, wanted, where):
    """{key: numbers} with exactly one line for each wanted key and no other."""
    out = {}
    for head, values in found:
        if head in out:
            raise StudyError(f"{where}: two lines for {' '.join(head)}")
        out[head] = values
    missing = [" ".join(k) for k in wanted if k not in out]
    if missing:
        raise StudyError(f"{where}: no line for {', '.join(missing)}")
    extra = [" ".join(k) for k in out if k not in set(wanted)]
    if extra:
        raise StudyError(f"{where}: lines for unknown {', '.join(extra)}")
    return out
