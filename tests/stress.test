# The stress study: the reader of each finger's sa and sb, the annotated
# schematic, and the study's figures against expectations that do not come
# from it (design review cases 10.1 and 10.4)

source [file join [file dirname [info script]] helpers.tcl]
source [file join [file dirname [file dirname [file normalize [info script]]]] analysis stress.tcl]

set stress_run [file join [tcltest::temporaryDirectory] stress]
file delete -force $stress_run
file mkdir $stress_run

# Draws the study's cases into one folder of their own
proc stress_cases {} {
    if {[info exists ::stress_mags]} {
        return $::stress_mags
    }
    set cells {}
    dict for {name entry} $stress::entries {
        if {[dict get $entry cell] ni $cells} {
            lappend cells [dict get $entry cell]
        }
    }
    foreach cell $cells {
        lassign [draw_case tests/cases/$cell.dict [file join $::stress_run draw $cell]] status output
        if {$status} {
            error $output
        }
        foreach path [glob [file join $::stress_run draw $cell mag *]] {
            file mkdir [file join $::stress_run mag]
            file copy -force $path [file join $::stress_run mag]
        }
    }
    set ::stress_mags [file join $::stress_run mag]
    return $::stress_mags
}

proc finger_of {fingers unit index} {
    set mine [lsearch -all -inline -index 3 $fingers $unit]
    return [lindex $mine $index]
}

# By hand from the unit's geometry: a finger's gate stands sd_half (0.145 um)
# from the centre of its contact column, and the diffusion ends sd_half
# beyond the outer columns. On an island the first finger of a 2-finger
# 2/4 um unit has sa = 2 x 0.145 = 0.29 um and sb = 0.29 + 4 + 0.29 = 4.58
# um. On the shared row of DABBAD the first unit A_0 follows a dummy of
# pitch 2 x (4 + 2 x 0.145) = 8.58 um, so its first finger has sa = 8.58 +
# 0.29 = 8.87 um, and the row's six units end 6 x 8.58 + 0.29 = 51.77 um from
# its start, so sb = 51.77 - 8.87 - 4 = 38.90 um.
test stress-reader-1 {one finger's sa and sb on an island and on a shared row match the hand values} -body {
    set mags [stress_cases]
    set island [finger_of [gossamer::finger_stress [file join $mags mirror_nmos_island.mag]] A_0 0]
    set shared [finger_of [gossamer::finger_stress [file join $mags mirror_nmos_id.mag]] A_0 0]
    list [dict get $island l] [dict get $island sa] [dict get $island sb] \
        [dict get $shared sa] [dict get $shared sb]
} -result {4.000 0.290 4.580 8.870 38.900}

test stress-reader-2 {a missing drawing is an error} -body {
    gossamer::finger_stress [file join $stress_run none.mag]
} -returnCodes error -match glob -result {no declaration*}

test stress-reader-3 {a garbled drawing is an error, not a list of fingers} -body {
    set mags [stress_cases]
    set copy [file join $stress_run garbled]
    file delete -force $copy
    file mkdir $copy
    foreach path [glob [file join $mags mirror_nmos_id*]] {
        file copy $path $copy
    }
    set unit [file join $copy mirror_nmos_id_unit.mag]
    set text [read_text $unit]
    regsub {rect 29 0 829 400} $text {rect 29 0 829} text
    write_text $unit $text
    gossamer::finger_stress [file join $copy mirror_nmos_id.mag]
} -returnCodes error -match glob -result {*is garbled*}

test stress-reader-4 {a unit cell without gates is an error} -body {
    set mags [stress_cases]
    set copy [file join $stress_run gateless]
    file delete -force $copy
    file mkdir $copy
    foreach path [glob [file join $mags mirror_nmos_id*]] {
        file copy $path $copy
    }
    set unit [file join $copy mirror_nmos_id_unit.mag]
    set text [read_text $unit]
    regsub {<< nmos >>} $text {<< ntransistor_gone >>} text
    write_text $unit $text
    gossamer::finger_stress [file join $copy mirror_nmos_id.mag]
} -returnCodes error -match glob -result {*has no gate}

test stress-schematic-1 {the annotated schematic gives every finger its drawn sa and sb, dummies included} -body {
    set mags [stress_cases]
    set text [gossamer::stress_schematic [read_text tests/cases/mirror_nmos_id.spice] \
        [gossamer::finger_stress [file join $mags mirror_nmos_id.mag]]]
    list [regexp -all -line {^X[ABD]_\d_\d .* sa=[0-9.]+ sb=[0-9.]+$} $text] \
        [regexp -line {^XA_0_0 DA DA S B sky130_fd_pr__nfet_01v8 w=2 l=4 sa=8.870 sb=38.900$} $text]
} -result {12 1}

test stress-schematic-2 {a schematic with a finger more than the drawing is refused} -body {
    set mags [stress_cases]
    gossamer::stress_schematic "[read_text tests/cases/mirror_nmos_id.spice]\nXB_2_0 DB DA S B sky130_fd_pr__nfet_01v8 w=2 l=4" \
        [gossamer::finger_stress [file join $mags mirror_nmos_id.mag]]
} -returnCodes error -result {the schematic has more fingers of B with l=4 than the drawing}

