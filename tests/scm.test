# Self-cascode units: the mirror's unit scm and the scm pair, their keys,
# ports and drawn halves

package require gossamer

source [file join [file dirname [info script]] helpers.tcl]

set pmos_scm {device sky130_fd_pr__pfet_01v8_lvt unit scm w 1 l_bottom 8 l_top 2}

test scm-key-1 {an unknown unit kind is refused} -body {
    gossamer::mirror unused [concat $pmos_scm {unit cascode pattern DABBAD}]
} -returnCodes error -result {mirror: key 'unit' takes mos or scm, not 'cascode'}

test scm-key-2 {a self-cascode unit takes no plain length} -body {
    gossamer::mirror unused [concat $pmos_scm {l 2 pattern DABBAD}]
} -returnCodes error -match glob -result {mirror: unknown key 'l' (takes device, w, l_bottom, l_top, fingers_bottom, fingers_top, *)}

test scm-key-3 {a plain unit takes no bottom length} -body {
    gossamer::mirror unused {device sky130_fd_pr__nfet_01v8 w 1 l 1 l_bottom 4 pattern DABBAD}
} -returnCodes error -match glob -result {mirror: unknown key 'l_bottom' (takes device, w, l, fingers, *)}

test scm-key-4 {a self-cascode unit needs its top length} -body {
    gossamer::mirror unused {device sky130_fd_pr__pfet_01v8_lvt unit scm w 1 l_bottom 8 pattern DABBAD}
} -returnCodes error -result {mirror: missing key 'l_top'}

test scm-key-5 {a top length below the kit minimum is refused} -body {
    gossamer::mirror unused {device sky130_fd_pr__pfet_01v8_lvt unit scm w 1 l_bottom 8 l_top 0.3 pattern DABBAD}
} -returnCodes error -result {mirror: key 'l_top' = 0.3 is below the kit minimum 0.35 for sky130_fd_pr__pfet_01v8_lvt}

test scm-fingers-1 {four bottom fingers are refused, since a half of two ends on a source} -body {
    gossamer::mirror unused [concat $pmos_scm {fingers_bottom 4 pattern DABBAD}]
} -returnCodes error -match glob -result {mirror: key 'fingers_bottom' must be twice an odd number (2, 6, 10 ...)*not 4}

test scm-fingers-2 {an odd top finger count is refused} -body {
    gossamer::scm unused {device sky130_fd_pr__nfet_01v8 w 1 l_bottom 8 l_top 2 fingers_top 3}
} -returnCodes error -match glob -result {scm: key 'fingers_top' must be even*not 3}

test scm-key-6 {parameters that are no dict are refused before the unit is read} -body {
    gossamer::mirror unused {device sky130_fd_pr__nfet_01v8 unit}
} -returnCodes error -result {mirror: the parameters are not a dict: 'device sky130_fd_pr__nfet_01v8 unit'}

test scm-strip-1 {a unit of 2 bottom and 2 top fingers reads S M D M S} -body {
    gossamer::scm_strip scm {l_bottom 8 l_top 2 fingers_bottom 2 fingers_top 2}
} -result {kind scm gates {1600 400 400 1600} roles {S M D M S}}

test scm-strip-2 {six bottom fingers put three on each side, four top fingers two drains} -body {
    dict get [gossamer::scm_strip scm {l_bottom 8 l_top 2 fingers_bottom 6 fingers_top 4}] roles
} -result {S M S M D M D M S M S}

test scm-strip-3 {a plain unit of four fingers reads S D S D S} -body {
    gossamer::mos_strip 4 200
} -result {kind mos gates {200 200 200 200} roles {S D S D S}}

test scm-ring-1 {a PMOS pair in a ptap ring is refused} -body {
    gossamer::scm unused {device sky130_fd_pr__pfet_01v8 w 2 l_bottom 8 l_top 2 ring ptap}
} -returnCodes error -result {scm: key 'ring': a PMOS group needs an ntap ring, not ptap}

