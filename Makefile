# ---------------------------------------------------------------------------------------------
# Makefile: the Omtix library, its tests and sign-off
# ---------------------------------------------------------------------------------------------

VENV := .venv
PY := $(VENV)/bin/python
OMTIX := $(VENV)/bin/omtix
PYTHON3 ?= python3
STAMP := $(VENV)/installed.stamp
NPROC := $(shell nproc)

# CELLS are placed by `omtix place` with the staged proof (layout style section 12), whose
# record `make prove` keeps in cells/CELL.toml beside the placer's solution cells/CELL.json.
# DRAWN cells have no staged proof within a sane budget (signoff/pending) and are drawn from
# their solution file cells/CELL.json by `omtix draw`.
CELLS := cfg_latch_1 sbtbuf_2
DRAWN := lutmux4_1 sbmux4_1
# Z3's steps 1 and 3 on every run (`make prove` runs them on every cell it proves): the cases of
# tests/cases/z3, and the listed misses, placed cells whose step 3 Z3 leaves undecided within
# the cell's rlimit (signoff/pending, plan:placer:z3-central). No placed cell is proved by Z3.
Z3_CASES := sbtbuf_2
Z3_MISSES := sbtbuf_2

# The central cells (the locked sign-off's list), which the datasheets and studies cover.
CENTRAL := cfg_latch_1 lutmux4_1 sbmux4_1 sbtbuf_2

