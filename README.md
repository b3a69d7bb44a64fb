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
                                                  # exact placement and li1/met1 routing;
                                                  # cells/CELL.mag and lef/CELL.lef, or DIR/mag,
                                                  # DIR/place, DIR/gds, DIR/lef with --out;
                                                  # a hint (CP-SAT only) changes what is
                                                  # searched first only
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
    make block                                    # the logic tile through ORFS, placed and
                                                  # routed, into build/block (reports/tile.md)

`--solver z3` runs the same model through Z3 within the cell spec's `[place] z3_rlimit`, Z3's
work count for the whole cell (layout style section 13), and refuses a spec without one. It
proves the width and least capacitance of the test cells inv_t, nand2_t and brk_t as CP-SAT
does, and none of the four central cells within 120 million units. Without `--out` a command writes the committed views; CI
rebuilds with `--out build`, and sign-off holds the committed views equal to those. The layout
style that the placer is exact within is `doc/layout_style.md` (layout style 2: P diffusion from
the top, split gates, contacts at five levels). A cell that the placer does not prove yet may be
drawn from a solution file, `cells/CELL.json`, found by the placer's model but not proved
(`benches/layout/find_layout.py`), by `omtix draw` (the Makefile's DRAWN); every drawn cell is. `--cells DIR` reads CELL.cdl and CELL.toml from DIR instead of
cells/ (a placer fault places the test netlist brk_t that way).

## State

Layout style 2 is built: the template, the geometry builder, the geometry checker, the CP-SAT
model, the split of its proof and the model's Z3 encoding. The model and the checker hold the
router's access to every pin (pin.access, layout style section 9.1). No cell is placed by `omtix place`
yet, because neither the joint model nor the split (`[place] method = "split"`, layout style
section 12) proves a cell's least capacitance within its budget (reports/cfg_latch_1-proof.md).
The drawn cells come from solution files and pass sign-off's drc, abutment, lvs, pex, lef and
original. They are listed in the following table.

| cell | sites | area (um2) | kit counterpart (sites) | solution file |
|---|---|---|---|---|
| cfg_latch_1 | 13 (the lower bound) | 16.27 | dlxtp_1 (12) | a routed layout of the placer's model, the least capacitance of its placement; the cell's least capacitance is not proved |
| lutmux4_1 | 22 | 27.53 | mux4_1 (21) | the placement and pads written without the solver (reports/lutmux4_1-reference.md), routed by the placer's model; its least capacitance is not proved |
| sbmux4_1 | 14 (12 and 13 infeasible) | 17.52 | mux4_1 (21) | the least-capacitance routing of a routed layout's placement; the cell's least capacitance is not proved |
| sbtbuf_2 | 12 (10 and 11 infeasible) | 15.01 | ebufn_2 (10) | the least-capacitance routing of a routed layout's placement; the cell's least capacitance is not proved |

They are characterised by `omtix char` at tt and ss (doc/characterisation.md): `make char-views`
writes the committed Liberty and Verilog, and `make test` characterises again under build/ for
sign-off's rebuilt check. reports/char-tt.md sets them beside the kit's cells. `make block`
places and routes the logic tile (block/tile.v) with every drawn cell through ORFS, and sign-off's
routed check passes on it (reports/tile.md). Sign-off's faults
check plants the swap and placer faults of architecture section 10 (signoff/omtix.toml).
Everything else of the plan is a row of `signoff/pending`.

## Repository

    README.md Makefile pyproject.toml
    omtix/            cli, tech, netlist, cellspec, draw, place/ (model, cpsat, smt, split,
                      run, checker, solution_io),
                      layout/ (geometry, mag writer, magic/*.tcl), char/ (corners, arcs,
                      measure, latch, run, liberty, verilog, decks/, templates/);
                      later study/, compare
    benches/          ngspice decks of the project's own studies and the charge-sense bench
    tech/             sky130_template.toml: the template, the one place for numbers
    cells/            CELL.cdl, CELL.toml, CELL.mag, CELL.json (the solution file that the
                      cell is drawn from)
    lef/ lib/ verilog/ reports/
    doc/              layout_style.md, characterisation.md, design_review.rst (the review
                      table), later datasheets/
    block/            tile netlist, ORFS config.mk, SDC, floorplan and PDN hooks
    signoff/          omtix.toml, omtix.limits.toml (locked copy), pending
    tests/            test_*.py, cases/, fixtures/, faults/
    .ci/run

Parts of this plan not built yet are listed in `signoff/pending`.
