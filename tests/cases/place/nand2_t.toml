# Test cell spec for the placer tests.
cell = "nand2_t"
pins = { A = "input", B = "input", Y = "output" }
activity = { A = 1.0, B = 1.0, Y = 1.0, N1 = 1.0 }
# z3_rlimit: 5 times the rlimit of the Z3 proof (1964729, every check and the models'
# translation, z3-solver 5.5.0.0, seed 1, with pin.access and the objective in 10 aF
# units, 2026-12-20).
place = { method = "joint", placements = 2, budget_work = 200.0, seed = 1, z3_rlimit = 9823645 }
