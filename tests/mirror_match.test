# Mirror ratio error: hand sigma from the kit's threshold mismatch against the benches on the schematic

source [file join [file dirname [info script]] helpers.tcl]

set match_folder [file join [tcltest::temporaryDirectory] mirror_match]
set kit_models [file join $::env(PDK_ROOT) sky130A libs.tech combined continuous]

# The combined library takes the FET mismatch from sw_mm_vth0_<device> in
# models_global.spice, not from the per-device files under libs.ref, so the
# switch and the card that uses it are both read from there.
proc kit_global {} {
    if {![info exists ::kit_global_text]} {
        set ::kit_global_text [read_text [file join $::kit_models models_global.spice]]
    }
    return $::kit_global_text
}

proc kit_fets {} {
    if {![info exists ::kit_fet_text]} {
        set ::kit_fet_text [read_text [file join $::kit_models models_fet.spice]]
    }
    return $::kit_fet_text
}

# threshold mismatch of a device per square root of area, in V um
proc vth_switch {global device} {
    set name sw_mm_vth0_$device
    if {![regexp -line "^\\+\\s*$name\\s*=\\s*(\\S+)" $global -> value]} {
        error "no $name in models_global.spice"
    }
    if {![string is double -strict $value] || $value <= 0} {
        error "$name in models_global.spice is not a positive number: $value"
    }
    return $value
}

# the kit's subcircuit of a device, from .subckt to its .ends line
proc fet_card {models device} {
    if {![regexp -indices "\\.subckt\\s+$device\\s" $models place]} {
        error "no subcircuit $device in models_fet.spice"
    }
    set start [lindex $place 0]
    if {![regexp -indices -start $start "\\.ends\\s+$device\\M" $models end]} {
        error "the subcircuit $device in models_fet.spice has no end"
    }
    return [string range $models $start [lindex $end 1]]
}

