# ---------------------------------------------------------------------------------------------
# literals.py: literal helpers of the CP-SAT encoding
# ---------------------------------------------------------------------------------------------

class Literals:
    """Literals that stand for an OR, a sum of exclusive literals or a witness."""

    def _or(self, lits, name=""):
        """A literal that is true exactly when one of `lits` is."""
        if len(lits) == 1:
            return lits[0]
        v = self.m.NewBoolVar(name)
        for lit in lits:
            self.m.AddImplication(lit, v)
        self.m.AddBoolOr(lits).OnlyEnforceIf(v)
        return v

    def _one_of(self, lits, name=""):
        """A literal equal to the sum of `lits`, of which at most one is ever true."""
        if len(lits) == 1:
            return lits[0]
        v = self.m.NewBoolVar(name)
        self.m.Add(v == sum(lits))
        return v

    def _implies_all(self, lits):
        """A literal that implies every one of `lits` (a witness)."""
        v = self.m.NewBoolVar("")
        self.m.AddBoolAnd(lits).OnlyEnforceIf(v)
        return v
