# ---------------------------------------------------------------------------------------------
# keep.tcl: floorplan and post-PDN hook that keeps every track driver
# ---------------------------------------------------------------------------------------------

# ORFS runs eliminate_dead_logic right after this hook, and it counts one driver of a net only,
# so it drops all but one sbtbuf_2 of each track (and their muxes and latches). dont_touch on the
# drivers keeps them and, with them, the logic that feeds them.
set_dont_touch [get_cells track_drive_*]
