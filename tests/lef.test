# LEF outlines against the GDS that Magic writes, implants included

package require gossamer

source [file join [file dirname [info script]] helpers.tcl]

set folder [file join [tcltest::temporaryDirectory] lef]

# outline of a LEF macro as {x0 y0 x1 y1} in um, from ORIGIN and SIZE
proc lef_outline {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    if {![regexp {\n\s*ORIGIN\s+(\S+)\s+(\S+)\s*;} $text -> ox oy]
        || ![regexp {\n\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;} $text -> width height]} {
        error "$path: no ORIGIN and SIZE"
    }
    foreach value [list $ox $oy $width $height] {
        if {![string is double -strict $value]} {
            error "$path: '$value' in ORIGIN or SIZE is no number"
        }
    }
    return [list [expr {-$ox}] [expr {-$oy}] [expr {$width - $ox}] [expr {$height - $oy}]]
}

# bounding boxes of GDS files, by path, read by KLayout
proc gds_boxes {paths} {
    set output [exec klayout -b -rd gds=[join $paths " "] -r tests/gds_bbox.py 2>@1]
    set boxes [dict create]
    foreach line [split [string trim $output] "\n"] {
        if {[llength $line] != 5} {
            error "gds_boxes: unreadable line '$line'"
        }
        dict set boxes [lindex $line 0] [lrange $line 1 end]
    }
    foreach path $paths {
        if {![dict exists $boxes $path]} {
            error "gds_boxes: no box for $path"
        }
    }
    return $boxes
}

# sides on which an outline misses a drawn box, or stands off it
proc outline_problems {outline drawn} {
    set problems {}
    foreach side {left bottom right top} sense {-1 -1 1 1} out $outline box $drawn {
        set gap [expr {round(($out - $box) * $sense * 1000)}]
        if {$gap < 0} {
            lappend problems "$side edge [format %.3f $out] lies inside the drawing's [format %.3f $box]"
        } elseif {$gap > 0} {
            lappend problems "$side edge [format %.3f $out] stands [format %.3f [expr {$gap / 1000.0}]] um off the drawing"
        }
    }
    return $problems
}

set cases [lmap path [lsort [glob tests/cases/*.dict]] {file rootname [file tail $path]}]
set gds_paths {}
foreach case $cases {
    lassign [draw_case tests/cases/$case.dict [file join $folder $case]] status output
    if {$status} { error $output }
    lappend gds_paths [file join $folder $case gds $case.gds]
}
set boxes [gds_boxes $gds_paths]

foreach case $cases {
    test lef-outline-$case "the LEF outline of $case is the GDS bounding box" -body {
        outline_problems [lef_outline [file join $folder $case lef $case.lef]] \
            [dict get $boxes [file join $folder $case gds $case.gds]]
    } -result {}

    test lef-committed-$case "the committed LEF of $case has the same outline" -body {
        outline_problems [lef_outline tests/cases/lef/$case.lef] \
            [dict get $boxes [file join $folder $case gds $case.gds]]
    } -result {}
}

test lef-problems-1 {an outline inside the drawing on the left is found} -body {
    outline_problems {-0.780 -0.905 19.765 21.240} {-0.905 -0.905 19.765 21.240}
} -result {{left edge -0.780 lies inside the drawing's -0.905}}

test lef-problems-2 {an outline wider than the drawing on the left is found} -body {
    outline_problems {-0.905 -0.905 19.765 21.240} {-0.780 -0.905 19.765 21.240}
} -result {{left edge -0.905 stands 0.125 um off the drawing}}

test lef-problems-3 {an outline inside the drawing at the top is found} -body {
    outline_problems {-0.905 -0.905 19.765 21.115} {-0.905 -0.905 19.765 21.240}
} -result {{top edge 21.115 lies inside the drawing's 21.240}}

test lef-problems-4 {an outline above the drawing at the top is found} -body {
    outline_problems {-0.905 -0.905 19.765 21.240} {-0.905 -0.905 19.765 21.115}
} -result {{top edge 21.240 stands 0.125 um off the drawing}}

test lef-outline-garbled-1 {a LEF with no SIZE is an error} -body {
    set path [file join $folder garbled.lef]
    set handle [open $path w]
    puts $handle "MACRO x\n  ORIGIN 0.5 0.5 ;\nEND x"
    close $handle
    lef_outline $path
} -returnCodes error -match glob -result {*garbled.lef: no ORIGIN and SIZE}

test lef-outline-garbled-2 {a LEF size that is no number is an error} -body {
    set path [file join $folder garbled.lef]
    set handle [open $path w]
    puts $handle "MACRO x\n  ORIGIN 0.5 0.5 ;\n  SIZE 1.0x BY 2.0 ;\nEND x"
    close $handle
    lef_outline $path
} -returnCodes error -match glob -result {*'1.0x' in ORIGIN or SIZE is no number}

test lef-gds-missing-1 {a missing GDS file is an error} -body {
    gds_boxes [list [file join $folder none.gds]]
} -returnCodes error -match glob -result {*Unable to open file*}
