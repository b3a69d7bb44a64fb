# ---------------------------------------------------------------------------------------------
# config.mk: ORFS design configuration of the Omtix tile
# ---------------------------------------------------------------------------------------------

OMTIX_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
# The drawn cells come from the project's Makefile (`make block`).
$(if $(OMTIX_CELLS),,$(error OMTIX_CELLS is not set: run the tile through `make block`))

export DESIGN_NAME     = omtix_tile
export DESIGN_NICKNAME = tile
export PLATFORM        = sky130hd

# Netlist in place of synthesis
# Yosys's check -assert refuses a track with two three-state drivers, so the structural netlist
# skips synthesis and goes straight to floorplan.
export SYNTH_NETLIST_FILES = $(OMTIX_ROOT)/block/tile.v
export SDC_FILE            = $(OMTIX_ROOT)/block/tile.sdc
export PRE_FLOORPLAN_TCL   = $(OMTIX_ROOT)/block/keep.tcl
export PRE_PDN_TCL         = $(OMTIX_ROOT)/block/release.tcl
export POST_PDN_TCL        = $(OMTIX_ROOT)/block/keep.tcl

# Omtix cells
export ADDITIONAL_LEFS = $(foreach cell,$(OMTIX_CELLS),$(OMTIX_ROOT)/lef/$(cell).lef)
export ADDITIONAL_LIBS = $(OMTIX_ROOT)/lib/omtix_tt_1v80.lib
export ADDITIONAL_GDS  = $(foreach cell,$(OMTIX_CELLS),$(WORK_HOME)/gds/$(cell).gds)

# Floorplan and placement
export CORE_UTILIZATION  = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN       = 2
export PLACE_DENSITY     = 0.60

# Detailed router seed
export OR_SEED = 42
