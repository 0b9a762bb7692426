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
    gossamer::write_cell $cell $drawn $folder
}

if {[catch {build_case $env(GOSSAMER_CASE) [expr {[info exists env(GOSSAMER_BUILD)] ? $env(GOSSAMER_BUILD) : "build"}]} message]} {
    puts stderr "build: $message"
    exit 1
}
quit -noprompt
