# ACM (all-region MOSFET model) relations for sizing the reference by hand
# and for reading its benches. Temperatures are in Celsius, currents and
# device constants in SI units, and inversion levels and F in their
# normalised form. Every proc checks its arguments and its result, and a bad
# one raises an error that names the proc, never a NaN or an Inf.

namespace eval acm {
    namespace export phi_t F F_inverse F_weak region vdssat sheet_current \
        specific_current drain_current gm_over_id if_from_efficiency \
        scm_m scm_vx scm_if2 vfcm_vx ptat_slope

    variable boltzmann 1.380649e-23
    variable charge 1.602176634e-19
    variable zero_celsius 273.15

    # test on v and the phrase an error gives
    variable domains {
        above_zero   {{$v > 0}                      {above 0}}
        zero_or_more {{$v >= 0}                     {of 0 or more}}
        one_or_more  {{$v >= 1}                     {of 1 or more}}
        above_one    {{$v > 1}                      {above 1}}
        celsius      {{$v > -273.15}                {above -273.15}}
        efficiency   {{$v > 0 && $v <= 1}           {above 0 and at most 1}}
        normalised   {{$v >= -700 && $v <= 1e150}   {from -700 to 1e150}}
    }
}

# Argument and result checks

proc acm::is_number {value} {
    if {![string is double -strict $value]} {
        return 0
    }

    # NaN fails the comparison with an error, not with 0
    return [expr {![catch {expr {abs(double($value)) < Inf}} finite] && $finite}]
}

# Raises the argument error in the name of the proc that called this one.
proc acm::refuse {name value phrase} {
    set caller [namespace tail [lindex [info level -1] 0]]
    throw {ACM ARGUMENT} "acm::$caller: $name must be a number $phrase, not '$value'"
}

proc acm::check {name value domain} {
    variable domains
    lassign [dict get $domains $domain] test phrase
    if {[is_number $value]} {
        set v [expr {double($value)}]
        if $test {
            return $v
        }
    }

    # tailcall, so that refuse names the proc that called check
    tailcall refuse $name $value $phrase
}

# Evaluates an expression in the caller and returns it if finite. Tcl 8.6
# returns Inf on overflow rather than raising, so the check is made here.
proc acm::finite {expression} {
    set caller [namespace tail [lindex [info level -1] 0]]
    set message "acm::$caller: the result for these arguments is beyond the range of a double"
    try {
        set value [uplevel 1 [list expr $expression]]
    } trap ARITH {} {
        throw {ACM RANGE} $message
    }
    if {![is_number $value]} {
        throw {ACM RANGE} $message
    }
    return $value
}

# Thermal voltage and F

# Sub-1V Voltage References, eq. A.4
proc acm::phi_t {celsius} {
    variable boltzmann
    variable charge
    variable zero_celsius
    set celsius [check celsius $celsius celsius]
    return [finite {$boltzmann * ($celsius + $zero_celsius) / $charge}]
}

# F without the argument check, for the solvers. sqrt(1 + i) - 1 is formed
# as i / (sqrt(1 + i) + 1) and its log as a difference of logs, because the
# plain forms lose every digit below i = 1e-16 and reach log(0).
proc acm::pinch_off {i} {
    set root [expr {sqrt(1.0 + $i)}]
    return [expr {$i / ($root + 1.0) - 1.0 + log($i) - log($root + 1.0)}]
}

# Sub-1V Voltage References, eq. A.5
proc acm::F {i} {
    set i [check i $i above_zero]
    return [pinch_off $i]
}

