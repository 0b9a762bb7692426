# The mirror primitive: its keys, its nets and ports, and its drawn units

package require gossamer

source [file join [file dirname [info script]] helpers.tcl]

set nmos {device sky130_fd_pr__nfet_01v8 w 1 l 1}

test mirror-pattern-1 {a two-row pattern off-centre in y is refused, naming the key} -body {
    gossamer::mirror unused [concat $nmos {pattern {DAABD DBBAD}}]
} -returnCodes error -result {mirror: key 'pattern': pattern letters do not share one centroid: A at column 2, row 0.333, B at column 2, row 0.667}

test mirror-pattern-2 {a row without a dummy at its end is refused, naming the row} -body {
    gossamer::mirror unused [concat $nmos {pattern {DABBA}}]
} -returnCodes error -result {mirror: key 'pattern': pattern row 1 'DABBA' must start and end with a dummy}

test mirror-pattern-3 {a one-row interdigitated pattern needs no common centroid} -body {
    dict get [gossamer::pattern::parse DABABD 0 1] counts
} -result {D 2 A 2 B 2}

test mirror-device-1 {a garbled device name is refused, naming the key} -body {
    gossamer::mirror unused {device {-glob *} w 1 l 1 pattern DABBAD ring ptap}
} -returnCodes error -result {mirror: key 'device': '-glob *' is not a plain device name (letters, digits and underscores)}

test mirror-device-2 {a PNP is refused} -body {
    gossamer::mirror unused {device sky130_fd_pr__pnp_05v5_W0p68L0p68 w 1 l 1 pattern DABBAD ring ptap}
} -returnCodes error -match glob -result {mirror: key 'device': *is a pnp device*}

test mirror-fingers-1 {an odd finger count is refused} -body {
    gossamer::mirror unused [concat $nmos {fingers 3 pattern DABBAD}]
} -returnCodes error -result {mirror: key 'fingers' must be even, so that a unit has a source at both ends, not 3}

test mirror-ring-1 {an NMOS group in an ntap ring is refused} -body {
    gossamer::mirror unused [concat $nmos {pattern DABBAD ring ntap}]
} -returnCodes error -result {mirror: key 'ring': an NMOS group needs a ptap ring, not ntap}

test mirror-ring-2 {a PMOS group in a ptap2 ring is refused} -body {
    gossamer::mirror unused {device sky130_fd_pr__pfet_01v8 w 1 l 1 pattern DABBAD ring ptap2}
} -returnCodes error -result {mirror: key 'ring': a PMOS group needs an ntap ring, not ptap2}

test mirror-diode-1 {a diode letter that the pattern lacks is refused} -body {
    gossamer::mirror unused [concat $nmos {pattern DABBAD diode C}]
} -returnCodes error -result {mirror: key 'diode': 'C' is not a letter of the pattern (A, B)}

test mirror-diode-2 {two diode letters on one gate are refused} -body {
    gossamer::mirror_nets {A B} {A B} common
} -returnCodes error -result {mirror: key 'diode': A and B share a gate, so their drains would be joined}

test mirror-diode-3 {a diode list that is no list is refused} -body {
    gossamer::mirror_nets {A B} "\{A" common
} -returnCodes error -match glob -result {mirror: key 'diode' must be a list of letters*}

test mirror-gate-1 {a letter in no gate group is refused} -body {
    gossamer::mirror_nets {A B C} {} {AB}
} -returnCodes error -result {mirror: key 'gate': 'C' is in no group}

test mirror-gate-2 {a letter in two gate groups is refused} -body {
    gossamer::mirror_nets {A B C} {} {AB BC}
} -returnCodes error -result {mirror: key 'gate': 'B' is in more than one group}

test mirror-gate-3 {a garbled gate group is refused} -body {
    gossamer::mirror_nets {A B} {} {a-b}
} -returnCodes error -result {mirror: key 'gate': 'a-b' is not a group of device letters}

test mirror-gate-4 {a dummy in a gate group is refused} -body {
    gossamer::mirror_nets {A B} {} {ABD}
} -returnCodes error -result {mirror: key 'gate': 'ABD' is not a group of device letters}

test mirror-gate-5 {a gate group letter that the pattern lacks is refused} -body {
    gossamer::mirror_nets {A B} {} {AB C}
} -returnCodes error -result {mirror: key 'gate': 'C' is not a letter of the pattern (A, B)}

test mirror-ports-1 {a diode-connected 1:1 mirror has the diode's drain as its gate} -body {
    set nets [gossamer::mirror_nets {A B} A common]
    list [dict get $nets B gate] [gossamer::mirror_ports {A B} $nets]
} -result {DA {DA DB S}}

