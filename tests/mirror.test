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

test mirror-pattern-3 {a one-row alternating pattern is refused, naming the key} -body {
    gossamer::mirror unused [concat $nmos {pattern DABABD}]
} -returnCodes error -result {mirror: key 'pattern': pattern letters do not share one centroid: A at column 2, row 0, B at column 3, row 0}

foreach {pattern centroids} {
    DABABABD {A at column 3, row 0, B at column 4, row 0}
    DAABBD   {A at column 1.5, row 0, B at column 3.5, row 0}
    DAAABBBD {A at column 2, row 0, B at column 5, row 0}
} {
    test mirror-pattern-row-$pattern "one row $pattern is refused, naming the key" -body {
        gossamer::mirror unused [concat $nmos [list pattern $pattern]]
    } -returnCodes error -result "mirror: key 'pattern': pattern letters do not share one centroid: $centroids"
}

foreach {pattern counts} {
    DABBAD   {D 2 A 2 B 2}
    DBBABBD  {D 2 B 4 A 1}
    DABCCBAD {D 2 A 2 B 2 C 2}
} {
    test mirror-pattern-row-$pattern "one row $pattern is symmetric and taken" -body {
        dict get [gossamer::pattern::parse $pattern 0 1] counts
    } -result $counts
}

test mirror-diffusion-1 {a diffusion kind other than row or unit is refused, naming the key} -body {
    gossamer::mirror unused [concat $nmos {pattern DABBAD diffusion shared}]
} -returnCodes error -result {mirror: key 'diffusion' takes row or unit, not 'shared'}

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

test mirror-ports-5 {one letter on gate common has the port G} -body {
    gossamer::mirror_ports {A} [gossamer::mirror_nets {A} {} common]
} -result {DA G S}

test mirror-ports-6 {one written gate group with no diode is named G and its first letter} -body {
    gossamer::mirror_ports {A B C} [gossamer::mirror_nets {A B C} {} BCA]
} -result {DA DB DC GB S}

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
    mirror_nmos_min     {DA metal3 DB metal3 S metal3 B metal1}
    mirror_nmos_island  {DA metal3 DB metal3 S metal3 B metal1}
    mirror_pmos_island  {DA metal3 DB metal3 S metal3 B metal1}
    mirror_gate_common  {DA metal3 G metal3 S metal3 B metal1}
    mirror_gate_group   {DA metal3 DB metal3 DC metal3 GB metal3 S metal3 B metal1}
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

# islands stand 0.27 um apart (difftap.3); units on a shared row overlap on
# their outer source column, 0.29 um wide
foreach {case gap} {
    mirror_nmos_island 54
    mirror_pmos_island 54
    mirror_nmos_min    54
    mirror_gate_common 54
    mirror_gate_group  54
    mirror_nmos_id     -58
    mirror_pmos_cc     -58
} {
    test mirror-island-$case "$case: neighbouring units' diffusions stand $gap apart in every row" -body {
        row_gaps [file join $folder $case mag] $case
    } -result $gap
}

foreach {case diffusion} {
    mirror_nmos_min    unit
    mirror_gate_group  unit
    mirror_nmos_id     row
    mirror_pmos_cc     row
    mirror_pmos_island unit
} {
    test mirror-island-kind-$case "$case declares its group drawn on diffusion '$diffusion'" -body {
        dict get [lindex [dict get [read_text [file join $folder $case mag $case.drawn]] groups] 0] diffusion
    } -result $diffusion
}

test mirror-island-reader-1 {the diffusion extent is the same whichever box comes first} -body {
    set first "<< ndiff >>\nrect -29 0 29 400\nrect 800 0 900 400\n<< nmos >>\nrect 29 -10 829 400\n"
    set second "<< nmos >>\nrect 29 -10 829 400\n<< ndiff >>\nrect 800 0 900 400\nrect -29 0 29 400\n"
    list [unit_diffusion $first] [unit_diffusion $second]
} -result {{-29 900} {-29 900}}

