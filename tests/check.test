# The layout check: every case passes, and each planted layout fails with its own message

package require gossamer

source [file join [file dirname [info script]] helpers.tcl]

set folder [file join [tcltest::temporaryDirectory] check]

# the check of a drawn cell, extracting beside its mag folder
proc check_cell {mag} {
    return [gossamer::check $mag [file join [file dirname [file dirname $mag]] check]]
}

# Draws a case with a copy of the package that a planted patch changes, and
# returns the drawn .mag's path
proc planted_case {patch case run} {
    file delete -force $run
    file mkdir [file join $run src]
    file copy tcl [file join $run src tcl]
    set here [pwd]
    cd [file join $run src]
    try {
        exec patch -p1 --quiet --fuzz=0 < [file join $here $patch]
    } finally {
        cd $here
    }
    lassign [draw_case tests/cases/$case.dict [file join $run build] [file join $run src tcl build.tcl]] status output
    if {$status} {
        error $output
    }
    return [file join $run build mag $case.mag]
}

# Draws a parts file through tests/draw_parts.tcl; returns the top .mag's path
proc parts_cell {parts run} {
    file delete -force $run
    exec env GOSSAMER_PARTS=$parts GOSSAMER_BUILD=$run \
        magic -dnull -noconsole -rcfile [gossamer::magic_rcfile] tests/draw_parts.tcl 2>@1
    return [file join $run mag [file rootname [file tail $parts]].mag]
}

# Copies a drawn cell's folder; returns the copied .mag's path
proc copied_cell {mag run} {
    file delete -force $run
    file mkdir $run
    foreach path [glob [file join [file dirname $mag] *]] {
        file copy $path $run
    }
    return [file join $run [file tail $mag]]
}

# Copies a drawn cell's folder and changes one line of the copy's .mag or
# .drawn; returns the copied .mag's path
proc edited_copy {mag run file pattern replacement} {
    set copy [copied_cell $mag $run]
    set target [expr {$file eq "mag" ? $copy : "[file rootname $copy].drawn"}]
    set text [read_text $target]
    if {![regsub -line -- $pattern $text $replacement text]} {
        error "no line '$pattern' in $target"
    }
    set handle [open $target w]
    puts -nonewline $handle $text
    close $handle
    return $copy
}

