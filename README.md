# Omtix

Omtix is an eFPGA add-on standard-cell library for SKY130 (sky130A) that sits beside
sky130_fd_sc_hd: configuration latches, LUT multiplexers and switch-box cells that the kit lacks.
Every cell drops into hd rows, abuts any hd cell, uses the kit's tap cell, and is tuned for the
least energy per operation at 1.8 V. Layouts are made by an exact placer (`omtix place`) whose
solver result is re-checked by an independent geometry checker before Magic writes the views.

## Build

On a fresh machine, from the repository's root:

    make          # .venv with the pinned packages of pyproject.toml, then every drawn cell
    make test     # unit tests, a clean rebuild of every cell under build/, characterisation,
                  # the tile, then the whole sign-off
    make cell CELL=cfg_latch_1   # one cell from its sources

The project needs Python 3.11 (`python3`), Magic, Netgen, KLayout, ngspice, sky130A under
`$PDK_ROOT`, and `signoff`, the sign-off command installed on the machine (`signoff help`).
`make test` ends with `signoff run signoff/omtix.toml`; only a last line of `SIGNOFF PASS` is
signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, which
`make test` prints; the library is not signed off until that list is empty. CI runs the same
command through `.ci/run`.

## Commands

    omtix place CELL --solver cpsat|z3 [--out DIR] [--hint SOLUTION.json] [--cells DIR]
                [--committed]                     # exact placement and li1/met1 routing by the
                                                  # staged proof; cells/CELL.mag, CELL.json and
                                                  # lef/CELL.lef, or DIR/mag, DIR/place, DIR/gds,
                                                  # DIR/lef with --out; --committed proves step 1
                                                  # and the committed routing again (CI); a hint
                                                  # (joint model only) changes what is searched
                                                  # first only
    omtix prove CELL                              # the staged proof and Z3's steps 1 and 3, the
                                                  # record kept in cells/CELL.toml (make prove)
    omtix draw SOLUTION.json --out DIR            # a solution file (written without the solver
                                                  # or saved), checked by the geometry checker,
                                                  # as DIR/mag, gds, lef
    omtix check CELL                              # signoff extract, then sign-off's drawn checks
    omtix char [--corner tt] [--corner ss] [--cell CELL] [--out DIR]
                                                  # ngspice on the extracted netlists: Liberty
                                                  # lib/omtix_tt_1v80.lib, lib/omtix_ss_1v60.lib
                                                  # and Verilog verilog/CELL.v (or under DIR)
    omtix compare                                 # the central cells beside their kit
                                                  # counterparts through one kit buf_1:
                                                  # reports/kit-compare.md (make compare)
    omtix tune CELL [--jobs N] [--again]          # the cell's design study: candidates of
                                                  # benches/tune/CELL on the comparison's
                                                  # bench at tt and ss, reports/tune/CELL.md
                                                  # and .csv (make tune, make tune-CELL)
    omtix tune --calibrate                        # the study's parasitic estimate fitted to
                                                  # the drawn cells, reports/tune/calibration.md
    omtix vt-study CELL [--jobs N] [--out DIR]    # the Vt study: six device mixes (and the
                                                  # latch rule) on the cell's extracted netlist
                                                  # beside its kit counterpart at tt,
                                                  # reports/vt/CELL.md and .csv (make study);
                                                  # --only leakage --mix MIX runs one part
                                                  # (make study-ci, the CI case)
    omtix datasheet CELL [--out DIR]              # one datasheet page, doc/datasheets/CELL.md
                                                  # with its layout picture and delay plot
                                                  # (make datasheets for the central cells)
    make block                                    # the logic tile through ORFS, placed and
                                                  # routed, into build/block (reports/tile.md)

`omtix place` proves a cell in three steps (layout style section 12): the least width of the
placement relaxation, the K placements of least placement bound at that width (`[place]
placements` in the cell spec), and each of them routed with its contacts free and proved optimal
or unroutable; the least is routed once more with its contacts held and written. Its claim is
the least capacitance over those K placements, not over every placement. A cell spec with
`[place] placement = "committed"` routes the committed solution's placement in place of the list,
and its record says so. The objective is the switched wire capacitance in 10 aF units (layout
style section 8.1). CI rebuilds a placed cell with `--committed --out build`, which proves step 1
and the committed routing again within 1.5 times their recorded work, and sign-off holds the
committed views equal to that rebuild. `make prove` runs the whole proof of every placed cell.

`--solver z3` runs the same models through Z3 within the cell spec's `[place] z3_rlimit`, Z3's
work count for the whole cell (layout style section 13), and refuses a spec without one. For a
staged proof it proves steps 1 and 3 of the committed layout; for the joint model it proves the
width and least capacitance of the test cells inv_t, nand2_t and brk_t as CP-SAT does. The
layout style that the placer is exact within is `doc/layout_style.md` (layout style 2: P
diffusion from the top, split gates, contacts at five levels). A cell that the placer does not
prove may be drawn from a solution file, `cells/CELL.json`, by `omtix draw` (the Makefile's
DRAWN). `--cells DIR` reads CELL.cdl and CELL.toml from DIR instead of cells/ (a placer fault
places the test netlist brk_t that way).

