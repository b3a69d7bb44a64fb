# Test cell spec for the placer tests.
cell = "npc_t"
pins = { A = "input", B = "input", Y = "output", Z = "output" }
activity = { A = 1.0, B = 1.0, Y = 1.0, Z = 1.0 }
place = { method = "joint", placements = 2, budget_work = 200.0, seed = 1 }
