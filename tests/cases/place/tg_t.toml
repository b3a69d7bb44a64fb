# Test cell spec for the placer tests.
cell = "tg_t"
pins = { A = "input", G = "input", GB = "input", Y = "output" }
activity = { A = 1.0, G = 1.0, GB = 1.0, Y = 1.0 }
place = { budget_work = 200.0, seed = 1 }