# Newton steps on u = ln i. F is increasing and convex in u, with slope
# (1 + sqrt(1 + i)) / 2, so a start above the root walks down to it without
# overshoot. Both starts lie above it, since F exceeds its weak-inversion
# form and F((x + 2)^2 - 1) = x + ln(x + 1).
proc acm::F_inverse {x} {
    set x [check x $x normalised]
    if {$x < 0} {
        set u [expr {$x + 1.0 + log(2.0)}]
    } else {
        set u [expr {log(($x + 2.0) ** 2 - 1.0)}]
    }

    for {set step 0} {$step < 100} {incr step} {
        set i [expr {exp($u)}]
        set change [expr {([pinch_off $i] - $x) * 2.0 / (1.0 + sqrt(1.0 + $i))}]
        set u [expr {$u - $change}]
        if {abs($change) <= 4e-16 * max(1.0, abs($u))} {
            break
        }
    }
    return [finite {exp($u)}]
}

# Sub-1V Voltage References, eq. A.10
proc acm::F_weak {i} {
    set i [check i $i above_zero]
    return [expr {log($i) - log(2.0) - 1.0}]
}

# Single transistor

proc acm::region {i} {
    set i [check i $i zero_or_more]
    if {$i < 1} {
        return weak
    }
    if {$i <= 100} {
        return moderate
    }
    return strong
}

# Sub-1V Voltage References, eq. A.6
proc acm::vdssat {i_f celsius} {
    set i_f [check i_f $i_f zero_or_more]
    set celsius [check celsius $celsius celsius]
    set thermal [phi_t $celsius]
    return [finite {$thermal * (sqrt(1.0 + $i_f) + 3.0)}]
}

# Sub-1V Voltage References, eq. A.3
proc acm::sheet_current {mobility cox slope celsius} {
    set mobility [check mobility $mobility above_zero]
    set cox [check cox $cox above_zero]
    set slope [check slope $slope one_or_more]
    set celsius [check celsius $celsius celsius]
    set thermal [phi_t $celsius]
    return [finite {$mobility * $cox * $slope * $thermal ** 2 / 2.0}]
}

# Sub-1V Voltage References, eq. A.2
proc acm::specific_current {isq w l} {
    set isq [check isq $isq above_zero]
    set w [check w $w above_zero]
    set l [check l $l above_zero]
    return [finite {$isq * $w / $l}]
}

# Sub-1V Voltage References, eq. A.1
proc acm::drain_current {is i_f i_r} {
    set is [check is $is above_zero]
    set i_f [check i_f $i_f zero_or_more]
    set i_r [check i_r $i_r zero_or_more]
    return [finite {$is * ($i_f - $i_r)}]
}

proc acm::gm_over_id {i_f slope celsius} {
    set i_f [check i_f $i_f zero_or_more]
    set slope [check slope $slope one_or_more]
    set celsius [check celsius $celsius celsius]
    set thermal [phi_t $celsius]
    return [finite {2.0 / ($slope * $thermal * (1.0 + sqrt(1.0 + $i_f)))}]
}

# (2 / r - 1)^2 - 1 written as 4 (1 - r) / r^2, which is exact at r = 1
proc acm::if_from_efficiency {ratio} {
    set ratio [check ratio $ratio efficiency]
    return [finite {4.0 * (1.0 - $ratio) / $ratio / $ratio}]
}

# Self-cascode pair

# Sub-1V Voltage References, eq. 4.15
proc acm::scm_m {s_bottom s_top n} {
    set s_bottom [check s_bottom $s_bottom above_zero]
    set s_top [check s_top $s_top above_zero]
    set n [check n $n above_zero]
    return [finite {1.0 + $s_top / $s_bottom * (1.0 + 1.0 / $n)}]
}

# ln(1 + x), keeping its digits for small x
proc acm::log1p {x} {
    set sum [expr {1.0 + $x}]
    if {$sum == 1.0} {
        return $x
    }
    return [expr {log($sum) * $x / ($sum - 1.0)}]
}

# F(m i) - F(i) - ln m, unchecked. It is built from the difference of the
# two roots so that weak inversion, where it falls to (m - 1) i / 4, keeps
# its digits instead of cancelling against ln m.
proc acm::scm_rise {i m} {
    set root [expr {sqrt(1.0 + $i)}]
    set root_m [expr {sqrt(1.0 + $m * $i)}]
    set gap [expr {($m - 1.0) * $i / ($root_m + $root)}]
    return [expr {$gap + [log1p [expr {-$gap / (1.0 + $root_m)}]]}]
}

