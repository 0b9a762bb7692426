# The sizing script's readers, budget helpers and ACM extraction, without ngspice

package require tcltest 2.5
namespace import -force tcltest::*

source [file join [file dirname [info script]] helpers.tcl]
source [file join [file dirname [file dirname [file normalize [info script]]]] analysis nanoref_sizing.tcl]

set parts_folder [makeDirectory sizing_parts]

# Saturated gate sweep of the ACM itself with the source at 0 (eq. A.12),
# from 0 V to top in 2.5 mV steps, as a list of gate voltages and currents.
proc synthetic_sweep {top celsius {slope 1.3} {specific 100e-9} {vt0 0.45}} {
    set phi [acm::phi_t $celsius]
    set vg {}
    set current {}
    for {set k 0} {$k * 0.0025 <= $top + 1e-9} {incr k} {
        set gate [expr {$k * 0.0025}]
        lappend vg $gate
        lappend current [expr {$specific * [acm::F_inverse [expr {($gate - $vt0) / ($slope * $phi)}]]}]
    }
    return [list $vg $current]
}

# Margins

test sizing-part-margin-1 {a value just above a max limit has a negative margin, just below a positive one} -body {
    list [format %.4g [sizing::margin 1.0001 1.0 max]] [format %.4g [sizing::margin 0.9999 1.0 max]]
} -result {-0.0001 0.0001}

test sizing-part-margin-2 {a value just below a min limit has a negative margin, just above a positive one} -body {
    list [format %.4g [sizing::margin 0.2999 0.3 min]] [format %.4g [sizing::margin 0.3001 0.3 min]]
} -result {-0.0001 0.0001}

test sizing-part-margin-3 {a value on the limit has a zero margin in either sense} -body {
    list [format %.4g [sizing::margin 0.05 0.05 max]] [format %.4g [sizing::margin 0.05 0.05 min]]
} -result {0 0}

foreach garbled {abc {} NaN Inf -Inf} label {letters empty nan inf minus_inf} {
    test sizing-part-margin-value-$label "a value of '$garbled' is refused" -body {
        sizing::margin $garbled 1.0 max
    } -returnCodes error -result "the value '$garbled' is not a finite number"

    test sizing-part-margin-limit-$label "a limit of '$garbled' is refused" -body {
        sizing::margin 1.0 $garbled min
    } -returnCodes error -result "the limit '$garbled' is not a finite number"
}

test sizing-part-margin-sense {a sense other than max or min is refused} -body {
    sizing::margin 1.0 1.0 above
} -returnCodes error -result {unknown sense 'above' (max or min)}

# Worst margin

test sizing-part-worst-1 {the least margin is taken when it comes last} -body {
    lassign [sizing::worst {{a 1.0} {b -0.5}}] corner value
    list $corner [format %.2f $value]
} -result {b -0.50}

test sizing-part-worst-2 {the least margin is taken when it comes first} -body {
    lassign [sizing::worst {{b -0.5} {a 1.0}}] corner value
    list $corner [format %.2f $value]
} -result {b -0.50}

test sizing-part-worst-3 {an empty list is refused} -body {
    sizing::worst {}
} -returnCodes error -result {no margin to judge}

# Budget lines

test sizing-part-report-1 {a max budget met exactly closes} -body {
    sizing::report supply_125c tt 1.0 1.0 max uA
} -match glob -output {*supply_125c*tt*closes*} -result 1

test sizing-part-report-2 {a min budget met exactly closes} -body {
    sizing::report tail_headroom_125c ss_hot 0.05 0.05 min V
} -match glob -output {*tail_headroom_125c*ss_hot*closes*} -result 1

test sizing-part-report-3 {a max budget just past its limit is printed OPEN} -body {
    sizing::report supply_125c ff_hot 1.0001 1.0 max uA {hand 1.0001}
} -match glob -output {*supply_125c*ff_hot*OPEN*hand 1.0001*} -result 0

test sizing-part-report-4 {a min budget just short of its limit is printed OPEN} -body {
    sizing::report load_vsg_125c sf_hot 0.2999 0.3 min V
} -match glob -output {*load_vsg_125c*sf_hot*OPEN*} -result 0

# Limits files

