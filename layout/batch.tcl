# batch.tcl: runs one layout script in Magic (batch) and makes Magic's exit status say
# whether it failed. Magic alone stops a script at its first Tcl error and still exits 0.
#   LAYOUT_SCRIPT=layout/vga_half_n.tcl magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/batch.tcl
# (the Makefile's `layout` target does this for every layout/vga_half_*.tcl, from the project's root)
if {![info exists ::env(LAYOUT_SCRIPT)]} {
    puts stderr "batch.tcl: set LAYOUT_SCRIPT to the layout script to run"
    exit 2
}
if {[catch {uplevel #0 [list source $::env(LAYOUT_SCRIPT)]} message]} {
    puts stderr "layout: $::env(LAYOUT_SCRIPT) failed: $message"
    puts stderr $::errorInfo
    exit 1
}
exit 0
