# dVBE of the 1:8 arrays: hand values against the benches on the schematic

source [file join [file dirname [info script]] helpers.tcl]

set folder [file join [tcltest::temporaryDirectory] pnp_slope]
set boltzmann 1.380649e-23
set charge 1.602176634e-19

proc slope_uv_per_k {ratio} {
    return [expr {$::boltzmann / $::charge * log($ratio) * 1e6}]
}

proc thermal_mv {celsius} {
    return [expr {$::boltzmann * ($celsius + 273.15) / $::charge * 1e3}]
}

# end-point slope of T ln(T / Tref) over -40 to 125 C, with the cards' tref of 30 C
proc end_point_g {} {
    set tref 303.15
    return [expr {(398.15 * log(398.15 / $tref) - 233.15 * log(233.15 / $tref)) / 165.0}]
}

# the kit's subcircuit of a pnp_05v5 unit, from .subckt to its .ends line
proc kit_card {device} {
    set cards [read_text [file join $::env(PDK_ROOT) sky130A libs.tech combined continuous models_bjt.spice]]
    set kit sky130_fd_pr__pnp_05v5_$device
    if {![regexp -indices "\\.subckt\\s+$kit\\s" $cards place]} {
        error "no subcircuit $kit in models_bjt.spice"
    }
    set end [string first ".ends $kit" $cards [lindex $place 0]]
    if {$end < 0} {
        error "the subcircuit $kit in models_bjt.spice has no end"
    }
    return [string range $cards [lindex $place 0] [expr {$end + [string length ".ends $kit"] - 1}]]
}