# every case passes with one line, for its group or its ring
foreach path [lsort [glob tests/cases/*.dict]] {
    set case [file rootname [file tail $path]]
    test check-case-$case "$case passes the layout check" -body {
        lassign [draw_case $path [file join $folder cases $case]] status output
        if {$status} { error $output }
        check_cell [file join $folder cases $case mag $case.mag]
    } -match glob -result [list [list 1 "$case *: pass (*)"]]
}

# Planted layouts

test check-strap-1 {straps that wire ABBA units as AABB move both centroids off the centre} -body {
    check_cell [planted_case tests/faults/check_strap_aabb.patch mirror_nmos_id [file join $folder strap]]
} -result {{0 {mirror_nmos_id mirror: FAIL: nfet_01v8 on DA, DA, S has its centroid off the group centre by (-8.5800, +0.0000) um; nfet_01v8 on DA, DB, S has its centroid off the group centre by (+8.5800, +0.0000) um}}}

test check-strap-2 {in the same layout the instance names still read ABBA, with A and B on one centroid} -body {
    set centroids [letter_centroids [unit_origins [file join $folder strap build mag mirror_nmos_id.mag]]]
    expr {[dict get $centroids A] eq [dict get $centroids B]}
} -result 1

# By hand: DAABBD puts A at column 1.5 and B at 3.5 against a centre of 2.5,
# so each is one unit pitch off, A to the left.  The pitch of a two-finger
# unit is two gates of 4 um, each with 0.145 um from its edge to the centre
# of the next contact column (sd_half in the mirror's rules).
test check-strap-3 {the offsets are one unit pitch by hand, 2 x (4 + 2 x 0.145) um, A negative and B positive} -body {
    set line [lindex [check_cell [file join $folder strap build mag mirror_nmos_id.mag]] 0 1]
    regexp {DA, DA, S has its centroid off the group centre by \(([-+0-9.]+),} $line -> offset_a
    regexp {DA, DB, S has its centroid off the group centre by \(([-+0-9.]+),} $line -> offset_b
    set pitch [expr {2 * (4 + 2 * 0.145)}]
    list [expr {abs($offset_a / -$pitch - 1) < 0.01}] [expr {abs($offset_b / $pitch - 1) < 0.01}]
} -result {1 1}

test check-dummy-1 {a dummy left out at the start of a row fails on the left side} -body {
    check_cell [planted_case tests/faults/check_dummy_missing.patch mirror_pmos_cc [file join $folder dummy]]
} -result {{0 {mirror_pmos_cc mirror: FAIL: 8 units hold devices and 3 are dummies, where the pattern places 8 devices and 4 dummies; the left side has no dummy in row 2: no unit stands at its end}}}

test check-gap-1 {a ptap ring cut in two by one-unit gaps fails on every layer} -body {
    check_cell [planted_case tests/faults/check_ring_cut.patch ring_ptap [file join $folder gap]]
} -match glob -result {{0 {ring_ptap ring: FAIL: the ring's diffusion is open at *; the ring's li is open at *; the ring's metal1 is open at *; contact row 1 of 1 has no licon at *; contact row 1 of 1 has no mcon at *}}}

test check-gap-2 {the ring net test reads the cut ptap ring as one net, joined through the substrate} -body {
    set run [file join $folder gap build mag]
    gossamer::ring_net_problems [extract_cell $run ring_ptap] VSS
} -result {}

test check-row-1 {a two-row ring with one contact row left out fails on that row alone} -body {
    check_cell [planted_case tests/faults/ring_row_removed.patch mirror_dummy_rows [file join $folder row]]
} -result {{0 {mirror_dummy_rows mirror: FAIL: contact row 2 of 2 has no licon; contact row 2 of 2 has no mcon}}}

test check-strip-1 {tap strips drawn without their contact rows fail on both rows of each strip} -body {
    check_cell [planted_case tests/faults/check_strip_uncontacted.patch clamp_four_rows [file join $folder strip]]
} -result {{0 {clamp_four_rows mirror: FAIL: tap strip 1 of 2 has no licon; tap strip 1 of 2 has no mcon; tap strip 2 of 2 has no licon; tap strip 2 of 2 has no mcon}}}

test check-strip-2 {a strip declared one ring kind off, and one short of the ring, are each found} -body {
    set source [file join $folder cases clamp_four_rows mag clamp_four_rows.mag]
    set copy [copied_cell $source [file join $folder strip_declared]]
    set path [file rootname $copy].drawn
    set drawn [read_text $path]
    set group [lindex [dict get $drawn groups] 0]
    set strips [dict get $group strips]
    set first [dict replace [lindex $strips 0] tap ntap]
    lassign [dict get [lindex $strips 1] box] x0 y0 x1 y1
    set second [dict replace [lindex $strips 1] box [list [expr {$x0 + 200}] $y0 $x1 $y1]]
    dict set group strips [list $first $second]
    dict set drawn groups [list $group]
    write_text $path $drawn
    check_cell $copy
} -result {{0 {clamp_four_rows mirror: FAIL: tap strip 1 of 2 is ntap in a ptap ring; tap strip 2 of 2 does not reach the ring's opening at both ends}}}

test check-pnp-1 {a kit PNP unit mirrored about its own origin stands a cell width off its place} -body {
    set source [file join $folder cases pnp_array mag pnp_array.mag]
    check_cell [edited_copy $source [file join $folder pnp_origin] mag \
        {^transform 1 0 1488 0 1 1488$} {transform -1 0 1488 0 1 1488}]
} -match glob -result {{0 {pnp_array core: FAIL: the units stand at 6 x positions where the pattern has 5 columns, off the pattern's grid; units at each x in um: 1.990 (5), 5.450 (1), 5.710 (5), 9.430 (4), 13.150 (5), 16.870 (5)*}}}

test check-pnp-2 {the same unit mirrored in its own place passes, because positions are box centres} -body {
    set source [file join $folder cases pnp_array mag pnp_array.mag]
    check_cell [edited_copy $source [file join $folder pnp_place] mag \
        {^transform 1 0 1488 0 1 1488$} {transform -1 0 2284 0 1 1488}]
} -match glob -result {{1 {pnp_array core: pass (*)}}}

test check-split-1 {the reference's sources drawn as five self-cascode cells fail the listed group} -body {
    check_cell [parts_cell tests/fixtures/split_sources.parts [file join $folder split]]
} -match glob -result [list {*}[lmap part {pa pb pc pe pf} {list 1 "split_sources $part/scm: pass (*)"}] \
    {0 {split_sources listed sources: FAIL: its devices are split over 5 separate groups: pa.D in pa/scm; pb.D in pb/scm; pc.D in pc/scm; pe.D in pe/scm; pf.D in pf/scm}}]

test check-split-2 {the same sources drawn as one group are found} -body {
    check_cell [parts_cell tests/fixtures/joined_sources.parts [file join $folder joined]]
} -match glob -result {{1 {joined_sources ps/mirror: pass (*)}} {1 {joined_sources listed sources: pass (found in ps/mirror)}}}

test check-split-3 {a listed net that no device of a declared group joins is missing} -body {
    set source [file join $folder joined mag joined_sources.mag]
    lindex [check_cell [edited_copy $source [file join $folder listed_missing] drawn {ps\.DF} nonet]] end
} -result {0 {joined_sources listed sources: FAIL: no device of a declared group joins net nonet}}

test check-split-4 {a listed group with no nets fails} -body {
    set source [file join $folder joined mag joined_sources.mag]
    lindex [check_cell [edited_copy $source [file join $folder listed_empty] drawn {nets \{[^\}]*\}} {nets {}}]] end
} -result {0 {joined_sources listed sources: FAIL: the listed group declares no devices}}

# Missing and garbled input

test check-missing-1 {a missing .mag fails} -body {
    check_cell [file join $folder none mag none.mag]
} -match glob -result {{0 {none: FAIL: no layout '*none.mag'}}}

test check-missing-2 {a .mag without its declaration fails} -body {
    set copy [copied_cell [file join $folder cases ring_ptap mag ring_ptap.mag] [file join $folder nodrawn]]
    file delete [file rootname $copy].drawn
    check_cell $copy
} -match glob -result {{0 {ring_ptap: FAIL: no declaration '*ring_ptap.drawn' beside the layout}}}

test check-garbled-1 {a garbled .mag line fails, naming the line} -body {
    set source [file join $folder cases mirror_nmos_id mag mirror_nmos_id.mag]
    check_cell [edited_copy $source [file join $folder garbled] mag {^transform 1 0 0 0 1 (\d+)$} {transform 1 0 0 0 \1}]
} -match glob -result {{0 {mirror_nmos_id: FAIL: *mirror_nmos_id.mag line * is garbled: 'transform 1 0 0 0 *'}}}

test check-garbled-2 {a line of an unknown kind fails} -body {
    set source [file join $folder cases ring_ptap mag ring_ptap.mag]
    check_cell [edited_copy $source [file join $folder unknown] mag {^<< end >>$} "array 0 1 0 0 1 0\n<< end >>"]
} -match glob -result {{0 {ring_ptap: FAIL: *ring_ptap.mag line * has the unknown kind 'array'}}}

test check-nodevices-1 {a group that declares no devices fails} -body {
    set source [file join $folder cases mirror_nmos_id mag mirror_nmos_id.mag]
    check_cell [edited_copy $source [file join $folder nodevices] drawn {pattern DABBAD letters \{A B\}} {pattern DDDDDD letters {}}]
} -result {{0 {mirror_nmos_id mirror: FAIL: the group declares no devices}}}

test check-nothing-1 {a declaration with no group, listing or ring fails} -body {
    set source [file join $folder cases ring_ptap mag ring_ptap.mag]
    check_cell [edited_copy $source [file join $folder nothing] drawn { ring \{kind .*\} outline } { outline }]
} -result {{0 {ring_ptap: FAIL: the declaration lists no group and no ring}}}

# The judging steps on units made up here: a unit is a box, its devices
# with their fingers, and whether it is a dummy

proc unit {x0 x1 devices {dummy 0}} {
    return [dict create box [list $x0 0 $x1 2] local [list $x0 0 $x1 2] devices $devices dummy $dummy labelled 1]
}

test check-centroid-1 {offsets of +3 and -1 units, then -1 and +3, fail each time on the one past the limit} -body {
    set high_a [list [unit 103 105 {{m A} 1}] [unit 99 101 {{m B} 1}] [unit 99 101 {{m B} 1}] [unit 99 101 {{m B} 1}]]
    set high_b [list [unit 99 101 {{m A} 1}] [unit 99 101 {{m A} 1}] [unit 99 101 {{m A} 1}] [unit 103 105 {{m B} 1}]]
    list [gossamer::centroid_problems $high_a] [gossamer::centroid_problems $high_b]
} -result {{{m on A has its centroid off the group centre by (+0.0150, +0.0000) um}} {{m on B has its centroid off the group centre by (+0.0150, +0.0000) um}}}

test check-centroid-2 {with both past the limit the farther comes first, in either order} -body {
    set high_a [list [unit 107 109 {{m A} 1}] [unit 99 101 {{m B} 1}] [unit 99 101 {{m B} 1}] [unit 99 101 {{m B} 1}]]
    set high_b [list [unit 99 101 {{m A} 1}] [unit 99 101 {{m A} 1}] [unit 99 101 {{m A} 1}] [unit 107 109 {{m B} 1}]]
    list [gossamer::centroid_problems $high_a] [gossamer::centroid_problems $high_b]
} -result {{{m on A has its centroid off the group centre by (+0.0300, +0.0000) um} {m on B has its centroid off the group centre by (-0.0100, +0.0000) um}} {{m on B has its centroid off the group centre by (+0.0300, +0.0000) um} {m on A has its centroid off the group centre by (-0.0100, +0.0000) um}}}

test check-centroid-3 {a centroid one unit off the centre passes, one and a half fails} -body {
    list [gossamer::centroid_problems [list [unit 100 102 {{m A} 1}] [unit 98 100 {{m B} 1}]]] \
        [gossamer::centroid_problems [list [unit 100 103 {{m A} 1}] [unit 97 100 {{m B} 1}]]]
} -result {{} {{m on A has its centroid off the group centre by (+0.0075, +0.0000) um} {m on B has its centroid off the group centre by (-0.0075, +0.0000) um}}}

test check-centroid-4 {fingers weight the units, so a unit split between two devices counts by finger} -body {
    gossamer::centroid_problems [list [unit 98 100 {{m A} 1 {m B} 1}] [unit 100 102 {{m A} 1 {m B} 1}]]
} -result {}

test check-centroid-5 {a group whose units hold only dummies fails} -body {
    gossamer::centroid_problems [list [unit 98 100 {{m S} 2} 1]]
} -result {{no unit holds a device}}

test check-units-1 {a unit with no device and a unit on unlabelled nets are named} -body {
    set floating [unit 10 12 {{m a_1_2# a_1_2# a_1_2#} 2} 1]
    dict set floating labelled 0
    gossamer::connection_problems [list [unit 0 2 {}] $floating]
} -result {{the unit at (0.005, 0.005) um holds no device} {the unit at (0.055, 0.005) um is on no labelled net}}

test check-sides-1 {a right side ending in a device fails, and so does the left, each named} -body {
    set row [list [unit 0 2 {{m S} 2} 1] [unit 2 4 {{m A} 2}] [unit 4 6 {{m A} 2}]]
    set mirrored [list [unit 0 2 {{m A} 2}] [unit 2 4 {{m A} 2}] [unit 4 6 {{m S} 2} 1]]
    list [gossamer::side_problems $row {left right}] [gossamer::side_problems $mirrored {left right}]
} -result {{{the right side has no dummy in row 1: the unit at (0.025, 0.005) um at its end holds a device}} {{the left side has no dummy in row 1: the unit at (0.005, 0.005) um at its end holds a device}}}

test check-sides-2 {the sides a pattern lines with dummies} -body {
    list [gossamer::lined_sides {DABBAD}] [gossamer::lined_sides {DDDD DABD DDDD}] [gossamer::lined_sides {DABD ABBA}]
} -result {{left right} {left right top bottom} {}}

test check-grid-1 {a unit beside the grid and two units in one place are named} -body {
    list [gossamer::grid_problems [list [unit 0 2 {{m A} 1}] [unit 3 5 {{m A} 1}] [unit 4 6 {{m A} 1}]] 2 1] \
        [gossamer::grid_problems [list [unit 0 2 {{m A} 1}] [unit 0 2 {{m A} 1}]] 2 1]
} -result {{{the units stand at 3 x positions where the pattern has 2 columns, off the pattern's grid; units at each x in um: 0.005 (1), 0.020 (1), 0.025 (1)}} {{the unit at (0.005, 0.005) um shares its place with another unit} {the units stand at 1 x positions where the pattern has 2 columns, off the pattern's grid; units at each x in um: 0.005 (2)}}}

test check-count-1 {a dummy wired as a device is counted against the pattern} -body {
    gossamer::count_problems [list [unit 0 2 {{m A} 1}] [unit 2 4 {{m A} 1}] [unit 4 6 {{m B} 1}] [unit 6 8 {{m A} 1}]] {DABD}
} -result {{4 units hold devices and 0 are dummies, where the pattern places 2 devices and 2 dummies}}

test check-uncovered-1 {a one-unit gap between two rectangles is found, in either order} -body {
    list [gossamer::uncovered {0 0 10 10} {{0 0 10 4} {0 5 10 10}}] \
        [gossamer::uncovered {0 0 10 10} {{0 5 10 10} {0 0 10 4}}] \
        [gossamer::uncovered {0 0 10 10} {{-5 -5 6 15} {6 0 10 10}}]
} -result {{{0 4 10 5}} {{0 4 10 5}} {}}

test check-uncovered-2 {a rectangle short of the target's end leaves that end uncovered} -body {
    gossamer::uncovered {0 0 10 10} {{0 0 9 10} {0 0 10 3}}
} -result {{9 3 10 10}}

# A .mag written in lambda (no magscale line) is read in internal units
test check-read-1 {a .mag without magscale is scaled to the 5 nm grid} -body {
    set path [file join $folder lambda.mag]
    write_text $path "magic\ntech sky130A\ntimestamp 0\n<< metal1 >>\nrect 0 0 5 7\n<< end >>"
    dict get [gossamer::read_mag $path] paint
} -result {metal1 {{0 0 10 14}}}

test check-read-2 {a .mag cut off before its end fails} -body {
    set path [file join $folder cut.mag]
    write_text $path "magic\ntech sky130A\nmagscale 1 2\n<< metal1 >>\nrect 0 0 5 7"
    gossamer::read_mag $path
} -returnCodes error -match glob -result {*cut.mag ends before '<< end >>'}

test check-ext-1 {a device line without whole terminals fails} -body {
    gossamer::ext_device x.ext {4 {device msubckt sky130_fd_pr__nfet_01v8 1 2 3 4 l=2 w=2 "VSS" "G" 2 0 "D" 2}}
} -returnCodes error -result {x.ext line 4: the terminals are not in threes of net, length and attributes: device msubckt sky130_fd_pr__nfet_01v8 1 2 3 4 l=2 w=2 "VSS" "G" 2 0 "D" 2}

test check-ext-2 {a device of a kind the check does not read fails} -body {
    gossamer::ext_device x.ext {7 {device rsubckt sky130_fd_pr__res_xhigh_po 1 2 3 4 "a" 2 0 "b" 2 0}}
} -returnCodes error -result {x.ext line 7: the layout check does not read devices of kind 'rsubckt'}

test check-ext-3 {a MOS device line gives its model, place and terminals} -body {
    gossamer::ext_device x.ext {9 {device msubckt sky130_fd_pr__nfet_01v8 287 346 288 347 l=200 w=200 "B" "S" 400 0 "DA" 0 0 "S" 400 5800,258}}
} -result {model sky130_fd_pr__nfet_01v8 x 287 y 346 terminals {S DA S}}