test scm-units-1 {a pair of no units is refused} -body {
    gossamer::scm unused {device sky130_fd_pr__nfet_01v8 w 1 l_bottom 8 l_top 2 units 0}
} -returnCodes error -result {scm: key 'units' must be a whole number of 1 or more, not '0'}

test scm-device-1 {a resistor is refused} -body {
    gossamer::scm unused {device sky130_fd_pr__res_xhigh_po_0p35 w 0.35 l_bottom 8 l_top 2 ring ptap}
} -returnCodes error -match glob -result {scm: key 'device': *is a res device*}

test scm-ports-1 {self-cascode letters get a middle-node port after the drains} -body {
    set nets [gossamer::mirror_nets {A B C E F} E {ABC EF}]
    foreach letter {A B C E F} {
        dict set nets $letter middle M$letter
    }
    gossamer::mirror_ports {A B C E F} $nets
} -result {DA DB DC DE DF MA MB MC ME MF GA S}

# Gate boxes of a unit cell by length, in the .mag's own units
proc unit_gates {path} {
    set gates [dict create]
    foreach rect [mag_rects [read_text $path] {nmos pmos nmoslvt pmoslvt pmoshvt}] {
        lassign $rect - x0 y0 x1 y1
        dict lappend gates [expr {$x1 - $x0}] [expr {($x0 + $x1) / 2.0}]
    }
    if {[dict size $gates] == 0} {
        error "$path: no gate found"
    }
    return $gates
}

proc mean {values} {
    return [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
}

set folder [file join [tcltest::temporaryDirectory] scm]

foreach {case ports} {
    scm_nmos    {G metal3 D metal3 M metal3 S metal3 B metal1}
    scm_pmos    {G metal3 D metal3 M metal3 S metal3 B metal1}
    scm_sources {DA metal3 DB metal3 DC metal3 DE metal3 DF metal3 MA metal3 MB metal3 MC metal3 ME metal3 MF metal3 GA metal3 S metal3 B metal1}
    scm_sources_island {DA metal3 DB metal3 DC metal3 DE metal3 DF metal3 MA metal3 MB metal3 MC metal3 ME metal3 MF metal3 GA metal3 S metal3 B metal1}
} {
    test scm-draw-$case-1 "$case is drawn with its ports labelled on metal" -body {
        lassign [draw_case tests/cases/$case.dict [file join $folder $case]] status output
        if {$status} { error $output }
        dict get [mag_contents [file join $folder $case mag $case.mag]] labels
    } -result $ports
}

foreach {case bottom top} {scm_nmos 1600 400 scm_sources 4000 400} {
    test scm-draw-$case-2 "the bottom and top gates of a $case unit share the unit's centre" -body {
        set gates [unit_gates [file join $folder $case mag ${case}_unit.mag]]
        set bottoms [dict get $gates $bottom]
        set tops [dict get $gates $top]
        list [dict size $gates] [expr {[mean $bottoms] == [mean $tops]}] [llength $bottoms]
    } -result {2 1 2}
}

foreach case {scm_sources scm_sources_island} {
    test scm-draw-centroid-$case "$case: the five letters of the source group share one centroid as drawn" -body {
        set origins [unit_origins [file join $folder $case mag $case.mag]]
        set centroids [letter_centroids $origins]
        list [lmap letter {A B C E F D} {llength [dict get $origins $letter]}] \
            [llength [lsort -unique [dict values $centroids]]]
    } -result {{10 10 10 2 2 4} 1}
}

# islands 0.27 um apart, or a shared source column 0.29 um wide
foreach {case gap} {scm_sources_island 54 scm_sources -58 scm_nmos -58} {
    test scm-island-$case "$case: neighbouring units' diffusions stand $gap apart in every row" -body {
        row_gaps [file join $folder $case mag] $case
    } -result $gap
}

test scm-gates-1 {a unit cell with no gate is an error} -body {
    unit_gates tests/fixtures/no_units.mag
} -returnCodes error -match glob -result {*no_units.mag: no gate found}