set two_corners [makeFile {kind = "analog"

# corners
[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.6
temp = 125
res = "high"
cap = "low"

[[spec]]
name = "vref"
figure = "op.vref_v"
max = 1.0
unit = "V"} two_corners.toml $parts_folder]

test sizing-part-corners-1 {two corners are read and the spec table after them is left out} -body {
    set corners [sizing::read_corners $two_corners]
    list [llength $corners] [lmap corner $corners {dict get $corner name}] \
        [lmap corner $corners {dict get $corner process}] \
        [lmap corner $corners {format %.2f [dict get $corner vdd]}] \
        [lmap corner $corners {format %.0f [dict get $corner temp]}]
} -result {2 {tt ss_hot} {tt ss} {1.80 1.60} {27 125}}

test sizing-part-corners-2 {res and cap are typical unless the corner names them} -body {
    lmap corner [sizing::read_corners $two_corners] {dict filter $corner key res cap}
} -result {{res typical cap typical} {res high cap low}}

test sizing-part-corners-missing {a missing limits file is refused} -body {
    sizing::read_corners [file join $parts_folder absent.toml]
} -returnCodes error -match glob -result {no limits file *absent.toml}

foreach {label text message} {
    garbled {[[corner]]
name = "a"
process = "tt"
vdd 1.8
temp = 27} {unparsed line in *: vdd 1.8}
    no_temp {[[corner]]
name = "a"
process = "tt"
vdd = 1.8} {a corner without temp: *}
    process {[[corner]]
name = "a"
process = "nokit"
vdd = 1.8
temp = 27} {corner a: unknown process 'nokit'}
    vdd {[[corner]]
name = "a"
process = "tt"
vdd = "high"
temp = 27} {corner a: vdd is not a number}
    no_corner {kind = "analog"

[[spec]]
name = "vref"
max = 1.0} {no corner in *}
} {
    set path [makeFile $text $label.toml $parts_folder]
    test sizing-part-corners-$label "a limits file with the fault '$label' is refused" -body {
        sizing::read_corners $path
    } -returnCodes error -match glob -result $message
}

test sizing-part-corners-signoff {the reference's limits hold its nine corners} -body {
    set corners [sizing::read_corners [file join [file dirname [file dirname [file normalize [info script]]]] signoff nanoref.limits.toml]]
    list [llength $corners] [lmap corner $corners {dict get $corner name}]
} -result {9 {tt ss_cold ss_hot ff_cold ff_hot sf_cold sf_hot fs_cold fs_hot}}

# Tables written by wrdata

set pnp_table [makeFile " temp-sweep      v(e1)          \n -4.00000000e+01  7.43e-01 \n 1.25000000e+02  3.80e-01 " \
    pnp_table $parts_folder]

test sizing-part-table-1 {a wrdata table gives its columns by name} -body {
    set columns [sizing::read_table $pnp_table]
    list [dict keys $columns] [lmap value [dict get $columns temp-sweep] {format %.0f $value}] \
        [lmap value [dict get $columns v(e1)] {format %.3f $value}]
} -result {{temp-sweep v(e1)} {-40 125} {0.743 0.380}}

test sizing-part-table-missing {a missing table is refused} -body {
    sizing::read_table [file join $parts_folder absent_table]
} -returnCodes error -match glob -result {no file *absent_table}

foreach {label text message} {
    header   " temp-sweep      v(e1)          "
        {*header_table holds no rows}
    short    " temp-sweep      v(e1)          \n -4.00000000e+01 \n 1.25000000e+02  3.80e-01 "
        {*short_table: a row of 1 values under 2 names: *}
    letters  " temp-sweep      v(e1)          \n -4.00000000e+01  abc \n 1.25000000e+02  3.80e-01 "
        {*letters_table: 'abc' under v(e1) is not a number}
} {
    set path [makeFile $text ${label}_table $parts_folder]
    test sizing-part-table-$label "a table with the fault '$label' is refused" -body {
        sizing::read_table $path
    } -returnCodes error -match glob -result $message
}

# string is double takes nan and inf, which ngspice writes for a failed point
set nan_table [makeFile " temp-sweep      v(e1)          \n -4.00000000e+01  nan \n 1.25000000e+02  inf " \
    nan_table $parts_folder]
test sizing-part-table-nan {a table holding nan or inf is refused} -body {
    expr {[catch {sizing::read_table $nan_table} columns] ? "" : "nan and inf read as figures: [dict get $columns v(e1)]"}
} -result {}

# Echoed figures

test sizing-part-echo-1 {each tagged line gives a dict of its figures} -body {
    set found [sizing::read_echo "Circuit: nanoref\nOP temp 25 na 0.6 vr 0.35\nCAP cmim 1.2e-12\nOP temp 125 na 0.4 vr 0.351\n" OP]
    list [llength $found] [lmap figures $found {format %.0f [dict get $figures temp]}] \
        [lmap figures $found {format %.3f [dict get $figures vr]}]
} -result {2 {25 125} {0.350 0.351}}

test sizing-part-echo-2 {no tagged line is refused} -body {
    sizing::read_echo "Circuit: nanoref\nCAP cmim 1.2e-12\n" OP
} -returnCodes error -result {no OP line in the ngspice output}

test sizing-part-echo-3 {an odd count of words is refused} -body {
    sizing::read_echo "OP temp 25 na 0.6 vr\n" OP
} -returnCodes error -result {a garbled OP line: OP temp 25 na 0.6 vr}

test sizing-part-echo-4 {a value that is no number is refused} -body {
    sizing::read_echo "OP temp 25 na high vr 0.35\n" OP
} -returnCodes error -result {a OP line with 'high' for na}

test sizing-part-echo-nan {an echoed nan or inf is refused} -body {
    set taken {}
    foreach value {nan inf} {
        if {![catch {sizing::read_echo "OP temp 25 na $value vr 0.35\n" OP}]} {
            lappend taken $value
        }
    }
    expr {[llength $taken] ? "read as figures: [join $taken {, }]" : ""}
} -result {}

# ACM constants

foreach celsius {27 -40 125} {
    test sizing-part-acm-$celsius "n, I_S and VT0 of a synthetic sweep at $celsius C come back" -body {
        lassign [synthetic_sweep 1.5 $celsius] vg current
        set found [sizing::acm_constants $vg $current $celsius]
        set misses {}
        if {abs([dict get $found n] / 1.3 - 1) > 0.02} {
            lappend misses "n [dict get $found n]"
        }
        if {abs([dict get $found is] / 100e-9 - 1) > 0.02} {
            lappend misses "is [dict get $found is]"
        }
        if {abs([dict get $found vt0] - 0.45) > 0.003} {
            lappend misses "vt0 [dict get $found vt0]"
        }
        set misses
    } -result {}
}

test sizing-part-acm-short {a sweep of nine points is refused} -body {
    lassign [synthetic_sweep 0.02 27] vg current
    sizing::acm_constants $vg $current 27
} -returnCodes error -result {a gate sweep of 9 points against 9 currents}

test sizing-part-acm-lengths {a current list one shorter than the gate list is refused} -body {
    lassign [synthetic_sweep 1.5 27] vg current
    sizing::acm_constants $vg [lrange $current 0 end-1] 27
} -returnCodes error -result {a gate sweep of 601 points against 600 currents}

test sizing-part-acm-weak {a sweep that stops at 0.3 V, short of i_f = 8, is refused} -body {
    lassign [synthetic_sweep 0.3 27] vg current
    sizing::acm_constants $vg $current 27
} -returnCodes error -result {the gate sweep never reaches i_f = 8}

# Log interpolation

test sizing-part-interpolate-1 {twice the middle point lies log10(2) of the way to the next} -body {
    format %.6f [sizing::interpolate_log {1e-9 1e-8 1e-7} {0.1 0.2 0.3} 2e-8]
} -result 0.230103

test sizing-part-interpolate-2 {a value above the last point is refused} -body {
    sizing::interpolate_log {1e-9 1e-8 1e-7} {0.1 0.2 0.3} 2e-7
} -returnCodes error -result {the sweep never reaches 2e-7}

# Drawing grid

test sizing-part-snap-1 {lengths go to the nearest 0.01 um} -body {
    list [sizing::snap 142.704 0.01] [sizing::snap 142.706 0.01]
} -result {142.70 142.71}

test sizing-part-snap-2 {every 0.005 step from 0 to 2 um lands on the 0.01 grid within half a step} -body {
    set misses {}
    for {set k 0} {$k <= 400} {incr k} {
        set value [expr {$k * 0.005}]
        set snapped [sizing::snap $value 0.01]
        set steps [expr {$snapped / 0.01}]
        if {abs($steps - round($steps)) > 1e-6 || abs($snapped - $value) > 0.005 + 1e-9} {
            lappend misses "$value $snapped"
        }
    }
    set misses
} -result {}

test sizing-part-snap-fine {lengths already on a 0.005 um grid stay put} -body {
    set moved {}
    foreach value {0.015 1.235 142.705} {
        set snapped [sizing::snap $value 0.005]
        if {abs($snapped - $value) > 1e-9} {
            lappend moved "$value gives $snapped"
        }
    }
    join $moved {, }
} -result {}

removeDirectory sizing_parts
