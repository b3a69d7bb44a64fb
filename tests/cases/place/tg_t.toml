# Test cell spec for the placer tests.
cell = "tg_t"
pins = { A = "input", G = "input", GB = "input", Y = "output" }
activity = { A = 1.0, G = 1.0, GB = 1.0, Y = 1.0 }
# z3_rlimit: 5 times the rlimit of the Z3 proof (2905513, every check and the models'
# translation, z3-solver 5.5.0.0, seed 1).
place = { method = "joint", placements = 2, budget_work = 200.0, seed = 1, z3_rlimit = 14527565 }