# Evaluates a card's parameter expression with AGAUSS(...) as z.  Card
# parameters are expanded where they are used.  The kit's other sw_*
# switches are the corner's shifts, and they are taken as 0 because no card
# multiplies the draw by them.
proc card_value {expression scope z {depth 0}} {
    if {$depth > 8} {
        error "card_value: the parameters of $expression refer to each other"
    }
    set text [regsub -all -nocase {agauss\([^)]*\)} [string trim $expression "{}' "] " $z "]
    set tokens {[A-Za-z_]\w*\(?|(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?}
    set result ""
    set start 0
    foreach place [regexp -all -inline -indices $tokens $text] {
        lassign $place first last
        set token [string range $text $first $last]
        append result [string range $text $start [expr {$first - 1}]]
        set start [expr {$last + 1}]
        if {[string index $token end] eq "("} {
            set function [string tolower [string range $token 0 end-1]]
            if {$function ni {sqrt abs min max exp}} {
                error "card_value: unknown function $function in $expression"
            }
            append result $function (
        } elseif {[string is double -strict $token]} {
            append result [expr {double($token)}]
        } elseif {[dict exists $scope $token]} {
            append result ( [card_value [dict get $scope $token] $scope $z [expr {$depth + 1}]] )
        } elseif {[string match sw_* $token]} {
            append result 0.0
        } else {
            error "card_value: unknown parameter $token in $expression"
        }
    }
    append result [string range $text $start end]
    return [expr $result]
}

# Sigma of one instance's threshold in V: the change of the card's delvto
# when its mismatch draw goes from 0 to 1, with the card's own geometry
# terms and mult 1, as each finger is its own instance.
proc finger_vth_sigma {global models device w l} {
    set card [fet_card $models $device]
    set head [string first "\n.model" $card]
    if {$head < 0} {
        error "the subcircuit $device in models_fet.spice has no model"
    }

    # lines before the models, comments dropped, continuations joined
    set lines {}
    foreach line [split [string range $card 0 $head] "\n"] {
        if {[regexp {^\s*(\*|$)} $line]} {
            continue
        }
        if {[string index $line 0] eq "+" && [llength $lines]} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }

    set scope [dict create w $w l $l mult 1 mismatch_factor 1 MC_MM_SWITCH 1 sw_mm_vth0_$device [vth_switch $global $device]]
    set delvto ""
    foreach line $lines {
        foreach {- name value} [regexp -all -inline {(\w+)\s*=\s*(\{[^\}]*\}|'[^']*'|\S+)} $line] {
            if {[string match -nocase .param* $line] && ![dict exists $scope $name]} {
                dict set scope $name $value
            } elseif {[string match -nocase m* $line] && $name eq "delvto"} {
                set delvto $value
            }
        }
    }
    if {$delvto eq ""} {
        error "the subcircuit $device in models_fet.spice sets no delvto"
    }
    set sigma [expr {[card_value $delvto $scope 1] - [card_value $delvto $scope 0]}]
    if {!($sigma > 0)} {
        error "the delvto of $device in models_fet.spice carries no mismatch draw"
    }
    return $sigma
}

proc kit_finger_sigma {device w l} {
    return [finger_vth_sigma [kit_global] [kit_fets] $device $w $l]
}

# instance names, device, w and l of a letter's instances in a schematic
proc letter_fingers {netlist letter} {
    set fingers {}
    foreach {- name device w l} [regexp -all -inline -line "^(X${letter}_\\d+_\\d+) \\S+ \\S+ \\S+ \\S+ (\\S+) w=(\\S+) l=(\\S+)\\s*\$" $netlist] {
        if {![string is double -strict $w] || ![string is double -strict $l]} {
            error "$name has no numeric size: w=$w l=$l"
        }
        lappend fingers [list $name $device $w $l]
    }
    if {![llength $fingers]} {
        error "no instance of letter $letter in the schematic"
    }
    if {[llength [lsort -unique [lmap finger $fingers {lrange $finger 1 end}]]] != 1} {
        error "the instances of letter $letter differ in device or size"
    }
    return $fingers
}

# the bench deck run on the schematic at tt, 27 C, printing gm/Id of a letter's first instance
proc gm_id_deck {bench letter} {
    set netlist [read_text tests/cases/$bench.spice]
    lassign [lindex [letter_fingers $netlist $letter] 0] name device
    set finger [string tolower "m.xdut.$name.m$device"]
    set library [kit_library]
    set lines [split [read_text benches/prims/$bench.sp] "\n"]
    set deck "[lindex $lines 0]\n.lib $library tt\n.temp 27\n.param vdd=1.8\n$netlist\n"
    set probe "let gm_id = @$finger\[gm\] / @$finger\[id\]\nprint gm_id\n.endc"
    return [append deck [string map [list .endc $probe] [join [lrange $lines 1 end] "\n"]]]
}

# the upper limit of a row, as signoff prints it beside the row's figure
proc row_max {output row} {
    if {![regexp "row $row, \[^\\n\]*\\((?:at least \[^,)\]*, )?at most (\[0-9.eE+-\]+)\\)" $output -> limit]
            || ![string is double -strict $limit]} {
        error "no upper limit of row $row in the output: $output"
    }
    return $limit
}

# "" when a hand sigma lies within a row's upper limit, else the miss
proc hand_sigma_margin {hand limit} {
    foreach value [list $hand $limit] {
        if {![string is double -strict $value]} {
            error "hand_sigma_margin: '$value' is no number"
        }
    }
    if {$hand <= $limit} {
        return ""
    }
    return "hand sigma $hand % is past the row's limit of $limit %"
}

# gm/Id at the bench's operating point.  The first call runs every case's
# reference letter side by side, as each run spends about 5 s loading the
# kit's library.
proc direct_gm_id {bench letter} {
    if {![dict exists $::gm_ids $bench,$letter]} {
        set decks [dict create]
        foreach pair [list {*}$::match_references [list $bench $letter]] {
            lassign $pair case reference
            dict set decks ${case}_$reference [gm_id_deck $case $reference]
        }
        dict for {name output} [run_ngspice_all $::match_folder $decks] {
            set value [printed_figure $output gm_id $name]
            regexp {^(.*)_([A-Z])$} $name -> case reference
            dict set ::gm_ids $case,$reference $value
        }
    }
    return [dict get $::gm_ids $bench,$letter]
}
set gm_ids [dict create]

# Hand sigma of a ratio error in percent, with its terms.  Each instance
# draws its own threshold, so a letter of n instances averages n draws.
proc hand_ratio_sigma {bench reference output} {
    set netlist [read_text tests/cases/$bench.spice]
    set reference_fingers [letter_fingers $netlist $reference]
    set output_fingers [letter_fingers $netlist $output]
    lassign [lindex $reference_fingers 0] - device w l
    if {[lrange [lindex $output_fingers 0] 1 end] ne [list $device $w $l]} {
        error "letters $reference and $output of $bench differ in device or size"
    }
    set finger_sigma [kit_finger_sigma $device $w $l]
    set gm_id [direct_gm_id $bench $reference]
    set count_in [llength $reference_fingers]
    set count_out [llength $output_fingers]
    return [dict create \
        sigma_pct [expr {100 * $gm_id * $finger_sigma * sqrt(1.0 / $count_in + 1.0 / $count_out)}] \
        switch [vth_switch [kit_global] $device] finger_sigma $finger_sigma gm_id $gm_id \
        area_in [expr {$count_in * $w * $l}] area_out [expr {$count_out * $w * $l}]]
}

set mirror_devices {
    sky130_fd_pr__nfet_01v8 sky130_fd_pr__nfet_01v8_lvt sky130_fd_pr__pfet_01v8 sky130_fd_pr__pfet_01v8_lvt
}

test mirror-kit-1 {the kit's threshold mismatch of the four mirror devices, in mV um} -body {
    lmap device $mirror_devices {format %.4g [expr {1000 * [vth_switch [kit_global] $device]}]}
} -result {3.356 5.456 5.856 10.89}

test mirror-kit-2 {the nfet_01v8 card scales its draw by its geometry terms, to 1.3085 mV for one W2 L4 instance} -body {
    format %.4f [expr {1000 * [kit_finger_sigma sky130_fd_pr__nfet_01v8 2 4]}]
} -result 1.3085

test mirror-kit-3 {the other three cards add the draw alone, so sigma times sqrt(w l) is the switch} -body {
    lmap {device w l} {sky130_fd_pr__nfet_01v8_lvt 2 4 sky130_fd_pr__pfet_01v8 2 4 sky130_fd_pr__pfet_01v8_lvt 4 8} {
        format %.4f [expr {[kit_finger_sigma $device $w $l] * sqrt($w * $l) / [vth_switch [kit_global] $device]}]
    }
} -result {1.0000 1.0000 1.0000}

test mirror-kit-4 {a device the kit does not name is an error} -body {
    vth_switch [kit_global] nokit
} -returnCodes error -result {no sw_mm_vth0_nokit in models_global.spice}

test mirror-kit-5 {a garbled switch value is an error} -body {
    vth_switch "+ sw_mm_vth0_sky130_fd_pr__nfet_01v8 = 3.3x6e-03 ;  Nmos VT\n" sky130_fd_pr__nfet_01v8
} -returnCodes error -result {sw_mm_vth0_sky130_fd_pr__nfet_01v8 in models_global.spice is not a positive number: 3.3x6e-03}

test mirror-card-1 {a device with no card is an error} -body {
    finger_vth_sigma [kit_global] [kit_fets] nokit 2 4
} -returnCodes error -result {no subcircuit nokit in models_fet.spice}

test mirror-card-2 {a card whose delvto has no mismatch draw is an error} -body {
    finger_vth_sigma "+ sw_mm_vth0_nokit = 1e-3\n" ".subckt nokit d g s b mult=1
.param l = 1 w = 1
Mnokit d g s b nokit_model l = {l} w = {w}
+ delvto = {sw_vth0_nokit*(0.01*8/l+0.99)}
.model nokit_model.1 nmos
.ends nokit
" nokit 2 4
} -returnCodes error -result {the delvto of nokit in models_fet.spice carries no mismatch draw}

test mirror-card-3 {a card whose delvto names an unknown parameter is an error} -body {
    finger_vth_sigma "+ sw_mm_vth0_nokit = 1e-3\n" ".subckt nokit d g s b mult=1
.param l = 1 w = 1
Mnokit d g s b nokit_model l = {l} w = {w}
+ delvto = {sw_mm_vth0_nokit*AGAUSS(0,1.0,1)*nokit_scale/sqrt(l*w*mult)}
.model nokit_model.1 nmos
.ends nokit
" nokit 2 4
} -returnCodes error -match glob -result {card_value: unknown parameter nokit_scale in *}

test mirror-netlist-1 {a letter missing from the schematic is an error} -body {
    letter_fingers [read_text tests/cases/mirror_nmos_id.spice] E
} -returnCodes error -result {no instance of letter E in the schematic}

test mirror-netlist-2 {an instance with a garbled size is an error} -body {
    letter_fingers "XA_0_0 DA DA S B sky130_fd_pr__nfet_01v8 w=2x l=4\n" A
} -returnCodes error -result {XA_0_0 has no numeric size: w=2x l=4}

test mirror-netlist-3 {a case with no schematic is an error} -body {
    hand_ratio_sigma nokit A B
} -returnCodes error -match glob -result {couldn't open "tests/cases/nokit.spice"*}

test mirror-figure-1 {a bench output with no ratio error is an error} -body {
    nominal_figure "mirror_two_gates tt: source_err_pct=0" mirror_two_gates ratio_err_pct
} -returnCodes error -match glob -result {no ratio_err_pct in the output of mirror_two_gates*}

test mirror-figure-2 {a mismatch line without the figure's sigma is an error} -body {
    sigma_figure "mirror_1to4 tt mismatch: ratio_err_pct=-4.7375..3.0368" mirror_1to4 ratio_err_pct
} -returnCodes error -match glob -result {no mismatch sigma of ratio_err_pct*}

test mirror-figure-4 {a row that signoff did not print is an error} -body {
    row_max "row mirror_1to4_ratio, met on the schematic: 8.3e-10 % (at least -0.5, at most 0.5) at tt" mirror_1to4_sigma
} -returnCodes error -match glob -result {no upper limit of row mirror_1to4_sigma*}

test mirror-figure-5 {a row printed without its upper limit is an error} -body {
    row_max "row mirror_1to4_sigma, met on the schematic: 1.94 % (at most two) at tt" mirror_1to4_sigma
} -returnCodes error -match glob -result {no upper limit of row mirror_1to4_sigma*}

test mirror-figure-6 {the upper limit of a row with two limits} -body {
    row_max "row mirror_1to4_ratio, met on the schematic: 8.3e-10 % (at least -0.5, at most 0.5) at tt" mirror_1to4_ratio
} -result 0.5

test mirror-margin-1 {a hand sigma just past the limit is a miss} -body {
    hand_sigma_margin 2.0001 2
} -result {hand sigma 2.0001 % is past the row's limit of 2 %}

test mirror-margin-2 {a hand sigma at or just under the limit is within it} -body {
    list [hand_sigma_margin 2.0 2] [hand_sigma_margin 1.9999 2]
} -result {{} {}}

test mirror-margin-3 {a hand sigma that is no number is an error} -body {
    hand_sigma_margin 2.1x 2
} -returnCodes error -result {hand_sigma_margin: '2.1x' is no number}

test mirror-figure-3 {a bench that signoff does not know is an error} -body {
    bench_output nokit_mirror 0
} -returnCodes error -match glob -result {signoff sim nokit_mirror failed*}

# Identical instances at equal drain voltages leave no systematic error, so
# anything past 0.01 % is the bench or the schematic, not the devices.
# 20 samples give a sigma with a standard error of about 16 %, so the band
# 0.7 to 1.4, about 2.2 standard errors either way in log, passes a good
# estimate and refuses a factor of 2.
set match_cases {
    mirror_nmos_id   ratio_err_pct  A B mirror_nmos_id_sigma
    mirror_pmos_cc   ratio_err_pct  A B mirror_pmos_cc_sigma
    mirror_1to4      ratio_err_pct  A B mirror_1to4_sigma
    mirror_two_gates ratio_err_pct  E F mirror_two_gates_sigma
    mirror_two_gates source_err_pct A B mirror_two_gates_sources_sigma
}
set match_references [lsort -unique [lmap {bench - reference - -} $match_cases {list $bench $reference}]]

foreach {bench figure reference output row} $match_cases {
    test mirror-nominal-$bench-$figure "$bench: $figure at tt is within 0.01 % of zero" -body {
        set nominal [nominal_figure [bench_output $bench 20] $bench $figure]
        expr {abs($nominal) < 0.01 ? "near zero" : "$nominal %"}
    } -result {near zero}

    test mirror-sigma-$bench-$figure "$bench: the sigma of $figure over 20 samples lies within 0.7 to 1.4 of the hand value" -body {
        set simulated [sigma_figure [bench_output $bench 20] $bench $figure]
        set hand [hand_ratio_sigma $bench $reference $output]
        puts [format "mirror_match.test: %s %s sigma = %s %% simulated, %.3f %% by hand (Avt %.3f mV um, %.3f mV an instance, %s %g um2 and %s %g um2, gm/Id %.2f /V)" \
            $bench $figure $simulated [dict get $hand sigma_pct] [expr {1000 * [dict get $hand switch]}] \
            [expr {1000 * [dict get $hand finger_sigma]}] $reference [dict get $hand area_in] \
            $output [dict get $hand area_out] [dict get $hand gm_id]]
        set ratio [expr {$simulated / [dict get $hand sigma_pct]}]
        expr {$ratio > 0.7 && $ratio < 1.4 ? "within" : "$simulated against [dict get $hand sigma_pct]"}
    } -result within
}

# The hand sigma is the expected sigma, so a row whose limit it passes is
# met only by the draw of its fixed samples, and more samples would miss it.
foreach {bench figure reference output row} $match_cases {
    set script [list apply {{bench reference output row} {
        set hand [format %.3f [dict get [hand_ratio_sigma $bench $reference $output] sigma_pct]]
        return [hand_sigma_margin $hand [row_max [bench_output $bench 20] $row]]
    }} $bench $reference $output $row]
    set description "$bench: the hand sigma of $figure lies within the limit of $row"
    if {$row eq "mirror_1to4_sigma"} {
        listed_miss mirror-margin-$row $description $script
    } else {
        test mirror-margin-$row $description -body $script -result {}
    }
}
