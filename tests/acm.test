# The ACM relations of analysis/acm.tcl against hand values, and their argument checks

package require tcltest 2.5
namespace import -force tcltest::*

source [file join [file dirname [info script]] .. analysis acm.tcl]

# Hand values

test acm-phi_t-1 {the thermal voltage at 27 C is 25.86 mV} -body {
    format %.4g [expr {[acm::phi_t 27] * 1e3}]
} -result 25.86

test acm-phi_t-2 {the thermal voltage at the ends of -40 to 125 C} -body {
    list [format %.4g [expr {[acm::phi_t -40] * 1e3}]] [format %.4g [expr {[acm::phi_t 125] * 1e3}]]
} -result {20.09 34.31}

test acm-F-1 {F(3) is 0, since sqrt(1 + 3) - 2 and ln(2 - 1) both vanish} -body {
    expr {abs([acm::F 3]) < 1e-15}
} -result 1

test acm-F-2 {F(8) is 1 + ln 2} -body {
    format %.6g [acm::F 8]
} -result 1.69315

test acm-F-3 {F(24) is 3 + ln 4} -body {
    format %.6g [acm::F 24]
} -result 4.38629

test acm-F-4 {F(1) is sqrt 2 - 2 + ln(sqrt 2 - 1)} -body {
    format %.6g [acm::F 1]
} -result -1.46716

test acm-F-5 {F keeps its digits far into weak inversion} -body {
    format %.6g [acm::F 1e-300]
} -result -692.469

test acm-F_inverse-1 {the inverse of 0 is 3 and of 1 + ln 2 is 8} -body {
    list [format %.10g [acm::F_inverse 0]] [format %.10g [acm::F_inverse [expr {1 + log(2)}]]]
} -result {3 8}

test acm-F_inverse-2 {F_inverse(F(i)) is i to 1e-12 from 1e-15 to 1e8} -body {
    set misses {}
    for {set decade -15} {$decade <= 8} {incr decade} {
        foreach mantissa {1 2.5 6.3} {
            set level [expr {$mantissa * 10.0 ** $decade}]
            set back [acm::F_inverse [acm::F $level]]
            if {abs($back / $level - 1) > 1e-12} {
                lappend misses $level $back
            }
        }
    }
    set misses
} -result {}

test acm-F_inverse-3 {F(F_inverse(x)) is x from -40 to 200} -body {
    set misses {}
    for {set x -40.0} {$x <= 200} {set x [expr {$x + 2.5}]} {
        set back [acm::F [acm::F_inverse $x]]
        if {abs($back - $x) > 1e-12 * max(1.0, abs($x))} {
            lappend misses $x $back
        }
    }
    set misses
} -result {}

test acm-F_inverse-4 {the ends of the range give finite levels} -body {
    list [format %.4g [acm::F_inverse -700]] [format %.4g [acm::F_inverse 1e150]]
} -result {5.36e-304 1e+300}

test acm-F_weak-1 {the weak form is -1 at i = 2 and ln(1/2) - 1 at i = 1} -body {
    list [format %.6g [acm::F_weak 2]] [format %.6g [acm::F_weak 1]]
} -result {-1 -1.69315}

test acm-F_weak-2 {at i = 1e-4 the weak form is within i/4 of F} -body {
    format %.3g [expr {[acm::F 1e-4] - [acm::F_weak 1e-4]}]
} -result 2.5e-05

test acm-F_weak-3 {at i = 1 the weak form is 0.226 below F} -body {
    format %.3g [expr {[acm::F 1] - [acm::F_weak 1]}]
} -result 0.226

foreach {level region} {
    0     weak
    0.999 weak
    1.0   moderate
    1.001 moderate
    100   moderate
    100.1 strong
} {
    test acm-region-$level "inversion level $level is $region inversion" -body {
        acm::region $level
    } -result $region
}

test acm-vdssat-1 {the floor of vdssat is 4 phi_t, 103.5 mV at 27 C} -body {
    format %.4g [expr {[acm::vdssat 0 27] * 1e3}]
} -result 103.5

test acm-vdssat-2 {the floor at -40 C and at 125 C} -body {
    list [format %.4g [expr {[acm::vdssat 0 -40] * 1e3}]] [format %.4g [expr {[acm::vdssat 0 125] * 1e3}]]
} -result {80.37 137.2}

test acm-vdssat-3 {at i_f = 8 vdssat is 6 phi_t, 155.2 mV at 27 C} -body {
    list [format %.6g [expr {[acm::vdssat 8 27] / [acm::phi_t 27]}]] [format %.4g [expr {[acm::vdssat 8 27] * 1e3}]]
} -result {6 155.2}

