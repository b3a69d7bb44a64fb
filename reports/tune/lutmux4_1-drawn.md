# Drawn designs of lutmux4_1

lutmux4_1 is row i15 of its design study: the transmission-gate tree that the specification
names, with inverted data and an output inverter, drawn at 31 sites from placement t1, written
without the solver and routed with its contacts free (reports/placer-proof.md, section 5;
benches/tune/lutmux4_1/tree). The study's rule chose row c4 (inverted data, a
transmission-gate level on S0 and clocked inverters on S1 driving X), which was drawn at 30
sites and extracted first; it does not gain against mux4_1, so it is not shipped. i15 gains, and
replaced the 22-site tree placed before it (tests/cases/place/lutmux4_1_ref). The study's own
report is generated whole by `omtix tune`, so these figures are kept apart from it.

## 1. Figures at tt

The drawn designs, the estimates of c4 and i15 and mux4_1 are given in the following table.
Every figure is at tt (1.8 V, 25 C) on the kit comparison's bench, the drawn cells and mux4_1 on
their `signoff extract` netlists, with the operation of one edge each way on S0 and then on S1.

| figure | tree drawn (before) | c4 drawn | c4 estimate | i15 drawn (the cell) | i15 estimate | mux4_1 |
|---|---|---|---|---|---|---|
| energy per operation (fJ) | 52.85 | 44.03 | 40.45 | 42.76 | 42.16 | 43.68 |
| s0_fall / s0_rise (ps) | 479.3 / 488.8 | 421.4 / 538.0 | 396.3 / 503.5 | 469.0 / 413.5 | 484.7 / 410.6 | 531.5 / 347.0 |
| s1_fall / s1_rise (ps) | 375.1 / 413.6 | 300.1 / 504.3 | 282.3 / 488.8 | 323.0 / 314.6 | 354.4 / 327.4 | 360.5 / 260.5 |
| slowest edge (ps) | 488.8 | 538.0 | 503.5 | 469.0 | 484.7 | 531.5 |
| leakage mean (nW) | 0.0205 | 0.0237 | 0.02365 | 0.0348 | 0.03478 | 0.0140 |
| leakage worst (nW) | 0.0366 | 0.0406 | 0.04062 | 0.0649 | 0.06494 | 0.0249 |
| area (um2) | 27.53 | 37.54 | 20.02 | 38.79 | 33.78 | 26.28 |
| sites | 22 | 30 | 16 | 31 | 27 | 21 |

Drawn, c4 takes 0.8% more energy than mux4_1 and its slowest edge is 1.2% later, so it gains
neither way. Against the tree it saves 17% of the energy per operation, but its slowest edge is
10% later and it is 8 sites wider. The estimate lies 8.1% under the drawn energy and 6.4% under
the slowest edge: the estimate's wiring rule assumes a layout near the study's 16 sites, and the
drawn layout is nearly twice as wide. The characterisation of the drawn c4 also leaves sign-off's
arcs check open on four of 272 items (three A-to-X fall delays 7.2% to 7.6% off, A1 and A3 at tt
and A0 at ss, and one ss energy from A1), which the worst side state chosen at the middle grid
point explains for the delays (plan:char:side-state-grid) and nothing yet explains for the
energy.

Drawn, i15 takes 2.1% less energy than mux4_1 and its slowest edge is 11.8% earlier, so it gains
at tt. It pays for this with 2.5 times mux4_1's mean leakage and 2.6 times its worst, and with
48% more area (31 sites against 21). Against the tree placed before it, it saves 19% of the
energy per operation with a slowest edge 4.1% earlier, at 9 more sites. The estimate lies 1.4%
under the drawn energy and 3.3% over the slowest edge, both inside the study's tolerance of 5%,
and every edge keeps its place in the order (s0_fall slowest, s1_rise fastest). The leakage
agrees with the estimate to the third digit, because it does not depend on the wiring. The
routing of t1 is FEASIBLE and not proved least (417 units of 10 aF against a bound of 410), so a
least routing of t1 saves at most 70 aF of switched wiring capacitance.

The compare run of the study layout gave an area of 27.53 um2, because `omtix compare` read the
area from the committed LEF of the tree before it. The area above is sign-off's (`lvs`, 38.787
um2). `make compare` on the cell itself gives the same figures as that run
(reports/kit-compare.md), with the area of its own LEF.

## 2. Runs

The figures come from the runs in the following table.

| figures | run |
|---|---|
| tree drawn | `omtix compare` at b342f4a (reports/kit-compare.md of that commit) |
| c4 drawn | `omtix compare --cell lutmux4_1 --jobs 2` on branch draw-lutmux4_1 at 391a86a with its Liberty of 790bad6, 2026-12-21 |
| c4 estimate | `make tune` (reports/tune/lutmux4_1.md) |
| c4 arcs | `signoff run signoff/omtix.toml --only logic,liberty,arcs,faults` on branch draw-lutmux4_1 at 5b512d6 |
| i15 drawn | `omtix compare --cell lutmux4_1 --netlist build/tree/lutmux4_1.extracted.spice --jobs 4 --out build/compare-tree` on branch draw-i15 at d1be7e3, 2026-12-21, both paths given absolute (with a relative `--out` ngspice finds no netlist), on a copy of the netlist of `signoff extract benches/tune/lutmux4_1/tree/signoff.toml lutmux4_1` (benches/tune/lutmux4_1/tree/README.md) |
| i15 area | `signoff run benches/tune/lutmux4_1/tree/signoff.toml --only drc,abutment,lvs,pex,lef,original` at d1be7e3 (all six pass) |
| i15 estimate | `make tune` (reports/tune/lutmux4_1.md) |