# Per-unit sigma of the saturation current in the kit's mismatch model: the
# W0p68L0p68 switch value, scaled where the device's card scales it.
proc kit_is_mismatch {device} {
    set global [read_text [file join $::env(PDK_ROOT) sky130A libs.tech combined continuous models_global.spice]]
    set switch sw_mm_sky130_fd_pr__pnp_05v5_W0p68L0p68_is
    if {![regexp "\\m$switch = (\\S+)" $global -> sigma] || ![string is double -strict $sigma]} {
        error "kit_is_mismatch: no value of $switch in models_global.spice"
    }
    set card [kit_card $device]
    if {![regexp {mm_is = \{(?:([0-9.]+)\*)?sw_mm_sky130_fd_pr__pnp_05v5_W0p68L0p68_is\*} $card -> scale]} {
        error "kit_is_mismatch: the card of pnp_05v5_$device has no saturation-current mismatch line"
    }
    return [expr {($scale eq "" ? 1.0 : $scale) * $sigma}]
}

# Runs the pnp_dvbe bench on a netlist with ngspice at tt, 27 C, with one
# load of the kit's library, and returns {dvbe_mv slope_uv_per_k}.
proc direct_dvbe {name netlist} {
    if {[dict exists $::direct_figures $name]} {
        return [dict get $::direct_figures $name]
    }
    set bench [read_text benches/prims/pnp_dvbe.sp]
    set library [kit_library]
    set control [file normalize benches/prims/pnp_dvbe.control]
    set lines [split $bench "\n"]
    set deck [lindex $lines 0]
    append deck "\n.lib $library tt\n.temp 27\n.param vdd=1.8\n$netlist\n"
    append deck [string map [list ".include pnp_dvbe.control" ".include $control"] [join [lrange $lines 1 end] "\n"]]
    set output [run_ngspice $::folder $name $deck]
    foreach figure {dvbe_mv slope_uv_per_k} {
        lappend figures [printed_figure $output $figure $name]
    }
    dict set ::direct_figures $name $figures
    return $figures
}
set direct_figures [dict create]

test slope-hand-1 {(k/q) ln 8 is 179.2 uV/K} -body {
    format %.1f [slope_uv_per_k 8]
} -result 179.2

test slope-hand-2 {(k/q) ln 10 is 198.4 uV/K} -body {
    format %.1f [slope_uv_per_k 10]
} -result 198.4

test slope-hand-3 {a 1:7 array is 11.5 uV/K lower} -body {
    format %.1f [expr {[slope_uv_per_k 8] - [slope_uv_per_k 7]}]
} -result 11.5

test slope-hand-4 {(kT/q) ln 8 at 27 C is 53.78 mV} -body {
    format %.2f [expr {[thermal_mv 27] * log(8)}]
} -result 53.78

# The model sits a few percent above (k/q) ln 8 (reverse Early voltage,
# emission coefficient), so 3 % separates a 1:8 array from a 1:7 one.
test slope-bench-1 {the bench's slope at tt lies within 3 % of (k/q) ln 8} -body {
    set simulated [nominal_figure [bench_output pnp_dvbe 0] pnp_dvbe slope_uv_per_k]
    set hand [slope_uv_per_k 8]
    expr {abs($simulated / $hand - 1) < 0.03 ? "within" : "$simulated against $hand"}
} -result within

test slope-bench-2 {the bench's dVBE at tt lies within 5 % of (kT/q) ln 8 at 27 C} -body {
    set simulated [nominal_figure [bench_output pnp_dvbe 0] pnp_dvbe dvbe_mv]
    set hand [expr {[thermal_mv 27] * log(8)}]
    expr {abs($simulated / $hand - 1) < 0.05 ? "within" : "$simulated against $hand"}
} -result within

# a 1:7 array: the 1:8 schematic with one Q2 unit removed, run directly
set eight [read_text tests/cases/pnp_array.spice]
set seven [regsub -line {^XB_7 .*\n} $eight ""]

test slope-seven-1 {the direct run of the 1:8 array repeats signoff's slope within 0.05 %} -body {
    set direct [lindex [direct_dvbe eight $eight] 1]
    set signoff [nominal_figure [bench_output pnp_dvbe 0] pnp_dvbe slope_uv_per_k]
    expr {abs($direct / $signoff - 1) < 5e-4 ? "same" : "$direct against $signoff"}
} -result same

test slope-seven-2 {a 1:7 array's slope is (k/q) ln 7 with the model's excess, and misses the row} -body {
    if {[llength [regexp -all -inline -line {^XB_} $seven]] != 7} {
        error "the 1:7 netlist does not hold seven Q2 units"
    }
    set slope_eight [lindex [direct_dvbe eight $eight] 1]
    set slope_seven [lindex [direct_dvbe seven $seven] 1]
    puts "pnp_slope.test: 1:7 array slope_uv_per_k = [format %.1f $slope_seven] at tt (1:8: [format %.1f $slope_eight])"
    set hand [expr {[slope_uv_per_k 7] * $slope_eight / [slope_uv_per_k 8]}]
    list [expr {abs($slope_seven / $hand - 1) < 0.01}] [expr {$slope_seven < 178}]
} -result {1 1}

# sigma of dVBE from the kit's saturation-current mismatch alone, Q1 one
# unit and Q2 eight: nf (kT/q) sigma_is sqrt(1 + 1/8)
proc hand_dvbe_sigma_mv {device nf} {
    return [expr {$nf * [thermal_mv 27] * [kit_is_mismatch $device] * sqrt(1 + 1.0 / 8)}]
}

# The card scales both is and xti by mm_is, but ngspice draws a parameter's
# agauss afresh wherever it is used, so the two vary independently.  The is
# part moves the slope by nf (k/q) sigma_is and the xti part by
# nf (k/q) sigma_is xti g, where g = 1.028 is the end-point slope of
# T ln(T / Tref) over -40 to 125 C with the card's tref of 30 C.
proc hand_slope_sigma {device xti nf} {
    set g [end_point_g]
    return [expr {$nf * $::boltzmann / $::charge * 1e6 * [kit_is_mismatch $device] \
        * sqrt(1 + ($xti * $g) ** 2) * sqrt(1 + 1.0 / 8)}]
}

test slope-kit-1 {the kit's per-unit saturation-current sigma is 1.662 % for W0p68L0p68} -body {
    format %.5f [kit_is_mismatch W0p68L0p68]
} -result 0.01662

test slope-kit-2 {and 0.13 of that for W3p40L3p40} -body {
    format %.6f [kit_is_mismatch W3p40L3p40]
} -result 0.002161

test slope-kit-3 {a device with no card is an error} -body {
    kit_is_mismatch W1p00L1p00
} -returnCodes error -result {no subcircuit sky130_fd_pr__pnp_05v5_W1p00L1p00 in models_bjt.spice}

test slope-hand-5 {the hand sigma of dVBE for W0p68L0p68 is 0.469 mV} -body {
    format %.3f [hand_dvbe_sigma_mv W0p68L0p68 1.028]
} -result 0.469

test slope-hand-6 {the hand sigma of the slope for W0p68L0p68 is 2.36 uV/K} -body {
    format %.2f [hand_slope_sigma W0p68L0p68 1.1 1.028]
} -result 2.36

# the independence that hand_slope_sigma assumes, on two resistors sharing one parameter
test slope-agauss-1 {ngspice draws a parameter's agauss afresh at each use} -body {
    set output [run_ngspice $::folder agauss "agauss: one parameter used by two resistors
.option seed=1
.subckt pair a b
.param mm = {agauss(0, 1, 1)}
R1 a 0 r={1k * (1 + 0.1 * mm)}
R2 b 0 r={1k * (1 + 0.1 * mm)}
.ends
X1 a b pair
I1 0 a 1m
I2 0 b 1m
.control
op
print v(a) v(b)
.endc
.end"]
    if {![regexp {v\(a\) = (\S+)} $output -> first] || ![regexp {v\(b\) = (\S+)} $output -> second]} {
        error "the agauss deck did not run: $output"
    }
    expr {abs($first - $second) > 1e-6 ? "independent" : "shared"}
} -result independent

# 20 samples give a sigma with a standard error of about 16 %, so the
# band 0.7 to 1.4 passes a good estimate and refuses a factor of 2.
foreach {bench device xti nf} {
    pnp_dvbe       W0p68L0p68 1.1 1.028
    pnp_dvbe_w3p40 W3p40L3p40 5.0 1.0009
} {
    test slope-sigma-$device "the sigma of dVBE over 20 samples, $device, lies within 0.7 to 1.4 of the hand value" -body {
        set output [bench_output $bench 20]
        set simulated [sigma_figure $output $bench dvbe_mv]
        set hand [hand_dvbe_sigma_mv $device $nf]
        puts "pnp_slope.test: $device sigma of dvbe_mv = $simulated mV simulated, [format %.3f $hand] mV by hand"
        set ratio [expr {$simulated / $hand}]
        expr {$ratio > 0.7 && $ratio < 1.4 ? "within" : "$simulated against $hand"}
    } -result within

    test slope-sigma-slope-$device "the sigma of the slope over 20 samples, $device, lies within 0.7 to 1.4 of the hand value" -body {
        set output [bench_output $bench 20]
        set simulated [sigma_figure $output $bench slope_uv_per_k]
        set hand [hand_slope_sigma $device $xti $nf]
        puts "pnp_slope.test: $device sigma of slope_uv_per_k = $simulated uV/K simulated, [format %.2f $hand] uV/K by hand"
        set ratio [expr {$simulated / $hand}]
        expr {$ratio > 0.7 && $ratio < 1.4 ? "within" : "$simulated against $hand"}
    } -result within
}

test slope-figure-1 {a bench output with no slope is an error} -body {
    nominal_figure "pnp_dvbe tt: dvbe_mv=55.963" pnp_dvbe slope_uv_per_k
} -returnCodes error -match glob -result {no slope_uv_per_k in the output of pnp_dvbe*}

test slope-figure-2 {a mismatch line with a garbled sigma is an error} -body {
    sigma_figure "pnp_dvbe tt mismatch: dvbe_mv=54.626..56.592(sigma x)" pnp_dvbe dvbe_mv
} -returnCodes error -match glob -result {no mismatch sigma of dvbe_mv*}

# Copies of the kit's model cards, with terms switched off, show where the
# slope's excess over (k/q) ln 8 comes from.  Each copy is made at run time
# from the kit's file; nothing of the card is kept in the project.
proc card_copy {device name edits} {
    set kit sky130_fd_pr__pnp_05v5_$device
    set card [kit_card $device]
    set card [regsub "^(\\.subckt\\s+)$kit" $card "\\1$name"]
    set card [regsub "\\.ends $kit\$" $card ".ends $name"]
    dict for {parameter value} $edits {
        set pattern "(\\m$parameter = )('\[^'\]*'|\\{\[^\}\]*\\}|\\S+)"
        if {[regsub -all $pattern $card "\\1$value" card] != 1} {
            error "card_copy: $parameter is not set exactly once in the card of $device"
        }
    }
    return "$card\n"
}

# the array's schematic, renamed, with Q1 and Q2 on the given cards
proc array_with {device cell q1 q2} {
    set schematic [expr {$device eq "W0p68L0p68" ? "pnp_array" : "pnp_array_w3p40"}]
    set netlist [read_text tests/cases/$schematic.spice]
    set kit sky130_fd_pr__pnp_05v5_$device
    set netlist [regsub -all -line "^(XA_\\d+ .*) $kit\$" $netlist "\\1 $q1"]
    set netlist [regsub -all -line "^(XB_\\d+ .*) $kit\$" $netlist "\\1 $q2"]
    return [regsub -all -line "^(\\.(subckt|ends) )$schematic\\M" $netlist "\\1$cell"]
}

# Runs several arrays side by side in one deck, each with the pnp_dvbe
# bench's 100 nA per side, with one load of the kit's library at tt, and
# returns the end-point slope of each from -40 to 125 C by name.  Variants
# is a dict of name -> {cards q1 q2}.
proc probe_slopes {device variants} {
    set library [kit_library]
    set deck "probe_$device: dVBE slope of the 1:8 array on copies of the model card\n.lib $library tt\n.temp 27\n"
    set control ".control\ndc temp -40 125 5\nlet last = length(v(ea_[lindex [dict keys $variants] 0])) - 1\n"
    dict for {name variant} $variants {
        lassign $variant cards q1 q2
        append deck $cards [array_with $device array_$name $q1 $q2]
        append deck "Xdut_$name ea_$name eb_$name 0 array_$name\nIa_$name 0 ea_$name 100n\nIb_$name 0 eb_$name 100n\n"
        append control "let slope_$name = (v(ea_$name)\[last\] - v(eb_$name)\[last\] - v(ea_$name)\[0\] + v(eb_$name)\[0\]) / 165 * 1e6\nprint slope_$name\n"
    }
    append deck $control ".endc\n.end\n"
    set output [run_ngspice $::folder probe_$device $deck]
    set slopes [dict create]
    foreach name [dict keys $variants] {
        dict set slopes $name [printed_figure $output slope_$name probe_$device]
    }
    return $slopes
}

# switched-off terms: emission coefficient, reverse Early voltage, knee current,
# non-ideal base current and series resistances
set terms {
    nf    {nf 1 tnf1 0 tnf2 0}
    var   {var 1e6}
    ikf   {ikf 1e3 tikf1 0}
    ise   {ise 0}
}
set all_off [concat {*}[dict values $terms] {rb 0 rbm 0 re 0 rc 0}]
set g [end_point_g]

foreach {device xti nf} {W0p68L0p68 1.1 1.028 W3p40L3p40 5.0 1.0009} {
    set kit sky130_fd_pr__pnp_05v5_$device
    set variants [dict create kit [list "" $kit $kit]]
    dict set variants copy [list [card_copy $device probe_copy {}] probe_copy probe_copy]
    dict set variants ideal [list [card_copy $device probe_ideal $all_off] probe_ideal probe_ideal]
    dict for {term edits} $terms {
        dict set variants $term [list [card_copy $device probe_$term $edits] probe_$term probe_$term]
    }
    # Q1 alone moved by 1 %, in its saturation current and then in xti
    dict set variants is [list [card_copy $device probe_is [list mm_is 0.01 xti $xti]] probe_is $kit]
    dict set variants xti [list [card_copy $device probe_xti [list xti [expr {$xti * 1.01}]]] probe_xti $kit]
    set slopes [probe_slopes $device $variants]
    set kit_slope [dict get $slopes kit]

    test slope-card-$device-1 "an unchanged copy of the $device card repeats the kit's slope, which repeats the bench's" -body {
        set bench [lindex [direct_dvbe kit_$device [string map {pnp_array_w3p40 pnp_array} [read_text tests/cases/[expr {$device eq "W0p68L0p68" ? "pnp_array" : "pnp_array_w3p40"}].spice]]] 1]
        list [expr {abs([dict get $slopes copy] - $kit_slope) < 0.01}] [expr {abs($bench - $kit_slope) < 0.1}]
    } -result {1 1}

    test slope-card-$device-2 "with the terms off, the $device card gives (k/q) ln 8 within 0.05 %" -body {
        set changes {}
        foreach term [dict keys $terms] {
            lappend changes "$term [format %+.2f [expr {[dict get $slopes $term] - $kit_slope}]]"
        }
        set ideal [dict get $slopes ideal]
        puts "pnp_slope.test: $device slope_uv_per_k = [format %.2f $kit_slope], each term off alone: [join $changes {, }], all off: [format %.2f $ideal]"
        expr {abs($ideal / [slope_uv_per_k 8] - 1) < 5e-4 ? "ideal" : "$ideal against [slope_uv_per_k 8]"}
    } -result ideal

    test slope-card-$device-3 "1 % more saturation current on Q1 moves the $device slope by nf (k/q) 1 % within 3 %" -body {
        set moved [expr {$kit_slope - [dict get $slopes is]}]
        set hand [expr {$nf * [slope_uv_per_k [expr {exp(0.01)}]]}]
        puts "pnp_slope.test: $device slope moved [format %.3f $moved] uV/K by 1 % of is on Q1, [format %.3f $hand] by hand"
        expr {abs($moved / $hand - 1) < 0.03 ? "within" : "$moved against $hand"}
    } -result within

    test slope-card-$device-4 "1 % more xti on Q1 moves the $device slope by nf (k/q) xti g 1 % within 3 %" -body {
        set moved [expr {$kit_slope - [dict get $slopes xti]}]
        set hand [expr {$nf * [slope_uv_per_k [expr {exp(0.01)}]] * $xti * $g}]
        puts "pnp_slope.test: $device slope moved [format %.3f $moved] uV/K by 1 % of xti on Q1, [format %.3f $hand] by hand"
        expr {abs($moved / $hand - 1) < 0.03 ? "within" : "$moved against $hand"}
    } -result within
}

test slope-card-edit-1 {an edit of a parameter the card does not have is an error} -body {
    card_copy W0p68L0p68 probe {nokit 1}
} -returnCodes error -result {card_copy: nokit is not set exactly once in the card of W0p68L0p68}

test slope-card-edit-2 {a device with no card is an error} -body {
    card_copy W1p00L1p00 probe {}
} -returnCodes error -result {no subcircuit sky130_fd_pr__pnp_05v5_W1p00L1p00 in models_bjt.spice}

test slope-direct-garbled {a netlist ngspice cannot run is an error, not a figure} -body {
    direct_dvbe garbled ".subckt pnp_array EA EB VSS\nXA_0 VSS VSS EA nokit_pnp\n.ends\n"
} -returnCodes error -match glob -result {*garbled*}
