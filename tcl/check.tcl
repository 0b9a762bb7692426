# Runs the layout check on drawn cells and prints one line per group.
# Usage: tclsh tcl/check.tcl [-work FOLDER] CELL.mag ...
# Extractions go to FOLDER/CELL (default build/check); exits 1 on any failure.

lappend auto_path [file dirname [file normalize [info script]]]
package require gossamer

set work build/check
if {[lindex $argv 0] eq "-work"} {
    set work [lindex $argv 1]
    set argv [lrange $argv 2 end]
}
if {![llength $argv]} {
    puts stderr "usage: tclsh tcl/check.tcl \[-work FOLDER\] CELL.mag ..."
    exit 2
}

set failed 0
foreach mag $argv {
    foreach result [gossamer::check $mag $work] {
        lassign $result ok line
        puts $line
        if {!$ok} {
            set failed 1
        }
    }
}
exit $failed
