# Self-cascode output resistance: the benches against the ACM cascode expression

package require gossamer

source [file join [file dirname [info script]] helpers.tcl]

# In ACM the triode bottom and the saturated top share the inversion charge
# at the middle node, so the top's source transconductance over the bottom's
# drain conductance is the ratio n of their specific currents, and the pair's
# output resistance is the top's own r_o times (1 + n).
proc acm_scm_rout {ro_top n} {
    foreach {name value} [list ro_top $ro_top n $n] {
        if {![string is double -strict $value] || $value < 0} {
            error "acm_scm_rout: $name must be a number of 0 or more, not '$value'"
        }
    }
    return [expr {$ro_top * (1.0 + $n)}]
}

# The top alone and the bottom alone, each saturated with its source on the
# pair's middle-node voltage and its gate on the pair's gate voltage, at tt.
# Their current ratio is n as the models give it, which takes in the
# different threshold and sheet current of the two lengths, and an AC source
# on the top's drain gives its r_o.  A copy of the bottom in triode, with its
# drain on the middle-node voltage, and a 1 mV step of that voltage give the
# small-signal g_ms(top) / g_md(bottom) that the ACM stands in for.
proc halves_deck {case vg vm} {
    set params [dict get [read_text tests/cases/$case.dict] params]
    set device [dict get $params device]
    set w [dict get $params w]
    set units [dict get $params units]
    if {[dict get $gossamer::devices $device polarity] eq "n"} {
        lassign [list 0 $vm 0.9] bulk source drain
    } else {
        lassign [list 1.8 [expr {1.8 - $vm}] 0.9] bulk source drain
    }
    set deck "$case halves at tt\n.lib [kit_library] tt\n.temp 27\n"
    append deck "Vb b 0 $bulk\nVm m 0 $source\nVg g 0 $vg\nVdt dt 0 dc $drain ac 1\nVdb db 0 $drain\n"
    append deck "Vmt mt 0 $source\n"
    foreach {name half drain_node source_node} {top top dt m bottom bottom db m triode bottom mt b} {
        set count [expr {$units * [dict get $params fingers_$half]}]
        for {set finger 0} {$finger < $count} {incr finger} {
            append deck "X${name}_$finger $drain_node g $source_node b $device w=$w l=[dict get $params l_$half]\n"
        }
    }
    set step [format %.6f [expr {$source + 0.001}]]
    append deck ".control\nop\nlet n_models = i(vdt) / i(vdb)\nprint n_models\n"
    append deck "let top_0 = i(vdt)\nlet triode_0 = i(vmt)\nalter vm dc = $step\nalter vmt dc = $step\nop\n"
    append deck "let gain = abs((i(vdt) - op1.top_0) / (i(vmt) - op1.triode_0))\nprint gain\n"
    append deck "alter vm dc = $source\nalter vmt dc = $source\n"
    append deck "ac lin 1 1 1\nlet ro_top_mohm = 1 / mag(i(vdt)) / 1e6\nprint ro_top_mohm\n.endc\n.end\n"
    return $deck
}

# the drawn specific-current ratio, top over bottom
proc drawn_n {case} {
    set params [dict get [read_text tests/cases/$case.dict] params]
    return [expr {[dict get $params fingers_top] / double([dict get $params l_top]) \
        / ([dict get $params fingers_bottom] / double([dict get $params l_bottom]))}]
}

set acm_folder [file join [tcltest::temporaryDirectory] scm_rout]

test scm-acm-1 {the ACM pair resistance is the top's r_o times 1 + n} -body {
    format %.2f [acm_scm_rout 6.72 8.28]
} -result 62.36

test scm-acm-2 {with n = 0 the pair is the top alone} -body {
    acm_scm_rout 6.72 0
} -result 6.72

test scm-acm-3 {a negative n is refused} -body {
    acm_scm_rout 6.72 -1
} -returnCodes error -result {acm_scm_rout: n must be a number of 0 or more, not '-1'}

test scm-acm-4 {a garbled r_o is refused} -body {
    acm_scm_rout 6.72M 8
} -returnCodes error -result {acm_scm_rout: ro_top must be a number of 0 or more, not '6.72M'}

test scm-acm-5 {a missing printed figure is an error} -body {
    printed_figure "n_models = 8.28\n" ro_top_mohm scm_nmos
} -returnCodes error -match glob -result {no ro_top_mohm in the ngspice output of scm_nmos*}

test scm-acm-6 {a garbled printed figure is an error} -body {
    printed_figure "ro_top_mohm = n/a\n" ro_top_mohm scm_nmos
} -returnCodes error -match glob -result {no ro_top_mohm in the ngspice output of scm_nmos*}

# The band of 0.7 to 1.4 holds the bench against the expression; a factor
# of 2 either way or the sense of n swapped (1 + 1/n) falls outside it.
proc acm_check {case} {
    set output [bench_output $case 0]
    set rout [nominal_figure $output $case rout_pair_mohm]
    set halves [run_ngspice $::acm_folder $case [halves_deck $case \
        [nominal_figure $output $case vg_pair] [expr {[nominal_figure $output $case vm_mv] / 1000.0}]]]
    set n [printed_figure $halves n_models $case]
    set ro_top [printed_figure $halves ro_top_mohm $case]
    set gain [printed_figure $halves gain $case]
    set acm [acm_scm_rout $ro_top $n]
    set ratio [expr {$rout / $acm}]
    puts [format "%s at tt: pair %.1f MOhm, top alone %.2f MOhm, n %.2f (drawn %.1f), ACM %.1f MOhm, pair over ACM %.2f, small-signal g_ms/g_md %.1f" \
        $case $rout $ro_top $n [drawn_n $case] $acm $ratio $gain]
    if {$ratio < 0.7 || $ratio > 1.4} {
        return [format "pair over ACM %.2f, outside 0.7 to 1.4 (n %.2f from the currents, g_ms/g_md %.1f from a 1 mV step)" $ratio $n $gain]
    }
    set wrong [list [expr {$rout / (2 * $acm)}] [expr {2 * $rout / $acm}] [expr {$rout / [acm_scm_rout $ro_top [expr {1.0 / $n}]]}]]
    foreach figure $wrong {
        if {$figure >= 0.7 && $figure <= 1.4} {
            error "the band does not tell $case from a wrong expression: $figure"
        }
    }
    return ""
}

test scm-acm-nmos-1 {the NMOS pair's output resistance is the ACM cascode value within 0.7 to 1.4} -body {
    acm_check scm_nmos
} -result {}

# In the pfet_01v8 pair the small-signal g_ms/g_md reads about 31 where the
# currents give n near 14, so the pair's resistance is twice the
# expression's.  The case stays in as a listed miss.
listed_miss scm-acm-pmos-1 {the PMOS pair's output resistance is the ACM cascode value within 0.7 to 1.4} {
    acm_check scm_pmos
}