# Sub-1V Voltage References, eq. 4.16
proc acm::scm_vx {i_f2 m} {
    set i_f2 [check i_f2 $i_f2 above_zero]
    set m [check m $m above_one]
    set rise [finite {[scm_rise $i_f2 $m]}]
    return [expr {log($m) + $rise}]
}

# Sub-1V Voltage References, eq. 5.3. F(m i) - F(i) rises from ln m in weak
# inversion (eq. 4.17) without bound, so only values above ln m have a
# solution. The solve is on the log of the rise over ln m against ln i,
# whose slope stays between 1/2 and 1, by Newton steps held inside a bracket.
proc acm::scm_if2 {vx_over_phit m} {
    if {![is_number $vx_over_phit]} {
        refuse vx_over_phit $vx_over_phit "above ln m"
    }
    set m [check m $m above_one]
    set floor [expr {log($m)}]
    if {$vx_over_phit <= $floor} {
        refuse vx_over_phit $vx_over_phit [format "above ln m (%.6g for m %.6g)" $floor $m]
    }
    set target [expr {log($vx_over_phit - $floor)}]

    # bracket in u = ln i, with m i kept finite
    set lowest -700.0
    set highest [expr {700.0 - $floor}]
    set low 0.0
    set high 0.0
    set width 1.0
    while {log([scm_rise [expr {exp($low)}] $m]) >= $target} {
        if {$low <= $lowest} {
            throw {ACM RANGE} "acm::scm_if2: vx_over_phit $vx_over_phit with m [format %.6g $m] needs i_f2 below 1e-304"
        }
        set low [expr {max($lowest, -$width)}]
        set width [expr {2.0 * $width}]
    }
    set width 1.0
    while {log([scm_rise [expr {exp($high)}] $m]) <= $target} {
        if {$high >= $highest} {
            throw {ACM RANGE} "acm::scm_if2: vx_over_phit $vx_over_phit with m [format %.6g $m] needs i_f2 beyond the range of a double"
        }
        set high [expr {min($highest, $width)}]
        set width [expr {2.0 * $width}]
    }

    # Newton inside the bracket, halving when a step leaves it
    set u [expr {($low + $high) / 2.0}]
    for {set step 0} {$step < 200} {incr step} {
        set i [expr {exp($u)}]
        set rise [scm_rise $i $m]
        set miss [expr {log($rise) - $target}]
        if {$miss == 0} {
            break
        }
        if {$miss < 0} {
            set low $u
        } else {
            set high $u
        }
        set root [expr {sqrt(1.0 + $i)}]
        set root_m [expr {sqrt(1.0 + $m * $i)}]
        set slope [expr {($m - 1.0) * $i / ($root_m + $root) / 2.0 / $rise}]
        set next [expr {$u - $miss / $slope}]
        if {$next <= $low || $next >= $high} {
            set next [expr {($low + $high) / 2.0}]
        }
        set change [expr {abs($next - $u)}]
        set u $next
        if {$change <= 4e-16 * max(1.0, abs($u))} {
            break
        }
    }
    return [finite {exp($u)}]
}

# Voltage-following mirror and PTAT slope

# Sub-1V Voltage References, eq. 4.24
proc acm::vfcm_vx {j k celsius} {
    set j [check j $j above_zero]
    set k [check k $k above_zero]
    set celsius [check celsius $celsius celsius]
    set thermal [phi_t $celsius]
    return [finite {$thermal * (log($j) + log($k))}]
}

# Sub-1V Voltage References, eq. 2.7
proc acm::ptat_slope {ratio} {
    variable boltzmann
    variable charge
    set ratio [check ratio $ratio above_zero]
    return [finite {$boltzmann / $charge * log($ratio)}]
}