## State

Layout style 2 is built: the template, the geometry builder, the geometry checker, the CP-SAT
model in parts (omtix/place/encoding), the staged proof, the split and the model's Z3 encoding.
The model and the checker hold the router's access to every pin (pin.access, layout style
section 9.1). cfg_latch_1 and sbtbuf_2 are placed by `omtix place` with the staged proof
(reports/placer-proof.md). lutmux4_1 is drawn from its solution file, because its staged proof
does not close, and so is sbmux4_1, because the tile's router finds no access point on A3 of its
placed layout (signoff/pending). All four pass
sign-off's drc, abutment, lvs, pex, lef and original. They are listed in the following table;
the cost is the switched wire capacitance in 10 aF units, and sbmux4_1's is that of its placed
layout.

| cell | sites (relaxation) | area (um2) | kit counterpart (sites) | cost | claim |
|---|---|---|---|---|---|
| cfg_latch_1 | 15 (15; 13 and 14 infeasible) | 18.77 | dlxtp_1 (12) | 274 | least over the 2 placements of least bound |
| lutmux4_1 | 31 (27) | 38.79 | mux4_1 (21) | 417 | drawn from its solution file: a placement written without the solver, routed FEASIBLE by the model |
| sbmux4_1 | 14 (14; 12 and 13 infeasible) | 17.52 | mux4_1 (21) | 300 | drawn from its solution file; its placed layout (not used) is the least of that placement |
| sbtbuf_2 | 14 (14; 11 to 13 infeasible) | 17.52 | ebufn_2 (9) | 115 | least over the 2 placements of least bound |

cfg_latch_1 and sbtbuf_2 are drawn from their design studies. cfg_latch_1 is row l5 of
reports/tune/cfg_latch_1.md (`make prove CELL=cfg_latch_1` at 90b4609), in place of the study's
choice l11, which missed dlxtp_1's delay once drawn (reports/tune/cfg_latch_1-drawn.md).
sbtbuf_2 is the study's choice, row s6 (`make prove CELL=sbtbuf_2` at f9d8387); Z3 proves its
step 1 but not its step 3 within the cell's rlimit, so CI's stage z3 runs it as a listed miss
beside the 12-site sbtbuf_2 before it (tests/cases/z3). lutmux4_1 is the study's row i15, the
transmission-gate tree that the specification names, because the study's choice c4 (which leaves
the tree), drawn at 30 sites, gains neither in energy nor in delay (reports/tune/lutmux4_1-drawn.md).
`make compare` (reports/kit-compare.md) finds that the four cells gain against their kit
counterparts.

They are characterised by `omtix char` at tt and ss (doc/characterisation.md): `make char-views`
writes the committed Liberty and Verilog, and `make test` characterises again under build/ for
sign-off's rebuilt check. reports/char-tt.md sets them beside the kit's cells. `make block`
places and routes the logic tile (block/tile.v) with every central cell through ORFS, and sign-off's
routed check passes on it (reports/tile.md). `make study` redoes the first reference document's
Vt study on each central cell (reports/vt/CELL.md), every mix measured on the extracted netlist
with the device models swapped; no mix is drawn yet. Sign-off's faults
check plants the swap and placer faults of architecture section 10 (signoff/omtix.toml). `make
test` on a clean clone of be2b1bf ended with SIGNOFF PASS (reports/ci-budget.md). Everything else
of the plan is a row of `signoff/pending`.

## Repository

    README.md Makefile pyproject.toml
    omtix/            cli, tech, netlist, cellspec, draw, place/ (model, cpsat, encoding/
                      (placement, gates, routing, connectivity, cuts), staged, split, smt,
                      record, run, checker, solution_io),
                      layout/ (geometry, mag writer, magic/*.tcl), char/ (corners, arcs,
                      measure, latch, run, liberty, verilog, decks/, templates/),
                      compare/ (run, report, decks/), tune/, study/ (run, circuit, mix,
                      leakage, operation, crowbar, constraint, findings, report, decks/),
                      datasheet (+ datasheet.md.j2)
    benches/          ngspice decks of the project's own studies and the charge-sense bench
    tech/             sky130_template.toml: the template, the one place for numbers
    cells/            CELL.cdl, CELL.toml (with the proof record of a placed cell), CELL.mag,
                      CELL.json (the placer's solution, or the file a drawn cell is drawn from)
    lef/ lib/ verilog/ reports/
    doc/              layout_style.md, characterisation.md, design_review.rst (the review
                      table), datasheets/ (CELL.md, CELL-layout.svg, CELL-delay.svg of each
                      central cell, from `omtix datasheet`)
    block/            tile netlist, ORFS config.mk, SDC, floorplan and PDN hooks
    signoff/          omtix.toml, omtix.limits.toml (locked copy), pending
    tests/            test_*.py, cases/, fixtures/, faults/
    .ci/run

Parts of this plan not built yet are listed in `signoff/pending`.
