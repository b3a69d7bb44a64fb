# ---------------------------------------------------------------------------------------------
# arcs.py: timing arcs and side states of a cell
# ---------------------------------------------------------------------------------------------
import itertools
import re
from dataclasses import dataclass, field

TOKEN = re.compile(r"\s*([A-Za-z_][A-Za-z0-9_]*|[!&|()])")


class ArcError(Exception):
    """A cell spec whose function can't be read."""


def parse(expr, inputs):
    """A function in Liberty syntax (!, &, | and parentheses) as a Python callable of a dict."""
    pos, out = 0, []
    while pos < len(expr.rstrip()):
        m = TOKEN.match(expr, pos)
        if not m:
            raise ArcError(f"can't read {expr!r} at {expr[pos:]!r}")
        tok = m.group(1)
        if tok[0].isalpha() or tok[0] == "_":
            if tok not in inputs:
                raise ArcError(f"{expr!r} names {tok}, which is not an input")
            out.append(f"v[{tok!r}]")
        else:
            out.append({"!": " not ", "&": " and ", "|": " or "}.get(tok, tok))
        pos = m.end()
    code = "".join(out)
    try:
        compiled = compile(code, "<function>", "eval")
    except SyntaxError:
        raise ArcError(f"can't read {expr!r}") from None
    return lambda v: bool(eval(compiled, {}, {"v": v}))


def condition(state):
    """A side state as a Liberty when string, e.g. !S0&S1."""
    return "&".join(("" if value else "!") + name for name, value in state)


@dataclass
class Arc:
    pin: str                    # the output
    related: str                # the input that moves
    sense: str                  # positive_unate or negative_unate
    states: list = field(default_factory=list)    # side states, each a tuple of (input, 0/1)


def combinational(inputs, functions):
    """Every arc of a combinational cell, split by sense, with every side state that
    sensitises it."""
    arcs = []
    for pin, expr in functions.items():
        f = parse(expr, inputs)
        for related in inputs:
            others = [i for i in inputs if i != related]
            by_sense = {}
            for values in itertools.product((0, 1), repeat=len(others)):
                v = dict(zip(others, values))
                low, high = f({**v, related: 0}), f({**v, related: 1})
                if low == high:
                    continue
                sense = "positive_unate" if high else "negative_unate"
                by_sense.setdefault(sense, []).append(tuple(zip(others, values)))
            for sense in ("positive_unate", "negative_unate"):
                if sense in by_sense:
                    arcs.append(Arc(pin, related, sense, by_sense[sense]))
    return arcs


def states(inputs):
    """Every input state, as tuples of (input, 0/1)."""
    return [tuple(zip(inputs, values))
            for values in itertools.product((0, 1), repeat=len(inputs))]
