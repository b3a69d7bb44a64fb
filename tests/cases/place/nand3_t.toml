# Test cell spec for the placer tests.
cell = "nand3_t"
pins = { A = "input", B = "input", C = "input", Y = "output" }
activity = { A = 1.0, B = 1.0, C = 1.0, Y = 1.0, N1 = 1.0, N2 = 1.0 }
place = { method = "joint", placements = 2, budget_work = 200.0, seed = 1 }