# What a placement reads besides the cell's own sources.
TEMPLATE := tech/sky130_template.toml
PLACER := $(wildcard omtix/*.py) \
          $(shell find omtix/place omtix/layout -name __pycache__ -prune -o -type f -print)

.DEFAULT_GOAL := all
.PHONY: all venv place prove rebuild z3 char char-views unit signoff test cell clean FORCE

all: venv
	$(MAKE) --no-print-directory -j$(NPROC) -O place

# The venv with the pinned packages of pyproject.toml; made again only when pyproject changes.
venv: $(STAMP)

$(STAMP): pyproject.toml
	$(PYTHON3) -m venv $(VENV)
	$(PY) -m pip install --disable-pip-version-check --quiet -e .
	touch $@

# The committed views: cells/CELL.mag, then lef/CELL.lef through Magic. A placed cell is drawn
# from its committed placement and contacts, routed again (step 1 and the committed routing of
# its proof), never by the whole search.
place: $(CELLS:%=cells/%.mag) $(DRAWN:%=cells/%.mag)

$(CELLS:%=cells/%.mag): cells/%.mag: cells/%.json cells/%.cdl cells/%.toml $(TEMPLATE) $(PLACER) | $(STAMP)
	$(OMTIX) place $* --committed

# The whole staged proof of each placed cell (or of CELL=NAME), Z3's steps 1 and 3 included:
# the committed views, cells/CELL.json and the record in cells/CELL.toml.
prove: | $(STAMP)
	@for cell in $(if $(CELL),$(CELL),$(CELLS)); do \
	  $(OMTIX) prove $$cell || exit 1; \
	done

# Cells drawn from a solution file: drawn under build/drawn, then copied to the committed views.
$(DRAWN:%=cells/%.mag): cells/%.mag: cells/%.json cells/%.cdl cells/%.toml $(TEMPLATE) $(PLACER) | $(STAMP)
	rm -rf build/drawn/$*
	$(OMTIX) draw $< --out build/drawn/$*
	cp build/drawn/$*/mag/$*.mag cells/$*.mag
	cp build/drawn/$*/lef/$*.lef lef/$*.lef

# A clean rebuild of every cell under build/, beside the committed views and never over them.
rebuild: $(CELLS:%=build/mag/%.mag) $(DRAWN:%=build/mag/%.mag)

$(DRAWN:%=build/mag/%.mag): build/mag/%.mag: FORCE | $(STAMP)
	rm -f build/mag/$*.mag build/gds/$*.gds build/lef/$*.lef
	$(OMTIX) draw cells/$*.json --out build

$(CELLS:%=build/mag/%.mag): build/mag/%.mag: FORCE | $(STAMP)
	rm -f build/mag/$*.mag build/place/$*.json build/gds/$*.gds build/lef/$*.lef
	$(OMTIX) place $* --committed --out build

FORCE:

# Z3's steps 1 and 3 of the staged proof (the second opinion on CP-SAT's width and cost). A
# listed miss fails the stage when it is proved, so that its row leaves the pending list, and
# when it ends in anything but a spent rlimit.
z3: $(Z3_CASES:%=z3-case-%) $(Z3_MISSES:%=z3-miss-%)

z3-case-%: | $(STAMP)
	$(OMTIX) place $* --solver z3 --cells tests/cases/z3 --out build/z3/case

z3-miss-%: | $(STAMP)
	@mkdir -p build/z3/miss; \
	$(OMTIX) place $* --solver z3 --out build/z3/miss > build/z3/miss/$*.txt 2>&1; rc=$$?; \
	tail -2 build/z3/miss/$*.txt; \
	if [ $$rc -eq 0 ]; then \
	  echo "z3: $* is proved: take it off Z3_MISSES and signoff/pending"; exit 1; \
	elif grep -q "^omtix place $*: PlaceError: .*rlimit [0-9]* spent .* undecided" build/z3/miss/$*.txt; then \
	  echo "z3: $*: listed miss (signoff/pending, plan:placer:z3-central)"; \
	else \
	  echo "z3: $*: failed (exit $$rc), not the listed miss"; exit 1; \
	fi

# Liberty and Verilog of every cell with a committed layout and LEF: into lib/ and verilog/
# (char-views), or under build/ beside them (char), which sign-off's rebuilt holds equal.
char-views: | $(STAMP)
	$(OMTIX) char --corner tt --corner ss

char: | $(STAMP)
	rm -rf build/lib build/verilog
	$(OMTIX) char --corner tt --corner ss --out build

# pytest's exit 5 (no test collected) fails like any other non-zero exit.
unit: | $(STAMP)
	@$(PY) -m pytest -q tests; rc=$$?; \
	if [ $$rc -eq 5 ]; then echo "unit: pytest collected no test (exit 5): failed"; fi; \
	exit $$rc

signoff:
	signoff run signoff/omtix.toml

# unit, rebuild and z3 (cells in parallel, one process each), char, study-ci, block, signoff; each stage
# prints its duration, the first that fails ends the run, and signoff/pending is printed either way.
# The tile is built from the committed LEF and Liberty, which rebuilt and char hold equal to CI's own.
test: | $(STAMP)
	@status=0; \
	for stage in unit rebuild z3 char study-ci block signoff; do \
	  start=$$(date +%s); \
	  case $$stage in rebuild|z3) jobs="-j$(NPROC) -O";; *) jobs=;; esac; \
	  $(MAKE) --no-print-directory $$jobs $$stage || status=$$?; \
	  if [ $$status -eq 0 ]; then \
	    echo "stage $$stage: $$(( $$(date +%s) - start )) s"; \
	  else \
	    echo "stage $$stage: $$(( $$(date +%s) - start )) s, failed (exit $$status)"; break; \
	  fi; \
	done; \
	echo "signoff/pending:"; cat signoff/pending; \
	exit $$status

cell: | $(STAMP)
	@test -n "$(CELL)" || { echo "usage: make cell CELL=NAME"; exit 2; }
	$(OMTIX) place $(CELL) --solver cpsat

clean:
	rm -rf build

# The second review's case 1 (issue 7): lutmux4_1's A0 capacitance with its path selected and not
# selected, on the schematic at tt. The deck names $PDK_ROOT and $ROOT; they are filled in here.
build/review2/lutmux4_1_a0_cap.log: benches/review2/lutmux4_1_a0_cap.sp cells/lutmux4_1.cdl
	mkdir -p $(@D)
	sed -e "s|\$$PDK_ROOT|$(PDK_ROOT)|g" -e "s|\$$ROOT|$(CURDIR)|g" $< > $(@D)/deck.sp
	cd $(@D) && ngspice -b deck.sp > $(@F) 2>&1
	grep -q "^cap_a0_selected_ff = " $@ && grep -q "^cap_a0_unselected_ff = " $@

