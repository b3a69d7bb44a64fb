# ---------------------------------------------------------------------------------------------
# arcs.py: timing arcs and side states of a cell
# ---------------------------------------------------------------------------------------------
import itertools
import re
from dataclasses import dataclass, field

TOKEN = re.compile(r"\s*([A-Za-z_][A-Za-z0-9_]*|[!&|()])")
NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")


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
    code = "".join(out).strip()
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
    kind: str = "combinational"
    when: str = ""              # Liberty when of the timing group, "" for none


# =============================================================================================
# Legal states and three-state outputs of a cell spec
# =============================================================================================
def legal(spec, inputs):
    """The cell spec's `legal` expression as a callable of a dict of input values; every state
    is legal without one."""
    if "legal" not in spec:
        return lambda v: True
    expr = spec["legal"]
    if not isinstance(expr, str) or not expr.strip():
        raise ArcError(f"{spec.get('cell', 'cell')}: legal {expr!r} is not an expression")
    try:
        f = parse(expr, inputs)
        allowed = [f(dict(s)) for s in states(inputs)]
    except ArcError as exc:
        raise ArcError(f"{spec.get('cell', 'cell')}: legal: {exc}") from None
    if not any(allowed):
        raise ArcError(f"{spec.get('cell', 'cell')}: legal {expr!r} allows no input state")
    return f


def three_state(spec, inputs, outputs):
    """{output: callable} of the cell spec's `three_state` table, each true while the output
    floats."""
    cell = spec.get("cell", "cell")
    table = spec.get("three_state", {})
    if not isinstance(table, dict):
        raise ArcError(f"{cell}: three_state {table!r} is not a table of output = expression")
    out = {}
    for pin, expr in table.items():
        if pin not in outputs:
            raise ArcError(f"{cell}: three_state names {pin}, which is not an output")
        if not isinstance(expr, str) or not expr.strip():
            raise ArcError(f"{cell}: three_state of {pin} {expr!r} is not an expression")
        try:
            f = parse(expr, inputs)
        except ArcError as exc:
            raise ArcError(f"{cell}: three_state of {pin}: {exc}") from None
        floats = [f(dict(s)) for s in states(inputs)]
        if all(floats) or not any(floats):
            raise ArcError(f"{cell}: three_state of {pin} {expr!r} never changes")
        out[pin] = f
    return out


def negation(expr):
    """A Liberty expression that is true where `expr` is false."""
    text = expr.strip()
    return f"!{text}" if NAME.fullmatch(text) else f"!({text})"


# =============================================================================================
# Arcs and states
# =============================================================================================
def combinational(inputs, functions, allowed=None, floats=None, enables=None):
    """Every arc of a combinational cell, split by sense, with every side state that
    sensitises it and that `allowed` takes at both values of the related input. A three-state
    output (`floats`: {output: callable}) has arcs only where it is driven, and the Liberty
    expression of `enables` as their when."""
    allowed = allowed or (lambda v: True)
    floats, enables = floats or {}, enables or {}
    arcs = []
    for pin, expr in functions.items():
        f = parse(expr, inputs)
        off = floats.get(pin, lambda v: False)
        when = negation(enables[pin]) if pin in enables else ""
        for related in inputs:
            others = [i for i in inputs if i != related]
            by_sense = {}
            for values in itertools.product((0, 1), repeat=len(others)):
                v = dict(zip(others, values))
                low, high = {**v, related: 0}, {**v, related: 1}
                if not (allowed(low) and allowed(high)) or off(low) or off(high):
                    continue
                if f(low) == f(high):
                    continue
                sense = "positive_unate" if f(high) else "negative_unate"
                by_sense.setdefault(sense, []).append(tuple(zip(others, values)))
            for sense in ("positive_unate", "negative_unate"):
                if sense in by_sense:
                    arcs.append(Arc(pin, related, sense, by_sense[sense], when=when))
    return arcs


def enable_arcs(inputs, functions, floats, allowed=None):
    """The three_state_enable and three_state_disable arcs of each three-state output, each
    with every side state in which its related input alone turns the driver on and off. A
    state's output value after enabling, f, is returned beside it: (state, f)."""
    allowed = allowed or (lambda v: True)
    arcs = []
    for pin, off in floats.items():
        f = parse(functions[pin], inputs)
        for related in inputs:
            others = [i for i in inputs if i != related]
            found, rising_enables = [], set()
            for values in itertools.product((0, 1), repeat=len(others)):
                v = dict(zip(others, values))
                low, high = {**v, related: 0}, {**v, related: 1}
                if not (allowed(low) and allowed(high)) or off(low) == off(high):
                    continue
                driven = high if off(low) else low
                found.append((tuple(zip(others, values)), int(f(driven))))
                rising_enables.add(off(low))
            if not found:
                continue
            if len(rising_enables) != 1:
                raise ArcError(f"{related} enables {pin} on a rising edge in some states and "
                               f"on a falling edge in others")
            rising = rising_enables.pop()
            arcs.append(Arc(pin, related, "positive_unate" if rising else "negative_unate",
                            found, kind="three_state_enable"))
            arcs.append(Arc(pin, related, "negative_unate" if rising else "positive_unate",
                            found, kind="three_state_disable"))
    return arcs


def states(inputs, allowed=None):
    """Every input state that `allowed` takes, as tuples of (input, 0/1)."""
    out = [tuple(zip(inputs, values))
           for values in itertools.product((0, 1), repeat=len(inputs))]
    return [s for s in out if allowed is None or allowed(dict(s))]
