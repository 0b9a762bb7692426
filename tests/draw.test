# Cases drawn in Magic through tcl/build.tcl, each into its own folder under build/test

package require gossamer

source [file join [file dirname [info script]] helpers.tcl]

set folder [file join [tcltest::temporaryDirectory] draw]

foreach {case ports} {
    ring_ptap       {VSS metal1}
    ring_ntap2      {VDD metal1}
    pnp_array       {EA metal3 EB metal3 VSS metal1}
    pnp_array_w3p40 {EA metal3 EB metal3 VSS metal1}
} {
    set run [file join $folder $case]
    test draw-$case-1 "$case is drawn and written" -body {
        lassign [draw_case tests/cases/$case.dict $run] status output
        list $status [file exists $run/mag/$case.mag] [file exists $run/gds/$case.gds] [file exists $run/lef/$case.lef]
    } -result {0 1 1 1}

    test draw-$case-2 "$case has its ports labelled on metal" -body {
        dict get [mag_contents $run/mag/$case.mag] labels
    } -result $ports
}

test draw-pnp-3 {every unit of the array is a named instance} -body {
    lsort -dictionary [dict get [mag_contents $folder/pnp_array/mag/pnp_array.mag] instances]
} -result [lsort -dictionary [concat A_0 [lmap n {0 1 2 3 4 5 6 7} {string cat B_ $n}] \
    [lmap n {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15} {string cat D_ $n}]]]

test draw-pnp-4 {the large unit is placed when asked for} -body {
    set handle [open $folder/pnp_array_w3p40/mag/pnp_array_w3p40.mag]
    set text [read $handle]
    close $handle
    regexp -all {use sky130_fd_pr__rf_pnp_05v5_W3p40L3p40 } $text
} -result 25

test draw-nokit-1 {a refused case stops Magic with an error and writes nothing} -body {
    set run [file join $folder nokit]
    lassign [draw_case tests/fixtures/nokit_array.dict $run] status output
    list $status [string match "*key 'device': 'nokit' is not a device of the sky130A kit*" $output] \
        [file exists $run/mag]
} -result {1 1 0}

# A PNP unit is the kit's fixed-layout cell, because the device's model holds
# only for that drawing; every other shape is our own, so no other kit cell
# may be instanced.  Returns the cells a .mag instances that are not allowed.
proc unexpected_cells {path allowed} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    set found {}
    foreach line [split $text "\n"] {
        if {![string match "use *" $line]} continue
        if {[catch {llength $line} count] || $count < 3} {
            error "$path: unreadable instance line '$line'"
        }
        set cell [lindex $line 1]
        if {$cell ni $allowed && $cell ni $found} {
            lappend found $cell
        }
    }
    return [lsort $found]
}

# the cells that a drawn case may instance, from the groups it declared: a
# PNP unit's kit cell, or a MOS unit cell of its own written beside it
proc allowed_cells {drawn_path} {
    set drawn [read_text $drawn_path]
    set allowed {}
    foreach group [dict get $drawn groups] {
        set device [dict get $group device]
        if {[dict exists $gossamer::pnp_units $device]} {
            lappend allowed [dict get $gossamer::pnp_units $device kitcell]
        }
        if {[dict exists $group unitcell]} {
            set unit [dict get $group unitcell]
            if {![file exists [file join [file dirname $drawn_path] $unit.mag]]} {
                error "$drawn_path: the unit cell $unit was not written beside the layout"
            }
            lappend allowed $unit
        }
    }
    return $allowed
}

foreach path [lsort [glob tests/cases/*.dict]] {
    set case [file rootname [file tail $path]]
    set run [file join $folder kitcells $case]
    test draw-kitcell-$case "$case instances only its own unit cell or its PNP unit's kit cell" -body {
        lassign [draw_case $path $run] status output
        if {$status} { error $output }
        unexpected_cells $run/mag/$case.mag [allowed_cells $run/mag/$case.drawn]
    } -result {}
}

test draw-kitcell-pnp {the PNP array instances its unit's kit cell 25 times} -body {
    set handle [open $folder/kitcells/pnp_array/mag/pnp_array.mag]
    set text [read $handle]
    close $handle
    list [allowed_cells $folder/kitcells/pnp_array/mag/pnp_array.drawn] \
        [regexp -all -line {^use sky130_fd_pr__rf_pnp_05v5_W0p68L0p68 } $text]
} -result {sky130_fd_pr__rf_pnp_05v5_W0p68L0p68 25}

test draw-kitcell-foreign {a kit cell other than the unit's is found} -body {
    unexpected_cells tests/fixtures/foreign_cell.mag {sky130_fd_pr__rf_pnp_05v5_W0p68L0p68}
} -result {sky130_fd_pr__rf_npn_05v5_W1p00L1p00}

test draw-kitcell-garbled {an instance line with no instance name is an error} -body {
    unexpected_cells tests/fixtures/garbled_use.mag {}
} -returnCodes error -match glob -result {*garbled_use.mag: unreadable instance line 'use sky130_fd_pr__rf_pnp_05v5_W0p68L0p68'}
