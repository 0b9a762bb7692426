# Draws one case in Magic and writes its .mag, GDS and LEF under the build folder.
# Run as: GOSSAMER_CASE=tests/cases/NAME.dict magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc tcl/build.tcl

proc build_case {path folder} {
    lappend ::auto_path [file join [file dirname [info script]] .]
    package require gossamer
    set cell [file rootname [file tail $path]]
    set handle [open $path]
    set case [read $handle]
    close $handle
    foreach key [dict keys $case] {
        if {$key ni {primitive params}} {
            error "$path: unknown key '$key' (takes primitive, params)"
        }
    }
    set primitive [dict get $case primitive]
    if {$primitive ni {ring pnp_array mirror scm}} {
        error "$path: there is no primitive '$primitive'"
    }
    set drawn [gossamer::$primitive $cell [dict get $case params]]

    # Magic names a cell after the path it is saved to, so write from inside each folder
    set folder [file normalize $folder]
    set here [pwd]
    foreach sub {mag gds lef} {
        file mkdir [file join $folder $sub]
    }
    cd [file join $folder mag]
    foreach group [dict get $drawn groups] {
        if {[dict exists $group unitcell]} {
            load [dict get $group unitcell]
            save [dict get $group unitcell]
        }
    }
    load $cell
    select top cell
    save $cell
    cd [file join $folder gds]
    gds write $cell
    cd [file join $folder lef]
    lef write $cell
    cd $here
    set handle [open [file join $folder mag $cell.drawn] w]
    puts $handle $drawn
    close $handle
}

if {[catch {build_case $env(GOSSAMER_CASE) [expr {[info exists env(GOSSAMER_BUILD)] ? $env(GOSSAMER_BUILD) : "build"}]} message]} {
    puts stderr "build: $message"
    exit 1
}
quit -noprompt