# sbtbuf_2 beside the kit's ebufn_2 on their schematics at tt: supply charge and delay of one A
# edge each way at 20 fF. The kit's device lines name models the combined library wraps.
build/energy/sbtbuf_2_ebufn_2.log: benches/energy/sbtbuf_2_ebufn_2.sp cells/sbtbuf_2.cdl
	mkdir -p $(@D)
	sed -n '/^\.SUBCKT sky130_fd_sc_hd__ebufn_2 /,/^\.ENDS/p' \
	  $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/cdl/sky130_fd_sc_hd.cdl \
	  | sed -e '/^+/d' -e 's/^M/XM/' -e 's/ \(nfet_01v8\|pfet_01v8_hvt\) / sky130_fd_pr__\1 /' \
	        -e 's/ mult=1//' > $(@D)/ebufn_2.cdl
	sed -e "s|\$$PDK_ROOT|$(PDK_ROOT)|g" -e "s|\$$ROOT|$(CURDIR)|g" $< > $(@D)/deck.sp
	cd $(@D) && ngspice -b deck.sp > $(@F) 2>&1
	for name in q_own_rise q_kit_rise q_own_fall q_kit_fall d_own_rise d_kit_rise \
	    d_own_fall d_kit_fall; do grep -q "^$$name " $@ || exit 1; done

# =============================================================================================
# The tile
# =============================================================================================
# ORFS on sky130hd with the committed LEF and Liberty and the GDS of every drawn cell, which
# `omtix draw` writes from its solution file (rebuilt holds that view equal to the committed one),
# in one run folder build/block.
.PHONY: block

NUM_CORES ?= $(NPROC)
BLOCK := build/block

block: | $(STAMP)
	rm -rf $(BLOCK)
	for cell in $(CELLS) $(DRAWN); do $(OMTIX) draw cells/$$cell.json --out $(BLOCK) || exit 1; done
	start=$$(date +%s); \
	$(MAKE) --no-print-directory -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(CURDIR)/block/config.mk \
	  WORK_HOME=$(CURDIR)/$(BLOCK) NUM_CORES=$(NUM_CORES) OMTIX_CELLS="$(CELLS) $(DRAWN)" \
	  > $(BLOCK)/orfs.log 2>&1 \
	  || { tail -40 $(BLOCK)/orfs.log; exit 1; }; \
	echo "block: $$(( $$(date +%s) - start )) s on $(NUM_CORES) cores" | tee $(BLOCK)/time.txt
	test -s $(BLOCK)/results/sky130hd/tile/base/6_final.odb
	test -s $(BLOCK)/results/sky130hd/tile/base/6_final.gds

# The datasheets of the central cells: doc/datasheets/CELL.md with its layout picture and delay
# plot, from the committed views, the Liberty and reports/kit-compare.json.
.PHONY: datasheets

datasheets: | $(STAMP)
	for cell in $(CENTRAL); do $(OMTIX) datasheet $$cell || exit 1; done

# The kit comparison: the central cells beside their kit counterparts at tt, through one kit
# buf_1, into reports/kit-compare.md and .json (the runs under build/compare).
.PHONY: compare
compare: | $(STAMP)
	$(OMTIX) compare

# The design studies of the central cells: candidates on the kit comparison's bench at tt and ss,
# into reports/tune/CELL.md and .csv (the runs under build/tune/CELL). tune-calibrate fits the
# parasitic estimate to the drawn cells' extracted netlists (reports/tune/calibration.md).
.PHONY: tune tune-calibrate
TUNE_JOBS ?= $(NPROC)

tune: $(CENTRAL:%=tune-%)

tune-%: | $(STAMP)
	$(OMTIX) tune $* --jobs $(TUNE_JOBS)

tune-calibrate: | $(STAMP)
	$(OMTIX) tune --calibrate

# The Vt study of the central cells: every device mix on each cell's extracted netlist beside its
# kit counterpart at tt, into reports/vt/CELL.md and .csv (the runs under build/vt/CELL). CI runs
# one small case of it, cfg_latch_1's leakage states in the kit mix, so that the code stays alive.
.PHONY: study study-ci
STUDIED := cfg_latch_1 lutmux4_1 sbmux4_1 sbtbuf_2
STUDY_JOBS ?= $(NPROC)

study: $(STUDIED:%=study-%)

study-%: | $(STAMP)
	$(OMTIX) vt-study $* --jobs $(STUDY_JOBS)

study-ci: | $(STAMP)
	$(OMTIX) vt-study cfg_latch_1 --only leakage --mix hvt_std