test acm-vdssat-4 {just above i_f = 0 vdssat is above 4 phi_t} -body {
    expr {[acm::vdssat 1e-6 27] > 4 * [acm::phi_t 27]}
} -result 1

test acm-sheet_current-1 {400 cm2/Vs, 8.5 fF/um2 and n = 1.3 give 147.8 nA at 27 C} -body {
    format %.4g [acm::sheet_current 0.04 8.5e-3 1.3 27]
} -result 1.478e-07

test acm-specific_current-1 {W/L = 10/0.5 scales the sheet current by 20} -body {
    format %.4g [acm::specific_current 1.5e-7 10 0.5]
} -result 3e-06

test acm-drain_current-1 {the forward level less the reverse, in either direction} -body {
    list [format %.4g [acm::drain_current 1e-7 10 2]] [format %.4g [acm::drain_current 1e-7 2 10]]
} -result {8e-07 -8e-07}

test acm-gm_over_id-1 {at i_f = 0 the efficiency is 1/(n phi_t), 29.74 per volt} -body {
    format %.4g [acm::gm_over_id 0 1.3 27]
} -result 29.74

test acm-gm_over_id-2 {at i_f = 8 the efficiency is half its weak-inversion value} -body {
    list [format %.4g [acm::gm_over_id 8 1.3 27]] \
        [format %.6g [expr {[acm::gm_over_id 8 1.3 27] / [acm::gm_over_id 0 1.3 27]}]]
} -result {14.87 0.5}

test acm-if_from_efficiency-1 {r = 1, 0.5 and 0.25 give i_f = 0, 8 and 48} -body {
    lmap ratio {1 0.5 0.25} {format %.10g [acm::if_from_efficiency $ratio]}
} -result {0 8 48}

test acm-if_from_efficiency-2 {the inverse of the normalised gm_over_id} -body {
    set misses {}
    foreach level {0.01 0.3 1 7 50 400 3000} {
        set ratio [expr {[acm::gm_over_id $level 1.3 27] * 1.3 * [acm::phi_t 27]}]
        set back [acm::if_from_efficiency $ratio]
        if {abs($back / $level - 1) > 1e-9} {
            lappend misses $level $back
        }
    }
    set misses
} -result {}

test acm-scm_m-1 {equal sizes and N = 1 give M = 3} -body {
    format %.6g [acm::scm_m 1 1 1]
} -result 3

test acm-scm_m-2 {a top four times the bottom with N = 4 gives M = 6} -body {
    format %.6g [acm::scm_m 1 4 4]
} -result 6

test acm-scm_vx-1 {with M = 3, i_f2 = 3 gives F(9), and i_f2 = 8 gives 2 + ln 2} -body {
    list [format %.6g [acm::scm_vx 3 3]] [format %.6g [acm::scm_vx 8 3]]
} -result {1.93344 2.69315}

test acm-scm_vx-2 {deep in weak inversion the middle node is ln M} -body {
    expr {abs([acm::scm_vx 1e-6 3] - log(3)) < 1e-6}
} -result 1

test acm-scm_vx-3 {the middle node is F(M i) - F(i) and rises with the level} -body {
    set previous 0
    set misses {}
    foreach level {1e-6 1e-4 1e-2 1 1e2 1e4} {
        set vx [acm::scm_vx $level 3]
        set direct [expr {[acm::F [expr {3 * $level}]] - [acm::F $level]}]
        if {abs($vx - $direct) > 1e-12 || $vx <= $previous} {
            lappend misses $level $vx
        }
        set previous $vx
    }
    set misses
} -result {}

test acm-scm_if2-1 {2 + ln 2 with M = 3 gives i_f2 = 8} -body {
    format %.10g [acm::scm_if2 [expr {2 + log(2)}] 3]
} -result 8

test acm-scm_if2-2 {scm_if2 undoes scm_vx from 1e-3 to 1e4} -body {
    set misses {}
    foreach m {1.5 3 6 40} {
        foreach level {1e-3 0.02 0.5 1 7 100 1e4} {
            set back [acm::scm_if2 [acm::scm_vx $level $m] $m]
            if {abs($back / $level - 1) > 1e-9} {
                lappend misses $m $level $back
            }
        }
    }
    set misses
} -result {}

test acm-scm_if2-3 {145 mV at 27 C with M = 6 puts the pair near the book's i_f2 = 10} -body {
    format %.3g [acm::scm_if2 [expr {0.145 / [acm::phi_t 27]}] 6]
} -result 10.2

test acm-scm_if2-4 {just above ln M the pair is in weak inversion} -body {
    acm::region [acm::scm_if2 [expr {log(3) + 1e-6}] 3]
} -result weak

test acm-scm_if2-5 {ln M itself has no solution} -body {
    acm::scm_if2 [expr {log(3)}] 3
} -returnCodes error -match glob -result {acm::scm_if2: vx_over_phit must be a number above ln m (1.09861 for m 3), not '1.098612288668*'}