test stress-schematic-3 {a schematic with a finger fewer than the drawing is refused} -body {
    set mags [stress_cases]
    set text [join [lsearch -all -inline -not [split [read_text tests/cases/mirror_nmos_id.spice] \n] XB_1_1*] \n]
    gossamer::stress_schematic $text [gossamer::finger_stress [file join $mags mirror_nmos_id.mag]]
} -returnCodes error -result {the drawing has 4 fingers of B with l=4.000, the schematic 3}

test stress-schematic-4 {a finger line that already names sa is refused} -body {
    gossamer::stress_schematic "XA_0_0 DA DA S B sky130_fd_pr__nfet_01v8 w=2 l=4 sa=1" {}
} -returnCodes error -match glob -result {the schematic line already names sa or sb*}

# The whole study on the drawn cases, once
proc stress_figures {} {
    if {[info exists ::stress_figures]} {
        return $::stress_figures
    }
    set stress::mags [file join build test stress mag]
    set stress::folder [file join build test stress study]
    stress_cases
    set ::stress_figures [stress::study]
    return $::stress_figures
}

proc stressed {entry figure celsius} {
    return [dict get [stress_figures] $entry $figure stressed $celsius]
}

test stress-study-1 {the two-row DABBAD DBAABD reads near zero with stress (under 0.01 %) at every temperature} -body {
    lmap celsius $stress::temperatures {expr {abs([stressed mirror_pmos_cc ratio_err_pct $celsius]) < 0.01}}
} -result {1 1 1}

test stress-study-2 {one-row DABBAD of nfet_01v8 2/4 um on shared diffusion reads the review's 0.28 % at 5 uA and 0.54 % at 20 nA, at 27 C, within 10 %} -body {
    list [expr {abs([stressed mirror_nmos_id ratio_err_pct 27] / 0.28 - 1) < 0.1}] \
        [expr {abs([stressed mirror_nmos_id_20n ratio_err_pct 27] / 0.54 - 1) < 0.1}]
} -result {1 1}

test stress-study-3 {without stress every ratio error of the cases' own benches is under 0.001 %} -body {
    set large {}
    dict for {entry figures} [stress_figures] {
        if {[dict exists $stress::entries $entry generic]} continue
        dict for {figure kinds} $figures {
            if {![string match *_err_pct $figure]} continue
            dict for {celsius value} [dict get $kinds plain] {
                if {abs($value) >= 0.001} {
                    lappend large "$entry $figure $celsius C: $value"
                }
            }
        }
    }
    set large
} -result {}

# The stress's own effect on a ratio: the stressed figure less the plain
# one (in the generic bench a diode letter's drain sits at the gate, so its
# plain figure carries that drain voltage and is no stress)
proc stress_moves {entry} {
    set moves {}
    dict for {figure kinds} [dict get [stress_figures] $entry] {
        if {![string match *_err_pct $figure]} continue
        dict for {celsius value} [dict get $kinds stressed] {
            lappend moves $figure $celsius [expr {$value - [dict get $kinds plain $celsius]}]
        }
    }
    return $moves
}

foreach entry {mirror_nmos_island mirror_nmos_island_20n mirror_pmos_island scm_sources_island scm_pfet_five_rows scm_lvt_ptap2} {
    test stress-island-$entry "$entry on islands moves by at most 0.1 % with stress at every temperature" -body {
        set past {}
        foreach {figure celsius move} [stress_moves $entry] {
            if {abs($move) > 0.1} {
                lappend past "$figure $celsius C: $move"
            }
        }
        set past
    } -result {}
}

# A case on shared diffusion whose ratio stress moves past 0.5 % (its ratio
# row's limit, where it has one) is kept and listed, since signoff cannot
# see it.
foreach entry {mirror_nmos_id mirror_nmos_id_20n mirror_pmos_cc mirror_1to4 mirror_two_gates scm_sources
        mirror_dummy_rows mirror_nmos_min mirror_pair_hvt_min mirror_gate_group clamp_four_rows} {
    listed_miss stress-shared-$entry "$entry on shared diffusion stays within 0.5 % with stress at every temperature" [list apply {{entry} {
        set past {}
        foreach {figure celsius move} [stress_moves $entry] {
            if {abs($move) > 0.5} {
                lappend past [format "%s moves %+.3g %% at %s C" $figure $move $celsius]
            }
        }
        if {[llength $past]} {
            return "with stress, which signoff cannot see: [join $past {, }]"
        }
        return ""
    }} $entry]
}

test stress-study-4 {the self-cascode pairs' plain current at their plain middle node is the bench's own (1 uA and 200 nA) within 0.5 %} -body {
    set figures [stress_figures]
    list [expr {abs([dict get $figures scm_nmos id_fixed_na plain 27] / 1000.0 - 1) < 0.005}] \
        [expr {abs([dict get $figures scm_pmos id_fixed_na plain 27] / 200.0 - 1) < 0.005}]
} -result {1 1}
