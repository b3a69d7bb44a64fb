# lef.tcl: write LEF_DIR/CELL.lef from MAG_DIR/CELL.mag as the kit's hd LEFs: CLASS CORE,
# SITE unithd, SYMMETRY X Y, each port's li1/met1 shapes under PIN, the rest under OBS.
# Env: CELL (cell name), MAG_DIR (default cells), LEF_DIR (default lef).
# Run: CELL=inv_1 magic -dnull -noconsole \
#        -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc omtix/layout/magic/lef.tcl
set cell $::env(CELL)
set mag_dir [expr {[info exists ::env(MAG_DIR)] ? $::env(MAG_DIR) : "cells"}]
set lef_dir [expr {[info exists ::env(LEF_DIR)] ? $::env(LEF_DIR) : "lef"}]
file mkdir $lef_dir
if {[catch {load $mag_dir/$cell -dereference} err] || [cellname list self] ne $cell} {
    puts stderr "lef.tcl: can't load $mag_dir/$cell.mag: $err"
    exit 1
}
lef write $lef_dir/$cell.lef -toplayer
quit -noprompt