test mirror-ports-2 {a pair with separate gates has a gate port per letter} -body {
    gossamer::mirror_ports {A B} [gossamer::mirror_nets {A B} {} separate]
} -result {DA DB GA GB S}

test mirror-ports-3 {common gates with no diode join in one port G} -body {
    gossamer::mirror_ports {A B C} [gossamer::mirror_nets {A B C} {} common]
} -result {DA DB DC G S}

test mirror-ports-4 {two gate nets, the second on a diode's drain} -body {
    set nets [gossamer::mirror_nets {A B C E F} E {ABC EF}]
    list [dict get $nets C gate] [dict get $nets F gate] [gossamer::mirror_ports {A B C E F} $nets]
} -result {GA DE {DA DB DC DE DF GA S}}

set folder [file join [tcltest::temporaryDirectory] mirror]

foreach {case ports} {
    mirror_nmos_id      {DA metal3 DB metal3 S metal3 B metal1}
    mirror_pmos_cc      {DA metal3 DB metal3 S metal3 B metal1}
    mirror_1to4         {DA metal3 DB metal3 S metal3 B metal1}
    mirror_two_gates    {DA metal3 DB metal3 DC metal3 DE metal3 DF metal3 GA metal3 S metal3 B metal1}
    mirror_pair_hvt_min {DA metal3 DB metal3 GA metal3 GB metal3 S metal3 B metal1}
} {
    set run [file join $folder $case]
    test mirror-draw-$case-1 "$case is drawn with its ports labelled on metal" -body {
        lassign [draw_case tests/cases/$case.dict $run] status output
        if {$status} { error $output }
        dict get [mag_contents $run/mag/$case.mag] labels
    } -result $ports
}

test mirror-draw-centroid-1 {the two-row 1:1 mirror's letters share one centroid as drawn} -body {
    set centroids [letter_centroids [unit_origins $folder/mirror_pmos_cc/mag/mirror_pmos_cc.mag]]
    expr {[dict get $centroids A] eq [dict get $centroids B]}
} -result 1

test mirror-draw-centroid-2 {the five letters of the two-gate group share one centroid as drawn} -body {
    set centroids [letter_centroids [unit_origins $folder/mirror_two_gates/mag/mirror_two_gates.mag]]
    list [dict size $centroids] [llength [lsort -unique [dict values $centroids]]]
} -result {5 1}

test mirror-draw-centroid-3 {the 1:4 mirror has 2 and 8 units with one centroid} -body {
    set origins [unit_origins $folder/mirror_1to4/mag/mirror_1to4.mag]
    set centroids [letter_centroids $origins]
    list [llength [dict get $origins A]] [llength [dict get $origins B]] [llength [dict get $origins D]] \
        [expr {[dict get $centroids A] eq [dict get $centroids B]}]
} -result {2 8 4 1}

test mirror-draw-centroid-4 {the interdigitated mirror places its units one pitch (8.58 um) apart in one row} -body {
    set origins [unit_origins $folder/mirror_nmos_id/mag/mirror_nmos_id.mag]
    set places [lsort -integer -index 0 [concat {*}[dict values $origins]]]
    set steps {}
    foreach here [lrange $places 0 end-1] there [lrange $places 1 end] {
        lappend steps [expr {[lindex $there 0] - [lindex $here 0]}] [expr {[lindex $there 1] - [lindex $here 1]}]
    }
    lsort -unique -integer $steps
} -result {0 1716}

test mirror-origins-1 {a .mag with no unit is an error} -body {
    unit_origins tests/fixtures/no_units.mag
} -returnCodes error -match glob -result {*no_units.mag: no unit found}

test mirror-origins-2 {a mirrored unit is an error, not a centroid} -body {
    unit_origins tests/fixtures/mirrored_unit.mag
} -returnCodes error -match glob -result {*mirrored_unit.mag: unit A_1 is rotated or mirrored}

test mirror-draw-refused-1 {a refused mirror stops Magic with the key named and writes nothing} -body {
    set run [file join $folder refused]
    file mkdir $run
    set path [file join $run refused.dict]
    set handle [open $path w]
    puts $handle {primitive mirror
params {device sky130_fd_pr__nfet_01v8 w 1 l 1 pattern {DAABD DBBAD}}}
    close $handle
    lassign [draw_case $path [file join $run build]] status output
    list $status [string match "*key 'pattern': pattern letters do not share one centroid*" $output] \
        [file exists [file join $run build mag]]
} -result {1 1 0}
