# ---------------------------------------------------------------------------------------------
# smt.py: the Z3 encoding of the exact placer
# ---------------------------------------------------------------------------------------------
# A constraint kind or model field that the translation does not cover is a TranslationError
# that names it, so that nothing of the model is ever dropped.
import z3

# Every constraint kind of CpModelProto, so that an untranslated one is named.
KINDS = ("bool_or", "bool_and", "at_most_one", "exactly_one", "linear", "bool_xor", "int_div",
         "int_mod", "int_prod", "lin_max", "element", "circuit", "routes", "table",
         "automaton", "inverse", "reservoir", "interval", "no_overlap", "no_overlap_2d",
         "cumulative", "all_diff", "dummy_constraint")
TRANSLATED = KINDS[:5]
# Z3 takes a check's rlimit as an unsigned 32-bit count (a larger value wraps around).
RLIMIT_MAX = 2 ** 32 - 1
# CP-SAT's open ends of a domain.
INT64_MIN, INT64_MAX = -2 ** 63, 2 ** 63 - 1


class TranslationError(Exception):
    """A CP-SAT model that the Z3 translation does not cover."""


def _kind(c):
    for kind in KINDS:
        if getattr(c, f"has_{kind}")():
            return kind
    return "empty"


class Model:
    """One CP-SAT model in its own Z3 context, with one solver: smt.random_seed and
    sat.random_seed from `seed`, one thread, no timeout."""

    def __init__(self, proto, seed: int):
        for field in ("floating_point_objective", "symmetry"):
            if getattr(proto, f"has_{field}")():
                raise TranslationError(f"the model has a {field}, which the Z3 translation "
                                       f"does not cover")
        if len(proto.assumptions):
            raise TranslationError("the model has assumptions, which the Z3 translation does "
                                   "not cover")
        self.ctx = z3.Context()
        # The SAT core's seed is a global parameter of Z3; the SMT core's is the solver's.
        z3.set_param("sat.random_seed", seed)
        self.solver = z3.Solver(ctx=self.ctx)
        self.solver.set("smt.random_seed", seed)
        self.solver.set("threads", 1)
        self.true = z3.BoolVal(True, self.ctx)
        self.false = z3.BoolVal(False, self.ctx)
        self.vars = [self._variable(i, v) for i, v in enumerate(proto.variables)]
        for n, c in enumerate(proto.constraints):
            kind = _kind(c)
            if kind not in TRANSLATED:
                raise TranslationError(f"constraint {n} is {kind}, which the Z3 translation "
                                       f"does not cover (it translates "
                                       f"{', '.join(TRANSLATED)})")
            term = getattr(self, f"_{kind}")(getattr(c, kind))
            enforce = [self.lit(x) for x in c.enforcement_literal]
            self.solver.add(z3.Implies(self._and(enforce), term) if enforce else term)
        self.objective = self._objective(proto.objective) if proto.has_objective() else None
        self.model = None

    # =========================================================================================
    # Variables and literals
    # =========================================================================================
    def _variable(self, i, v):
        d = list(v.domain)
        if not d or len(d) % 2:
            raise TranslationError(f"variable {i} has the domain {d}")
        if d[0] >= 0 and d[-1] <= 1:
            x = z3.Bool(f"v{i}", self.ctx)
            if d[-1] == 0:
                self.solver.add(z3.Not(x))
            elif d[0] == 1:
                self.solver.add(x)
            return x
        x = z3.Int(f"v{i}", self.ctx)
        self.solver.add(self._in(x, d))
        return x

    def lit(self, ref):
        """The Z3 literal of a CP-SAT literal reference (-i-1 is the negation of i)."""
        x = self.vars[ref] if ref >= 0 else self.vars[-ref - 1]
        if not z3.is_bool(x):
            raise TranslationError(f"literal {ref} names an integer variable")
        return x if ref >= 0 else z3.Not(x)

    def _and(self, terms):
        return terms[0] if len(terms) == 1 else z3.And(terms) if terms else self.true

    def _or(self, terms):
        return terms[0] if len(terms) == 1 else z3.Or(terms) if terms else self.false

    def _in(self, e, d):
        """e in the CP-SAT domain d (intervals lo, hi, lo, hi, ...)."""
        parts = []
        for lo, hi in zip(d[0::2], d[1::2]):
            bounds = ([e >= lo] if lo > INT64_MIN else []) + ([e <= hi] if hi < INT64_MAX else [])
            parts.append(self._and(bounds))
        return self._or(parts)

    # =========================================================================================
    # Constraints
    # =========================================================================================
    def _bool_or(self, c):
        return self._or([self.lit(x) for x in c.literals])

    def _bool_and(self, c):
        return self._and([self.lit(x) for x in c.literals])

    def _at_most_one(self, c):
        lits = [self.lit(x) for x in c.literals]
        return z3.AtMost(*lits, 1) if len(lits) > 1 else self.true

    def _exactly_one(self, c):
        lits = [self.lit(x) for x in c.literals]
        return z3.PbEq([(x, 1) for x in lits], 1) if lits else self.false

    def _terms(self, refs, coeffs):
        """(variable, coefficient) pairs of a linear sum; a negative reference -i-1 in a linear
        sum is -x_i (CP-SAT's convention), so its coefficient changes sign."""
        out = []
        for ref, k in zip(refs, coeffs):
            out.append((self.vars[ref], k) if ref >= 0 else (self.vars[-ref - 1], -k))
        return out

    def _pseudo_boolean(self, terms):
        """A sum of 0-1 terms as (constant, [(literal, positive coefficient)])."""
        const, out = 0, []
        for x, k in terms:
            if k > 0:
                out.append((x, k))
            elif k < 0:
                const += k              # k x = k + |k| (not x)
                out.append((z3.Not(x), -k))
        return const, out

    def _linear(self, c):
        terms = self._terms(c.vars, c.coeffs)
        d = list(c.domain)
        if all(z3.is_bool(x) for x, _k in terms):
            const, pb = self._pseudo_boolean(terms)
            top = sum(k for _x, k in pb)
            parts = []
            for lo, hi in zip(d[0::2], d[1::2]):
                lo = lo - const if lo > INT64_MIN else INT64_MIN
                hi = hi - const if hi < INT64_MAX else INT64_MAX
                if lo > top or hi < 0 or lo > hi:
                    continue
                bounds = ([z3.PbGe(pb, lo)] if lo > 0 else []) \
                    + ([z3.PbLe(pb, hi)] if hi < top else [])
                parts.append(self._and(bounds))
            return self._or(parts)
        one = z3.IntVal(1, self.ctx)
        zero = z3.IntVal(0, self.ctx)
        e = z3.Sum([k * (z3.If(x, one, zero) if z3.is_bool(x) else x) for x, k in terms])
        return self._in(e, d)

    # =========================================================================================
    # The objective: minimise scaling x (sum + offset)
    # =========================================================================================
    def _objective(self, o):
        if len(o.domain):
            raise TranslationError("the objective has a domain, which the Z3 translation does "
                                   "not cover")
        scaling = o.scaling_factor or 1.0
        if scaling <= 0:
            raise TranslationError(f"the objective's scaling factor is {scaling}; the Z3 "
                                   f"translation minimises only")
        terms = self._terms(o.vars, o.coeffs)
        if not all(z3.is_bool(x) for x, _k in terms):
            raise TranslationError("the objective has an integer variable; the Z3 translation "
                                   "bounds 0-1 sums only")
        const, pb = self._pseudo_boolean(terms)
        return {"const": const, "terms": pb, "offset": o.offset, "scaling": scaling}

    def cost(self):
        """The objective's value in the last model, as CP-SAT reports it."""
        o = self.objective
        inner = o["const"] + sum(k for x, k in o["terms"] if self.BooleanValue(x))
        return int(round(o["scaling"] * (inner + o["offset"])))

    def bound(self, value):
        """Assert that the objective is at most `value` (CP-SAT's scaled value)."""
        o = self.objective
        inner = value / o["scaling"] - o["offset"]
        if inner != int(inner):
            raise TranslationError(f"the bound {value} is not a whole sum of the objective")
        self.solver.add(z3.PbLe(o["terms"], int(inner) - o["const"]))

    # =========================================================================================
    # Checks
    # =========================================================================================
    def count(self) -> int:
        """The rlimit that this model's context has used, its translation included."""
        stats = self.solver.statistics()
        return int(stats.get_key_value("rlimit count")) if "rlimit count" in stats.keys() else 0

    def check(self, rlimit: int):
        """One check with at most `rlimit` more units; (status, rlimit used, reason), status
        'sat', 'unsat', 'unknown' or 'rlimit' (the limit was reached)."""
        if not 0 < rlimit <= RLIMIT_MAX:
            raise ValueError(f"rlimit {rlimit} outside 1 .. {RLIMIT_MAX}")
        before = self.count()
        self.solver.set("rlimit", int(rlimit))
        result = self.solver.check()
        used = self.count() - before
        if result == z3.sat:
            self.model = self.solver.model()
            return "sat", used, ""
        if result == z3.unsat:
            return "unsat", used, ""
        reason = self.solver.reason_unknown()
        return ("rlimit" if used >= rlimit else "unknown"), used, reason

    def BooleanValue(self, lit) -> bool:
        """The value in the last model of a literal: a Z3 term or a literal of the CP-SAT
        encoding (an object with an index, -i-1 for a negation), as `Encoding.extract` asks."""
        if not z3.is_expr(lit):
            ref = lit.index
            lit = self.lit(ref)
        return z3.is_true(self.model.eval(lit, model_completion=True))
