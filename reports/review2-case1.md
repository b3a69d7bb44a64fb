# Second review, case 1: a pass-gate data pin's capacitance depends on its select state

The case (issue 7): on a pass-gate mux, a data pin whose path is selected charges the inner mux
nodes and the output buffer's gate as well as its own junctions; Liberty must carry the selected
value (the largest over legal states), or OpenSTA under-loads the net that drives it.

The shortest simulation that shows it, on lutmux4_1's schematic (its layout is not drawn yet):

| figure | S0 = 0 (A0 selected) | S0 = 1 (A0 not selected) | run |
|---|---|---|---|
| A0 capacitance, fF (charge over swing, 1 ns ramp, tt, 1.8 V, 25 C, S1 = 0) | 3.88 | 0.27 | `make build/review2/lutmux4_1_a0_cap.log` (benches/review2/lutmux4_1_a0_cap.sp), 2026-12-19 |

The selected value is about 14 times the other, so the case holds for this design. The figures are
a schematic-level demonstration at one corner, not a library figure: they are not checked against
a second simulation or a hand calculation, and the extracted cell will differ. The rule it sets for
characterisation (issue 3), kept in signoff/pending as `plan:review2:case-1`: each pass-gate data
pin's Liberty capacitance is measured with its path selected, and the largest value over the legal
states is published; one kit driver plus the mux path is then checked in OpenSTA against ngspice.
