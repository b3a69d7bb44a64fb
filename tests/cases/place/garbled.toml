# Test cell spec for the placer tests.
cell = "garbled"
pins = { A = "input", Y = "output" }
activity = { A = 1.0, Y = 1.0 }
place = { method = "joint", placements = 2, budget_work = 200.0, seed = 1 }