test acm-scm_if2-6 {0 has no solution} -body {
    acm::scm_if2 0 3
} -returnCodes error -result {acm::scm_if2: vx_over_phit must be a number above ln m (1.09861 for m 3), not '0'}

test acm-scm_if2-7 {a garbled vx_over_phit is refused before m is read} -body {
    acm::scm_if2 1.2.3 3
} -returnCodes error -result {acm::scm_if2: vx_over_phit must be a number above ln m, not '1.2.3'}

test acm-scm_if2-8 {a level beyond a double is refused, naming the proc} -body {
    acm::scm_if2 1e300 3
} -returnCodes error -result {acm::scm_if2: vx_over_phit 1e300 with m 3 needs i_f2 beyond the range of a double}

test acm-vfcm_vx-1 {J = K = 10 gives phi_t ln 100, 119.1 mV at 27 C} -body {
    format %.4g [expr {[acm::vfcm_vx 10 10 27] * 1e3}]
} -result 119.1

test acm-ptat_slope-1 {a ratio of 10 gives 198.4 uV/K} -body {
    format %.1f [expr {[acm::ptat_slope 10] * 1e6}]
} -result 198.4

test acm-ptat_slope-2 {a ratio of 8 gives 179.2 uV/K} -body {
    format %.1f [expr {[acm::ptat_slope 8] * 1e6}]
} -result 179.2

test acm-range-1 {a result past a double is refused, not returned as Inf} -body {
    acm::vdssat 1e308 1e306
} -returnCodes error -result {acm::vdssat: the result for these arguments is beyond the range of a double}

test acm-range-2 {a vanishing efficiency is refused, not returned as Inf} -body {
    acm::if_from_efficiency 1e-200
} -returnCodes error -result {acm::if_from_efficiency: the result for these arguments is beyond the range of a double}

# Argument checks

# Each proc with good arguments, then each argument's name, the phrase of its
# domain and a value outside it. vx_over_phit has its own cases above.
set procs {
    phi_t              {27}                 {celsius {above -273.15} -273.15}
    F                  {3}                  {i {above 0} 0}
    F_inverse          {0}                  {x {from -700 to 1e150} -701}
    F_weak             {1}                  {i {above 0} -1}
    region             {1}                  {i {of 0 or more} -0.5}
    vdssat             {1 27}               {i_f {of 0 or more} -1 celsius {above -273.15} -300}
    sheet_current      {0.04 8.5e-3 1.3 27} {mobility {above 0} 0 cox {above 0} -8.5e-3
                                             slope {of 1 or more} 0.9 celsius {above -273.15} -274}
    specific_current   {1e-7 10 1}          {isq {above 0} 0 w {above 0} -10 l {above 0} 0}
    drain_current      {1e-7 10 2}          {is {above 0} 0 i_f {of 0 or more} -1 i_r {of 0 or more} -2}
    gm_over_id         {1 1.3 27}           {i_f {of 0 or more} -1 slope {of 1 or more} 0
                                             celsius {above -273.15} -500}
    if_from_efficiency {0.5}                {ratio {above 0 and at most 1} 1.5}
    scm_m              {1 1 1}              {s_bottom {above 0} 0 s_top {above 0} -1 n {above 0} 0}
    scm_vx             {1 3}                {i_f2 {above 0} 0 m {above 1} 1}
    scm_if2            {2 3}                {- - - m {above 1} 0.5}
    vfcm_vx            {10 10 27}           {j {above 0} 0 k {above 0} -10 celsius {above -273.15} -273.15}
    ptat_slope         {10}                 {ratio {above 0} 0}
}

foreach {name arguments checks} $procs {
    test acm-$name-missing "acm::$name refuses a missing argument" -body {
        acm::$name {*}[lrange $arguments 0 end-1]
    } -returnCodes error -result "wrong # args: should be \"acm::$name [info args acm::$name]\""

    set position 0
    foreach {argument phrase outside} $checks {
        if {$argument ne "-"} {
            foreach garbled {abc 1.2.3 {} Inf NaN} label {letters dots empty inf nan} {
                test acm-$name-$argument-$label "acm::$name refuses '$garbled' for $argument" -body {
                    acm::$name {*}[lreplace $arguments $position $position $garbled]
                } -returnCodes error -result "acm::$name: $argument must be a number $phrase, not '$garbled'"
            }

            test acm-$name-$argument-outside "acm::$name refuses $outside for $argument" -body {
                acm::$name {*}[lreplace $arguments $position $position $outside]
            } -returnCodes error -result "acm::$name: $argument must be a number $phrase, not '$outside'"
        }
        incr position
    }
}
