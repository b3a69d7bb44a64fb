# ---------------------------------------------------------------------------------------------
# release.tcl: PDN hook that lets the track drivers take their supplies
# ---------------------------------------------------------------------------------------------

# global_connect leaves the pins of a dont_touch instance as they are, so the drivers that
# keep.tcl protects would reach the routed netlist with VPWR, VGND, VPB and VNB unconnected
# while their rails abut the rows'. They are released for the PDN step, and keep.tcl, the
# post-PDN hook as well, protects them again.
unset_dont_touch [get_cells track_drive_*]
