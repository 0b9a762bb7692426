# Draws a cell made of primitive cells placed side by side, from a parts
# file, for the layout check's tests.  The top cell declares no group of its
# own, only the groups it lists, and each part keeps its own declaration.
# Run as: GOSSAMER_PARTS=tests/fixtures/NAME.parts GOSSAMER_BUILD=FOLDER magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc tests/draw_parts.tcl

proc draw_parts {path folder} {
    lappend ::auto_path [file join [file dirname [file dirname [file normalize [info script]]]] tcl]
    package require gossamer
    set cell [file rootname [file tail $path]]
    set spec [gossamer::read_text $path]
    foreach key [dict keys $spec] {
        if {$key ni {parts listed}} {
            error "$path: unknown key '$key' (takes parts, listed)"
        }
    }

    # parts left to right, 2 um apart
    set x 0
    set placed {}
    foreach part [dict get $spec parts] {
        set name [dict get $part name]
        set drawn [gossamer::[dict get $part primitive] ${cell}_$name [dict get $part params]]
        gossamer::write_cell ${cell}_$name $drawn $folder mag
        lassign [dict get $drawn outline] x0 y0 x1 y1
        lappend placed ${cell}_$name $name $x
        set x [expr {$x + $x1 - $x0 + [gossamer::internal 2]}]
    }
    gossamer::start_cell $cell
    foreach {part name left} $placed {
        gossamer::place $part $name $left 0
    }
    gossamer::write_cell $cell [dict create ports {} groups {} listed [dict get $spec listed]] $folder mag
}

if {[catch {draw_parts $env(GOSSAMER_PARTS) $env(GOSSAMER_BUILD)} message]} {
    puts stderr "draw_parts: $message"
    exit 1
}
quit -noprompt
