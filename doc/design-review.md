# Design review: what shows each finding fixed

The findings are those of the design review of the plan (Design review of the Omtix plan, the
table of findings DR-1 to DR-14) and of the second review of the plan (issue 7). For each, the
test or run that shows it fixed, or the part not built yet that will carry it (that part is a
row of `signoff/pending`).

| id | finding | shown fixed by | state |
|---|---|---|---|
| DR-1 | the rebuild overwrote the committed views | `tests/test_place.py::test_out_never_touches_committed_views` (a placement with `--out` leaves every file of cells/ and lef/ byte for byte); `make test` rebuilds under build/ only (Makefile `rebuild`), and `[[rebuilt]]` in `signoff/omtix.toml` pairs cells/*.mag and lef/*.lef with build/mag and build/lef | fixed for .mag and LEF; Liberty and Verilog pairs come with their views (pending `plan:view:rebuilt-lib-verilog`) |
| DR-2 | equal optima differ between solvers | not built: the canonical tie-break and the Z3 encoding | pending `plan:placer:tie-break`, `plan:placer:z3` |
| DR-3 | diffusion on the cell boundary | template: gates only in columns 1 .. W-2, diffusion 145 past the contact (`tests/test_tech.py::test_first_and_last_gate_column_by_hand`); checker cases `edge_0130` (fails) and `edge_0135` (passes) in `tests/test_checker.py`; abutment with kit cells in `signoff run` | fixed |
| DR-4 | Vt changes between neighbouring gates | template rule table (lvtn.3a, lvtn.3b, hvtp.4, lvtn.9); a Vt change costs a break (`tests/test_tech.py::test_vt_change_by_hand`); checker cases `vt_lvt_031` and `vt_hvt_031` (gates 0.31 um apart fail); the model refuses an lvt nfet under hvt pfets and mixed pfet Vt with a clear message until the Vt study draws them | fixed in the checker and the model's rules; drawing mixed-Vt cells is the Vt study's (pending `plan:study:vt`) |
| DR-5 | CI budget counted on 8 cores | `reports/ci-budget.md`: stages measured under `taskset -c 0,1` | measured for the stages that exist; see that report |
| DR-6 | ORFS synthesis refuses the tile | not built: the tile | pending `plan:block:tile` |
| DR-7 | one-hot muxes with no select high | not built: sbmux4_1, the tile | pending `plan:cell:sbmux4_1`, `plan:block:tile` |
| DR-8 | the solver's count limit doesn't bound an optimisation | one deterministic work budget per cell over all its solves (`place.budget_work` in each cell spec, CP-SAT `max_deterministic_time`, one worker, fixed seed); `tests/test_place.py::test_budget_too_small_fails_and_writes_nothing` | fixed for CP-SAT; Z3's rlimit comes with its encoding |
| DR-9 | the driver-off pin capacitance was checked against the wrong quantity | not built: characterisation, sbtbuf_2 | pending `plan:test:driver-off-capacitance` |
| DR-10 | characterisation ran one ngspice process per point | not built: `omtix char` | pending `plan:view:liberty-tt`, `plan:view:liberty-ss` |
| DR-11 | a general grid router can't be proved optimal in budget | channel routing, exact within its style (docs/layout-style.md, "Routing in the model"): one interval a li1 row and one met1 trunk a net; a general node-by-node grid model (one owner a grid node, connectivity by flow and then by depth) was tried first, in exploratory runs of 2026-12-19 whose scripts are not kept, and found no routing for cfg_latch_1 in 30 to 120 units of work a width, where the channel model proves 15 sites optimal in about 55 (`omtix place cfg_latch_1`, build/place/cfg_latch_1.json) | fixed for cfg_latch_1; lutmux4_1 is not proved within its budget (pending row) |
| DR-12 | every fault copy re-ran the exact placer | not built: the faults | pending `plan:fault:*` |
| DR-13 | energy counted from VPWR only favours pass-gate cells | not built: the kit comparison | pending `plan:figure:kit-compare` |
| DR-14 | the placer fault might fail lvs and not drc | not built: the placer faults; the checker's case `diff_break_short` (diffusions 0.17 um apart fail difftap.3) is the geometry that the fault must produce | pending `plan:fault:placer-spacing-drc` |
| R2-1 | pass-gate data pins have no defined select state for their Liberty capacitance (second review, case 1): a selected data pin also charges the inner mux nodes and the buffer, so a capacitance taken unselected under-loads its driver in OpenSTA | held: `make build/review2/lutmux4_1_a0_cap.log` gives lutmux4_1 A0 3.88 fF selected against 0.27 fF not (schematic, tt; reports/review2-case1.md). The rule (measure each pass-gate data pin with its path selected, publish the largest legal-state value) waits for characterisation | pending `plan:review2:case-1` |