test mirror-island-reader-2 {a unit cell with no diffusion is an error} -body {
    unit_diffusion "<< poly >>\nrect 0 0 10 10\n"
} -returnCodes error -result {no diffusion in the unit cell}

test mirror-island-reader-3 {a garbled box is an error} -body {
    unit_diffusion "<< ndiff >>\nrect 0 0 10\n"
} -returnCodes error -result {unreadable box under << ndiff >>: 'rect 0 0 10'}

test mirror-island-reader-4 {a missing unit cell is an error} -body {
    row_gaps [file join $folder nokit] nokit
} -returnCodes error -match glob -result {couldn't open *nokit_unit.mag*}

foreach {case letters} {mirror_nmos_min 2 mirror_gate_group 3} {
    test mirror-draw-row-centroid-$case "$case: the letters of one row share one centroid as drawn" -body {
        set centroids [letter_centroids [unit_origins [file join $folder $case mag $case.mag]]]
        list [dict size $centroids] [llength [lsort -unique [dict values $centroids]]]
    } -result [list $letters 1]
}

test mirror-draw-row-centroid-DBBABBD {one row DBBABBD is drawn with A and B on one centroid} -body {
    set run [file join $folder row_1to4]
    file mkdir $run
    set path [file join $run row_1to4.dict]
    write_text $path {primitive mirror
params {device sky130_fd_pr__nfet_01v8 w 1 l 1 pattern DBBABBD diode A gate common}}
    lassign [draw_case $path [file join $run build]] status output
    if {$status} { error $output }
    set origins [unit_origins [file join $run build mag row_1to4.mag]]
    list [llength [dict get $origins A]] [llength [dict get $origins B]] \
        [expr {[dict get [letter_centroids $origins] A] eq [dict get [letter_centroids $origins] B]}] \
        [row_gaps [file join $run build mag] row_1to4]
} -result {1 4 1 54}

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
    write_text $path {primitive mirror
params {device sky130_fd_pr__nfet_01v8 w 1 l 1 pattern {DAABD DBBAD}}}
    lassign [draw_case $path [file join $run build]] status output
    list $status [string match "*key 'pattern': pattern letters do not share one centroid*" $output] \
        [file exists [file join $run build mag]]
} -result {1 1 0}

# Tap strips between rows (latch-up rules LU.2 and LU.3)
#
# A made-up geometry of three rows with diffusion 2 units tall and bus pads
# r units above and below each row, no gap to the ring and no inset: the
# middle row stands r + p from the ring's contact rows, so a row pitch p of
# reach - r puts it exactly at the reach, and one unit more puts it past.

proc strip_geometry {pitch} {
    set r 600
    return [dict create height 3 row_pitch $pitch base $r strip_space 102 strip_shift 0 under_reach $r over_reach $r \
        left 0 right 100000 ring_gap 0 inset 0 contact 34 w 2 diffusion_x {0 100000}]
}

test mirror-strip-1 {diffusion exactly at the latch-up reach of the rule table draws no strip} -body {
    set reach [gossamer::internal $gossamer::latchup_reach]
    gossamer::strip_plan mirror [strip_geometry [expr {$reach - 600}]]
} -result [list {} [gossamer::internal $gossamer::latchup_reach]]

test mirror-strip-2 {one unit past the reach draws a pair of strips, mirrored about the centre} -body {
    set reach [gossamer::internal $gossamer::latchup_reach]
    lindex [gossamer::strip_plan mirror [strip_geometry [expr {$reach - 599}]]] 0
} -result {0 1}

test mirror-strip-3 {the reach is the rule table's, 14.915 um, which Magic's deck grows from a tap contact for LU.2 and LU.3} -body {
    set gossamer::latchup_reach
} -result 14.915

