# gds.tcl: write GDS_DIR/CELL.gds from MAG_DIR/CELL.mag; Magic adds the implants, Vt layers,
# npc and areaid.standardc from the devices and ORs in the cell's MASKHINTS_* properties.
# Env: CELL (cell name), MAG_DIR (default cells), GDS_DIR (default build/gds).
# Run: CELL=inv_1 magic -dnull -noconsole \
#        -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc omtix/layout/magic/gds.tcl
set cell $::env(CELL)
set mag_dir [expr {[info exists ::env(MAG_DIR)] ? $::env(MAG_DIR) : "cells"}]
set gds_dir [expr {[info exists ::env(GDS_DIR)] ? $::env(GDS_DIR) : "build/gds"}]
file mkdir $gds_dir
if {[catch {load $mag_dir/$cell -dereference} err] || [cellname list self] ne $cell} {
    puts stderr "gds.tcl: can't load $mag_dir/$cell.mag: $err"
    exit 1
}
gds write $gds_dir/$cell.gds
quit -noprompt