test mirror-strip-4 {a diffusion that no strip between rows brings within reach is refused, naming w} -body {
    set geometry [dict replace [strip_geometry 1000] w 7000 row_pitch 8000]
    gossamer::strip_plan mirror $geometry
} -returnCodes error -match glob -result {mirror: key 'w': a diffusion 35.000 um tall lies up to * um from a tap contact even with a tap strip between every two rows, past the 14.915 um reach of latch-up rules LU.2 and LU.3, in rows 500.000 um wide}

# The ring's sides stand at x = 0 and 5000, so no diffusion lies more than
# 2500 units across from them, under the reach of 2983.
test mirror-strip-5 {a group narrower than twice the reach needs no strip however tall} -body {
    set geometry [dict replace [strip_geometry 20000] right 5000 diffusion_x {100 4900}]
    gossamer::strip_plan mirror $geometry
} -result {{} 2500.0}

# By hand, with a pitch of 1000: raising the bottom row's pads to 4000 puts
# the rows at y = 4000, 5000 and 6000 in a ring from 0 to 6600, so the bottom
# row's lower edge is farthest from the nearer side, min(4000, 6600 - 4000)
# = 2600. Raising the top row's pads instead puts
# the rows at 600, 1600 and 2600 in a ring from 0 to 6600, and the top row's
# upper edge, 2602, is farthest from both sides.
test mirror-strip-6 {the worst distance is found whichever row holds it: the bottom row, then the top} -body {
    set low [dict replace [strip_geometry 1000] base 4000 under_reach 4000]
    set high [dict replace [strip_geometry 1000] over_reach 4000]
    list [gossamer::latchup_worst $low {}] [gossamer::latchup_worst $high {}]
} -result {2600 2602}

test mirror-strip-7 {strip sets are mirrored pairs, with the middle gap for an odd count} -body {
    list [gossamer::strip_sets {{0 3} {1 2}} {} 2] [gossamer::strip_sets {{0 3} {1 2}} {} 3] \
        [gossamer::strip_sets {{0 4} {1 3}} 2 3] [gossamer::strip_sets {{0 4} {1 3}} 2 4]
} -result {{{1 2} {0 3}} {} {{1 2 3} {0 2 4}} {{0 1 3 4}}}

test mirror-strip-8 {point symmetry: the clamp's four rows are, a pattern off it names its first odd unit} -body {
    list [gossamer::pattern::asymmetric {DDDDDDDD DABBAABD DBAABBAD DABBAABD DBAABBAD DDDDDDDD}] \
        [gossamer::pattern::asymmetric {DDDDD DDADD DDDDD DBBBD DADAD DDDDD DDDDD}]
} -result {{} {2 1}}

test mirror-strip-9 {a wide exact-centroid pattern that needs strips and is not point-symmetric is refused, naming pattern, and nothing is written} -body {
    set run [file join $folder strip_refused]
    file mkdir $run
    set path [file join $run strip_refused.dict]
    write_text $path {primitive mirror
params {device sky130_fd_pr__nfet_01v8_lvt w 8 l 6.25 fingers 2 pattern {DDDDD DDADD DDDDD DBBBD DADAD DDDDD DDDDD} gate separate}}
    lassign [draw_case $path [file join $run build]] status output
    list $status [string match "*key 'pattern': the group needs tap strips between its rows*row 2, column 3 has none*" $output] \
        [file exists [file join $run build mag]]
} -result {1 1 0}

test mirror-strip-10 {the three wide cases draw a mirrored pair of strips each, and the narrow ones none} -body {
    set counts {}
    foreach case {clamp_four_rows scm_lvt_ptap2 scm_pfet_five_rows mirror_1to4 scm_sources} {
        set run [file join $folder strips $case]
        lassign [draw_case tests/cases/$case.dict $run] status output
        if {$status} { error $output }
        set group [lindex [dict get [read_text [file join $run mag $case.drawn]] groups] 0]
        lappend counts $case [llength [dict get $group strips]]
    }
    set counts
} -result {clamp_four_rows 2 scm_lvt_ptap2 2 scm_pfet_five_rows 2 mirror_1to4 0 scm_sources 0}
