#!/usr/bin/env tclsh
# Hand analysis and sizing of nanoref. One ngspice run per corner reads the
# models that signoff loads (PNP emitter voltages, the resistor's sheet value,
# ACM constants of each MOS geometry, the MIM capacitance), the ACM equations
# size the core, the clamp and the bias generator on them, and a second run per
# corner takes the sized core's own operating points for nodesets and the
# state check. Every budget is printed with its margin at every corner, the
# sizing dict is written to blocks/nanoref/sizing.tcl, and the exit status is
# non-zero when any budget does not close.

source [file join [file dirname [file normalize [info script]]] acm.tcl]

namespace eval sizing {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # design choices, in um, A, V and F
    variable choices {
        pnp          {device sky130_fd_pr__pnp_05v5_W3p40L3p40 q1 1 q2 8}
        resistor     {device sky130_fd_pr__res_xhigh_po_0p35 w 0.35 grid 0.01}
        ptat_current 52e-9
        vr_target    0.35
        unit         {device sky130_fd_pr__pfet_01v8_lvt w 4.8 l 20 bottom 5 top 1}
        source_units 5
        load_units   1
        input        {device sky130_fd_pr__nfet_01v8_lvt w 8 l 6.25 fingers 24}
        tail         {device sky130_fd_pr__nfet_01v8 w 4 l 8}
        scm          {device sky130_fd_pr__nfet_01v8 w 0.5 l 20 bottom 3 top 2}
        vfcm         {device sky130_fd_pr__nfet_01v8 w 8 l 8 fingers8 5 fingers9 1}
        mirror       {n 1 j 4 output 3}
        pg_cap       {device sky130_fd_pr__cap_mim_m3_1 w 30 l 30 units 1}
        filter       {cf_units 12 cap_w 30 cap_l 30 tau_min 3.2e-3 tau_margin 1.30}
        startup_allowance 50e-9
        stress_shift 0.25
    }

    # stress_shift: the rise of the bias generator's current with the
    # layout-dependent stress that sign-off cannot see, which the supply and
    # tail-headroom budgets at 125 C carry. Design review case 10.5 found
    # +24 % in a self-cascode sources' unit at 10 nA with its middle node
    # held; the stress study (make stress, run S1) found -4 % for the
    # scm_nmos pair and +41 to +72 % for scm_pmos at a fixed middle node. The
    # reference's SCM is an NMOS pair of series gates that is not drawn yet,
    # so the budgets carry the review's rise, rounded to 25 %.

    # the plan's budgets
    variable limits {
        supply_ua        1.0
        mismatch_pct     1.0
        noise_uvrms      100.0
        tc_ppm           100.0
        line_pct_per_v   0.5
        psrr_db          -40.0
        tail_margin      0.050
        vsg_load_min     0.300
        vdd_min          1.4
    }

    # silicon's drift of the resistor body, which the combined library drops
    variable drift {tc1 -1.47e-3 tc2 2.7e-6 tnom 25}

    variable temperatures {}
    for {set t -40} {$t <= 125} {incr t 5} {
        lappend temperatures $t
    }
    variable kit [file join $::env(PDK_ROOT) sky130A libs.tech combined]
}

# Corners

# Reads the [[corner]] tables of a limits file.
proc sizing::read_corners {path} {
    if {![file readable $path]} {
        error "no limits file $path"
    }
    set handle [open $path]
    set lines [split [read $handle] \n]
    close $handle

    set corners {}
    set current {}
    set inside 0
    foreach line $lines {
        set line [string trim $line]
        if {[string match {\[*} $line]} {
            if {$inside} {
                lappend corners [finish_corner $current]
            }
            set inside [expr {$line eq {[[corner]]}}]
            set current {}
            continue
        }
        if {!$inside || $line eq "" || [string match #* $line]} {
            continue
        }
        if {![regexp {^(\w+)\s*=\s*"?([^"]*)"?$} $line -> key value]} {
            error "unparsed line in $path: $line"
        }
        dict set current $key $value
    }
    if {$inside} {
        lappend corners [finish_corner $current]
    }
    if {![llength $corners]} {
        error "no corner in $path"
    }
    return $corners
}

proc sizing::finish_corner {corner} {
    foreach key {name process vdd temp} {
        if {![dict exists $corner $key]} {
            error "a corner without $key: $corner"
        }
    }
    if {[dict get $corner process] ni {tt ss ff sf fs}} {
        error "corner [dict get $corner name]: unknown process '[dict get $corner process]'"
    }
    foreach key {vdd temp} {
        if {![finite [dict get $corner $key]]} {
            error "corner [dict get $corner name]: $key is not a number"
        }
    }
    foreach key {res cap} {
        if {![dict exists $corner $key]} {
            dict set corner $key typical
        }
        if {[dict get $corner $key] ni {typical high low}} {
            error "corner [dict get $corner name]: unknown $key '[dict get $corner $key]'"
        }
    }
    return $corner
}

# The model files of one corner, in the order signoff's header loads them.
proc sizing::model_header {corner {mismatch 0}} {
    variable kit
    set process [dict get $corner process]
    set res [dict get $corner res]
    set cap [dict get $corner cap]
    set res_file [expr {$res eq "typical" ? "nom" : $res}]
    set cap_file [expr {$cap eq "typical" ? "nom" : $cap}]
    set lines [list \
        ".param MC_MM_SWITCH=$mismatch" ".param MC_PR_SWITCH=0" ".param corner_factor=1" \
        ".param process_mc_factor=1" ".param mismatch_factor=1"]
    foreach file [list parameters_fet_$process parameters_res_$res_file parameters_cap_$cap_file \
                      models_global models_fet models_bjt models_diodes models_resistors models_capacitors] {
        lappend lines ".include $kit/continuous/$file.spice"
    }
    lappend lines ".include $kit/corners/$process.spice" \
        ".include $kit/corners/$process/specialized_cells.spice" \
        ".include $kit/rescap/res_${res}__cap_${cap}.spice" \
        ".include $kit/rescap/res_${res}__cap_${cap}__lin.spice" \
        ".option seed=1"
    return [join $lines \n]
}

# Runs

# Runs decks side by side, at most as many as the machine has cores, each in
# its own folder with one thread. Returns each deck's output by name.
proc sizing::run_decks {folder decks} {
    set width [expr {max(1, [cores])}]
    set names [dict keys $decks]
    set outputs [dict create]
    while {[llength $names]} {
        set batch [lrange $names 0 $width-1]
        set names [lrange $names $width end]
        set channels [dict create]
        foreach name $batch {
            set run [file join $folder $name]
            file delete -force $run
            file mkdir $run
            write_file [file join $run .spiceinit] "set num_threads=1\nset ngbehavior=hsa"
            write_file [file join $run run.sp] [dict get $decks $name]
            set here [pwd]
            cd $run
            set code [catch {open "|ngspice -b run.sp 2>@1"} channel]
            cd $here
            if {$code} {
                error "ngspice could not start: $channel"
            }
            dict set channels $name $channel
        }
        set failed ""
        dict for {name channel} $channels {
            set output [read $channel]
            if {[catch {close $channel}] && $failed eq ""} {
                set failed "ngspice failed on $name (see [file join $folder $name])"
            }
            if {[regexp -line {^.*(Error|Fatal|error:).*$} $output line] && $failed eq ""} {
                set failed "ngspice reported an error on $name: $line"
            }
            dict set outputs $name $output
        }
        if {$failed ne ""} {
            error $failed
        }
    }
    return $outputs
}

proc sizing::finite {value} {
    return [expr {[string is double -strict $value] && ![catch {expr {abs($value) < Inf}} ok] && $ok}]
}

proc sizing::cores {} {
    if {[catch {exec nproc} count] || ![string is integer -strict $count]} {
        return 1
    }
    return $count
}

proc sizing::write_file {path text} {
    set handle [open $path w]
    puts $handle $text
    close $handle
}

proc sizing::read_file {path} {
    if {![file readable $path]} {
        error "no file $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# Reads a table that ngspice's wrdata wrote with wr_vecnames and
# wr_singlescale: a header of names, then rows of numbers.
proc sizing::read_table {path} {
    set lines [split [string trim [read_file $path]] \n]
    if {[llength $lines] < 2} {
        error "$path holds no rows"
    }
    set names [lindex $lines 0]
    set columns [dict create]
    foreach name $names {
        dict set columns $name {}
    }
    foreach line [lrange $lines 1 end] {
        if {[llength $line] != [llength $names]} {
            error "$path: a row of [llength $line] values under [llength $names] names: $line"
        }
        foreach name $names value $line {
            if {![finite $value]} {
                error "$path: '$value' under $name is not a number"
            }
            dict lappend columns $name $value
        }
    }
    return $columns
}

# The figures a deck echoed as "TAG name value name value ...".
proc sizing::read_echo {output tag} {
    set found [regexp -all -inline -line "^$tag (.*)\$" $output]
    if {![llength $found]} {
        error "no $tag line in the ngspice output"
    }
    set figures {}
    foreach {whole body} $found {
        if {[llength $body] % 2} {
            error "a garbled $tag line: $whole"
        }
        foreach {name value} $body {
            if {![finite $value]} {
                error "a $tag line with '$value' for $name"
            }
        }
        lappend figures $body
    }
    return $figures
}

# Characterisation of the models

# Test structures of one corner, each biased on its own: the PNP unit and the
# eight-unit side at the design's PTAT current, a resistor strip and the MIM
# capacitor, and a gate sweep of each MOS geometry at -40, 27 and 125 C.
proc sizing::characterisation_deck {corner folder} {
    variable choices
    set pnp [dict get $choices pnp device]
    set resistor [dict get $choices resistor device]
    set current [dict get $choices ptat_current]
    set unit [dict get $choices unit]
    set input [dict get $choices input]
    set tail [dict get $choices tail]
    set scm [dict get $choices scm]
    set filter [dict get $choices filter]

    set deck [list "* nanoref sizing: models at [dict get $corner name]" [model_header $corner] \
        ".temp 27" \
        "Xq1 0 0 e1 $pnp" "I1 0 e1 $current" \
        "Xq1d 0 0 e1d $pnp" "I1d 0 e1d [expr {2 * $current}]"]
    for {set k 0} {$k < 8} {incr k} {
        lappend deck "Xq2_$k 0 0 e2 $pnp"
    }
    lappend deck "I2 0 e2 $current" \
        "Xr rt 0 0 $resistor l=100" "Vr rt 0 0.05" \
        "Xc ct 0 sky130_fd_pr__cap_mim_m3_1 w=[dict get $filter cap_w] l=[dict get $filter cap_l]" \
        "Vc ct 0 dc 0 ac 1" \
        "Vg g 0 0" "Vdd dd 0 1.8" "Egp gp 0 dd g 1" \
        "Vdp dp 0 0.9" "Vdn dn 0 0.9" \
        "Xpu dp gp dd dd [dict get $unit device] w=[dict get $unit w] l=[dict get $unit l]" \
        "Xni dni g 0 0 [dict get $input device] w=[dict get $input w] l=[dict get $input l]" "Vni dn dni 0" \
        "Xnt dnt g 0 0 [dict get $tail device] w=[dict get $tail w] l=[dict get $tail l]" "Vnt dn dnt 0" \
        "Xns dns g 0 0 [dict get $scm device] w=[dict get $scm w] l=[dict get $scm l]" "Vns dn dns 0" \
        ".control" "set wr_singlescale" "set wr_vecnames" \
        "dc temp -40 125 5" \
        "wrdata $folder/pnp v(e1) v(e1d) v(e2) i(vr)" \
        "foreach t -40 27 125" "option temp=\$t" \
        "dc vg 0 1.5 0.0025" \
        "let unit = abs(i(vdp))" "let input = abs(i(vni))" "let tail = abs(i(vnt))" "let scm = abs(i(vns))" \
        "wrdata $folder/mos_t\$t unit input tail scm" "end" \
        "option temp=[dict get $corner temp]" \
        "ac lin 1 1k 1k" \
        "let cmim = mag(i(vc)) / (2 * 3.14159265358979 * 1000)" \
        "echo \"CAP cmim \$&cmim\"" \
        ".endc" ".end"
    return [join $deck \n]
}

# Reads one corner's characterisation back.
proc sizing::read_characterisation {folder output} {
    set pnp [read_table [file join $folder pnp]]
    set data [dict create temps [dict get $pnp temp-sweep] \
        veb1 [dict get $pnp v(e1)] veb1_double [dict get $pnp v(e1d)] veb8 [dict get $pnp v(e2)]]
    set ohms {}
    foreach current [dict get $pnp i(vr)] {
        lappend ohms [expr {-0.05 / $current / 100.0}]
    }
    dict set data ohm_per_um $ohms

    foreach t {-40 27 125} {
        set mos [read_table [file join $folder mos_t$t]]
        set vg [dict get $mos v-sweep]
        foreach device {unit input tail scm} {
            dict set data acm $t $device [acm_constants $vg [dict get $mos $device] $t]
        }
    }
    dict set data cmim [dict get [lindex [read_echo $output CAP] 0] cmim]
    return $data
}

# ACM constants of one geometry from its saturated gate sweep: the slope
# factor n from the weak-inversion peak of gm/I, the specific current from
# the point where gm n phi_t / I is one half (i_f = 8), and VT0 where the
# current is three times the specific current (F(3) = 0, eq. A.12).
proc sizing::acm_constants {vg current celsius} {
    set phi [acm::phi_t $celsius]
    set points [llength $vg]
    if {$points < 10 || $points != [llength $current]} {
        error "a gate sweep of $points points against [llength $current] currents"
    }
    set best 0
    set efficiency {}
    for {set k 1} {$k < $points - 1} {incr k} {
        set low [lindex $current $k-1]
        set high [lindex $current $k+1]
        set here [lindex $current $k]
        if {$low <= 0 || $high <= 0 || $here <= 0} {
            lappend efficiency 0
            continue
        }
        set value [expr {log($high / $low) / ([lindex $vg $k+1] - [lindex $vg $k-1])}]
        lappend efficiency $value

        # below 1 pA leakage flattens the curve
        if {$here > 1e-12 && $value > $best} {
            set best $value
        }
    }
    if {$best <= 0} {
        error "no weak-inversion region in the gate sweep"
    }
    set slope [expr {1.0 / ($phi * $best)}]

    set is ""
    for {set k 1} {$k < $points - 2} {incr k} {
        set here [lindex $efficiency $k-1]
        set next [lindex $efficiency $k]
        set peak_passed [expr {[lindex $current $k] > 1e-12 && $here >= 0.5 * $best && $next < 0.5 * $best}]
        if {$peak_passed} {
            set fraction [expr {($here - 0.5 * $best) / ($here - $next)}]
            set at [expr {[lindex $current $k] * pow([lindex $current $k+1] / [lindex $current $k], $fraction)}]
            set is [expr {$at / 8.0}]
            break
        }
    }
    if {$is eq ""} {
        error "the gate sweep never reaches i_f = 8"
    }
    set vt0 [interpolate_log $current $vg [expr {3.0 * $is}]]
    return [dict create n $slope is $is vt0 $vt0]
}

# x at which the rising list ys reaches y, interpolating in log(y).
proc sizing::interpolate_log {ys xs y} {
    for {set k 1} {$k < [llength $ys]} {incr k} {
        set low [lindex $ys $k-1]
        set high [lindex $ys $k]
        if {$low > 0 && $low <= $y && $high >= $y} {
            set fraction [expr {log($y / $low) / log($high / $low)}]
            return [expr {[lindex $xs $k-1] + $fraction * ([lindex $xs $k] - [lindex $xs $k-1])}]
        }
    }
    error "the sweep never reaches $y"
}

# Value of a quantity at celsius, linear between the tabulated temperatures.
proc sizing::at_temperature {data key celsius} {
    set temps [dict get $data temps]
    set values [dict get $data $key]
    for {set k 1} {$k < [llength $temps]} {incr k} {
        set low [lindex $temps $k-1]
        set high [lindex $temps $k]
        if {$celsius >= $low && $celsius <= $high} {
            set fraction [expr {($celsius - $low) / double($high - $low)}]
            return [expr {[lindex $values $k-1] + $fraction * ([lindex $values $k] - [lindex $values $k-1])}]
        }
    }
    error "$celsius C lies outside the characterised range"
}

# ACM constants at a temperature between the three characterised ones.
proc sizing::acm_at {data device celsius} {
    if {$celsius < -40 || $celsius > 125} {
        error "$celsius C lies outside -40 to 125 C"
    }
    set pair [expr {$celsius <= 27 ? {-40 27} : {27 125}}]
    lassign $pair low high
    set fraction [expr {($celsius - $low) / double($high - $low)}]
    set result {}
    foreach key {n is vt0} {
        set a [dict get $data acm $low $device $key]
        set b [dict get $data acm $high $device $key]
        if {$key eq "is"} {
            dict set result $key [expr {$a * pow($b / $a, $fraction)}]
        } else {
            dict set result $key [expr {$a + $fraction * ($b - $a)}]
        }
    }
    return $result
}

# The core by hand

# Resistance of a strip of length um at a temperature, with or without the
# silicon drift that the combined library drops.
proc sizing::strip {data length celsius {with_drift 0}} {
    variable drift
    set ohms [expr {[at_temperature $data ohm_per_um $celsius] * $length}]
    if {$with_drift} {
        set dt [expr {$celsius - [dict get $drift tnom]}]
        set ohms [expr {$ohms * (1 + [dict get $drift tc1] * $dt + [dict get $drift tc2] * $dt * $dt)}]
    }
    return $ohms
}

# The emission coefficient of the unit from its emitter voltage at one and
# two times the design current.
proc sizing::emission {data celsius} {
    set step [expr {[at_temperature $data veb1_double $celsius] - [at_temperature $data veb1 $celsius]}]
    return [expr {$step / ([acm::phi_t $celsius] * log(2.0))}]
}

# The core at one temperature with ideal mirrors: equal branch currents I,
# NB = NA + offset, Q1 on NA with I_Q1 = I - NA / R2, the eight units on E2
# with I_Q2 = I - NB / R2, and R1 with a series voltage carrying I_Q2 from NB
# to E2. Currents drawn from NA and NB (a resistor's noise) come out of
# I_Q1 and I_Q2. Without any of these both sides carry I_Q = dVBE / R1, and
# VR = I R3.
proc sizing::core_point {data lengths celsius {with_drift 0} {offset 0.0} {series 0.0} {from_na 0.0} {from_nb 0.0}} {
    variable choices
    set reference [dict get $choices ptat_current]
    lassign $lengths l1 l2 l3
    set r1 [strip $data $l1 $celsius $with_drift]
    set r2 [strip $data $l2 $celsius $with_drift]
    set r3 [strip $data $l3 $celsius $with_drift]
    set veb1 [at_temperature $data veb1 $celsius]
    set veb8 [at_temperature $data veb8 $celsius]
    set dvbe [expr {$veb1 - $veb8}]
    set slope [expr {[emission $data $celsius] * [acm::phi_t $celsius]}]

    # Newton on I_Q1 for the R1 equation
    set iq1 [expr {max(($dvbe + $offset + $series) / $r1, 1e-12)}]
    for {set k 0} {$k < 50} {incr k} {
        set na [expr {$veb1 + $slope * log($iq1 / $reference)}]
        set iq2 [expr {$iq1 - $offset / $r2 + $from_na - $from_nb}]
        if {$iq2 <= 0} {
            error "no core solution with an offset of $offset V at $celsius C"
        }
        set residual [expr {$na + $offset + $series - $veb8 - $slope * log($iq2 / $reference) - $iq2 * $r1}]
        set derivative [expr {$slope / $iq1 - $slope / $iq2 - $r1}]
        set step [expr {$residual / $derivative}]
        set iq1 [expr {max($iq1 - $step, 0.5 * $iq1)}]
        if {abs($step) < 1e-9 * $iq1} {
            break
        }
    }
    set na [expr {$veb1 + $slope * log($iq1 / $reference)}]
    set iq2 [expr {$iq1 - $offset / $r2 + $from_na - $from_nb}]
    set branch [expr {$iq1 + $na / $r2 + $from_na}]
    return [dict create dvbe $dvbe iq $iq1 iq2 $iq2 na $na branch $branch vr [expr {$branch * $r3}] \
        r1 $r1 r2 $r2 r3 $r3 e2 [expr {$na + $offset + $series - $iq2 * $r1}]]
}

# Box-method TC of VR from -40 to 125 C in ppm/C.
proc sizing::box_tc {data lengths {with_drift 0}} {
    variable temperatures
    set values {}
    foreach t $temperatures {
        lappend values [dict get [core_point $data $lengths $t $with_drift] vr]
    }
    set reference [dict get [core_point $data $lengths 25 $with_drift] vr]
    return [expr {([tcl::mathfunc::max {*}$values] - [tcl::mathfunc::min {*}$values]) / ($reference * 165.0) * 1e6}]
}

# R1 from the PTAT current at 27 C, R2 / R1 by the least box TC on the
# typical models, R3 for the target output. Lengths are on the drawing grid.
proc sizing::size_resistors {data} {
    variable choices
    set grid [dict get $choices resistor grid]
    set dvbe [expr {[at_temperature $data veb1 27] - [at_temperature $data veb8 27]}]
    set l1 [snap [expr {$dvbe / [dict get $choices ptat_current] / [at_temperature $data ohm_per_um 27]}] $grid]

    # golden-section search of the ratio
    set low 5.0
    set high 20.0
    set golden [expr {(sqrt(5.0) - 1) / 2}]
    for {set k 0} {$k < 60} {incr k} {
        set a [expr {$high - $golden * ($high - $low)}]
        set b [expr {$low + $golden * ($high - $low)}]
        if {[box_tc $data [list $l1 [expr {$a * $l1}] 1.0]] < [box_tc $data [list $l1 [expr {$b * $l1}] 1.0]]} {
            set high $b
        } else {
            set low $a
        }
    }
    set l2 [snap [expr {($low + $high) / 2 * $l1}] $grid]
    set point [core_point $data [list $l1 $l2 1.0] 27]
    set l3 [snap [expr {[dict get $choices vr_target] / [dict get $point branch] / [at_temperature $data ohm_per_um 27]}] $grid]
    return [list $l1 $l2 $l3]
}

proc sizing::snap {value grid} {
    set places [expr {max(0, int(ceil(-log10($grid) - 1e-9)))}]
    return [format %.${places}f [expr {round($value / $grid) * $grid}]]
}

# The clamp, the sources and the bias generator by hand

# Operating point of every MOS group at one temperature and supply, from the
# ACM constants: inversion levels, gate voltages by eq. A.12, saturation
# voltages by eq. A.6, and the bias generator's current from the VFCM's
# Vx = phi_t ln(JK) (eq. 4.24) on the SCM's eq. 5.3.
proc sizing::hand_point {data lengths celsius vdd {stress 0}} {
    variable choices
    set phi [acm::phi_t $celsius]
    set core [core_point $data $lengths $celsius]
    set result $core

    # bias generator
    set scm [dict get $choices scm]
    set vfcm [dict get $choices vfcm]
    set mirror [dict get $choices mirror]
    set s_bottom [expr {[dict get $scm w] / ([dict get $scm l] * [dict get $scm bottom])}]
    set s_top [expr {[dict get $scm w] / ([dict get $scm l] * [dict get $scm top])}]
    set m [acm::scm_m $s_bottom $s_top [dict get $mirror n]]
    set k_ratio [expr {double([dict get $vfcm fingers8]) / [dict get $vfcm fingers9]}]
    set jk [expr {[dict get $mirror j] * $k_ratio}]
    set vx [acm::vfcm_vx [dict get $mirror j] $k_ratio $celsius]
    set if2 [acm::scm_if2 [expr {log($jk)}] $m]
    set scm_acm [acm_at $data scm $celsius]
    set is_top [expr {[dict get $scm_acm is] / [dict get $scm top]}]
    set reference [expr {$is_top * $if2 / [dict get $mirror n] * (1 + $stress)}]
    set tail [expr {[dict get $mirror output] * $reference}]
    set ns [expr {[dict get $scm_acm vt0] + [dict get $scm_acm n] * $phi * [acm::F [expr {$m * $if2}]]}]
    set bias_supply [expr {$reference * (1 + [dict get $mirror n] + [dict get $mirror j] + [dict get $mirror output])}]
    dict set result m $m
    dict set result jk $jk
    dict set result vx $vx
    dict set result if2 $if2
    dict set result reference $reference
    dict set result tail $tail
    dict set result ns $ns

    # sources and loads on one unit
    set unit [acm_at $data unit $celsius]
    set series [expr {[dict get $choices unit bottom] + [dict get $choices unit top]}]
    set is_unit [expr {[dict get $unit is] / $series}]
    set unit_current [expr {[dict get $core branch] / [dict get $choices source_units]}]
    set if_unit [expr {$unit_current / $is_unit}]
    set vsg [expr {[dict get $unit vt0] + [dict get $unit n] * $phi * [acm::F $if_unit]}]
    dict set result unit_current $unit_current
    dict set result if_unit $if_unit
    dict set result vsg $vsg
    dict set result pg [expr {$vdd - $vsg}]
    dict set result vdssat_unit [acm::vdssat $if_unit $celsius]
    dict set result vdssat_bias_unit [acm::vdssat [expr {$reference / $is_unit}] $celsius]

    # clamp input pair, its tail node, and the tail device
    set input [acm_at $data input $celsius]
    set is_input [expr {[dict get $input is] * [dict get $choices input fingers]}]
    set if_input [expr {$tail / 2.0 / $is_input}]
    set tail_node [expr {([dict get $core na] - [dict get $input vt0]) / [dict get $input n] - $phi * [acm::F $if_input]}]
    set tail_acm [acm_at $data tail $celsius]
    set if_tail [expr {$tail / [dict get $tail_acm is]}]
    dict set result if_input $if_input
    dict set result n_input [dict get $input n]
    dict set result tail_node $tail_node
    dict set result vdssat_input [acm::vdssat $if_input $celsius]
    dict set result if_tail $if_tail
    dict set result vdssat_tail [acm::vdssat $if_tail $celsius]

    dict set result supply [expr {3 * [dict get $core branch] + $tail + $bias_supply + [dict get $choices startup_allowance]}]
    return $result
}

# Gain from a clamp offset (NB above NA) to VR, by a 0.1 mV step of the
# core equations.
proc sizing::offset_gain {data lengths celsius} {
    set step 1e-4
    set high [dict get [core_point $data $lengths $celsius 0 $step] vr]
    set low [dict get [core_point $data $lengths $celsius 0 [expr {-$step}]] vr]
    return [expr {($high - $low) / (2 * $step)}]
}

# Gain from a voltage in the R1 loop (R1's own noise, a PNP's VEB error) to
# VR. It leaves NB on NA, so R2B's current does not move as it does under a
# clamp offset.
proc sizing::loop_gain {data lengths celsius} {
    set step 1e-4
    set high [dict get [core_point $data $lengths $celsius 0 0.0 $step] vr]
    set low [dict get [core_point $data $lengths $celsius 0 0.0 [expr {-$step}]] vr]
    return [expr {($high - $low) / (2 * $step)}]
}

# Gain from a current drawn from NA or NB (node na or nb) to VR, in V/A.
proc sizing::current_gain {data lengths celsius node} {
    set step 1e-11
    set args [expr {$node eq "na" ? [list $step 0.0] : [list 0.0 $step]}]
    set minus [expr {$node eq "na" ? [list -$step 0.0] : [list 0.0 -$step]}]
    set high [dict get [core_point $data $lengths $celsius 0 0.0 0.0 {*}$args] vr]
    set low [dict get [core_point $data $lengths $celsius 0 0.0 0.0 {*}$minus] vr]
    return [expr {($high - $low) / (2 * $step)}]
}

# Sensitivity of ln VR to ln R of each resistor, by steps of the core
# equations with one strip lengthened.
proc sizing::resistor_gains {data lengths celsius} {
    set base [dict get [core_point $data $lengths $celsius] vr]
    set gains {}
    foreach index {0 1 2} name {r1 r2 r3} {
        set longer [lreplace $lengths $index $index [expr {[lindex $lengths $index] * 1.001}]]
        set vr [dict get [core_point $data $longer $celsius] vr]
        dict set gains $name [expr {log($vr / $base) / log(1.001)}]
    }
    return $gains
}

# The sized core as a netlist

# One MOS instance of a device choice {device w l}.
proc sizing::mos_line {name drain gate source body part} {
    return "$name $drain $gate $source $body [dict get $part device] w=[dict get $part w] l=[dict get $part l]"
}

# A stack of fingers {device w l bottom top} in series from the source, the
# middle node m after the bottom ones, as a subcircuit d g s b.
proc sizing::series_subckt {name stack} {
    set lines [list ".subckt $name d g s b"]
    set count [expr {[dict get $stack bottom] + [dict get $stack top]}]
    set previous s
    for {set k 1} {$k <= $count} {incr k} {
        set next [expr {$k == $count ? "d" : ($k == [dict get $stack bottom] ? "m" : "n$k")}]
        lappend lines "X$k $next g $previous b [dict get $stack device] w=[dict get $stack w] l=[dict get $stack l]"
        set previous $next
    }
    lappend lines ".ends $name"
    return [join $lines \n]
}

# The sized topology without its resistors: the PNPs, the sources and the
# clamp, PG's capacitor to VDD, the bias generator and CF, from the device
# choices. Both the sizing's model and the block's schematic are typed from
# it. The nets dict names the supply and ground (vdd, gnd), the output
# (vref), Q1's emitter (q1e) and MNT's drain (taild), where the model puts
# its current probes; the sources' unit is the subcircuit nanoref_unit.
proc sizing::core_lines {devices nets} {
    dict with nets {}
    set pnp [dict get $devices pnp device]
    set lines [list "* core" "XQ1 $gnd $gnd $q1e $pnp"]
    for {set k 1} {$k <= [dict get $devices pnp q2]} {incr k} {
        lappend lines "XQ2_$k $gnd $gnd e2 $pnp"
    }

    # sources and the clamp
    foreach name {MPA MPB MPC} drain {na nb vr} {
        for {set k 1} {$k <= [dict get $devices source_units]} {incr k} {
            lappend lines "X${name}_$k $drain pg $vdd $vdd nanoref_unit"
        }
    }
    for {set k 1} {$k <= [dict get $devices load_units]} {incr k} {
        lappend lines "XMP1_$k d1 d1 $vdd $vdd nanoref_unit" "XMP2_$k pg d1 $vdd $vdd nanoref_unit"
    }
    set input [dict get $devices input]
    for {set k 1} {$k <= [dict get $input fingers]} {incr k} {
        lappend lines [mos_line XMN1_$k d1 nb tail $gnd $input] [mos_line XMN2_$k pg na tail $gnd $input]
    }
    set tail [dict get $devices tail]
    lappend lines [mos_line XMNT $taild nt $gnd $gnd $tail]
    set cap [dict get $devices pg_cap]
    for {set k 1} {$k <= [dict get $cap units]} {incr k} {
        lappend lines "XCPG_$k pg $vdd [dict get $cap device] w=[dict get $cap w] l=[dict get $cap l]"
    }

    # bias generator: self-cascode MB1 under MB2, VFCM pair MB8 and MB9,
    # PMOS mirror from MB4, tail mirror MB7
    lappend lines "* bias generator"
    set scm [dict get $devices scm]
    set bottom [dict get $scm bottom]
    set count [expr {$bottom + [dict get $scm top]}]
    set previous $gnd
    for {set k 1} {$k <= $count} {incr k} {
        set next [expr {$k == $count ? "ns" : ($k == $bottom ? "x" : "s$k")}]
        set name [expr {$k <= $bottom ? "XMB1_$k" : "XMB2_[expr {$k - $bottom}]"}]
        lappend lines [mos_line $name $next ns $previous $gnd $scm]
        set previous $next
    }
    set vfcm [dict get $devices vfcm]
    for {set k 1} {$k <= [dict get $vfcm fingers8]} {incr k} {
        lappend lines [mos_line XMB8_$k d8 ng x $gnd $vfcm]
    }
    for {set k 1} {$k <= [dict get $vfcm fingers9]} {incr k} {
        lappend lines [mos_line XMB9_$k ng ng $gnd $gnd $vfcm]
    }
    set mirror [dict get $devices mirror]
    lappend lines "XMB4_1 d8 d8 $vdd $vdd nanoref_unit"
    foreach name {MB3 MB5 MB6} drain {ns ng nt} count [list [dict get $mirror n] [dict get $mirror j] [dict get $mirror output]] {
        for {set k 1} {$k <= $count} {incr k} {
            lappend lines "X${name}_$k $drain d8 $vdd $vdd nanoref_unit"
        }
    }
    lappend lines [mos_line XMB7 nt nt $gnd $gnd $tail]

    # the filter's capacitor
    set filter [dict get $devices filter]
    lappend lines "* output filter"
    for {set k 1} {$k <= [dict get $filter cf_units]} {incr k} {
        lappend lines "XCF_$k $vref $gnd sky130_fd_pr__cap_mim_m3_1 w=[dict get $filter cap_w] l=[dict get $filter cap_l]"
    }
    return $lines
}

# The core, clamp, bias generator and output filter as sized, for the
# sizing's own operating points. Two 0 V sources read the Q1 and tail
# currents, and PG's capacitor returns to VDD. It has no start-up branch,
# so every run starts from nodesets.
#
# The resistors are plain ones of the kit strip's value at the corner. With
# the kit's res_xhigh_po, whose body resistance depends on its own voltage,
# ngspice's op lands now and then on a spurious solution with a node
# thousands of volts off, or in the false state, at points where the same
# core with plain resistors always finds the running state. Plain resistors
# also carry the thermal noise that the kit's lack in .noise.
proc sizing::model_netlist {ohms} {
    variable choices
    set lines [list [unit_subckt] "" ".subckt nanoref_model vdd vr vref gnd"]
    lappend lines {*}[core_lines $choices {vdd vdd gnd gnd vref vref q1e q1e taild tailm}]
    lappend lines "* resistors and probes" "Vq1 na q1e 0" "Vtail tail tailm 0" \
        "R1 nb e2 [format %.6g [dict get $ohms r1]]" "R2A na gnd [format %.6g [dict get $ohms r2]]" \
        "R2B nb gnd [format %.6g [dict get $ohms r2]]" "R3 vr gnd [format %.6g [dict get $ohms r3]]" \
        "RF vr vref [format %.6g [dict get $ohms rf]]"

    # analysis-only start-up: tens of pA that remove the zero-current states
    lappend lines "Rkick_pg pg gnd 100G" "Rkick_ns vdd ns 100G"
    lappend lines ".ends"
    return [join $lines \n]
}

# The sources' unit, nanoref_unit.
proc sizing::unit_subckt {} {
    variable choices
    return [series_subckt nanoref_unit [dict get $choices unit]]
}

# The kit models in the sized core, as ngspice names them in noise totals.
proc sizing::model_names {} {
    variable choices
    set names {}
    foreach key {pnp unit input tail scm vfcm} {
        lappend names [string tolower [string map {sky130_fd_pr__ ""} [dict get $choices $key device]]]
    }
    return [lsort -unique $names]
}

# The nets whose voltages the sizing keeps for nodesets.
proc sizing::model_nets {} {
    return {na nb e2 vr vref pg d1 tail ns x ng d8 nt}
}

# The name of a model net seen from the deck, where VR and VREF are ports.
proc sizing::probe {net} {
    return [expr {$net in {vr vref} ? $net : "xdut.$net"}]
}

# One corner's operating points of the sized core: at every bench
# temperature at the corner's supply, at four supplies from 1.4 to 1.95 V at
# the corner's temperature, its supply gain at 1 kHz and its output noise.
# The nodesets are the hand analysis's ground-side nodes at the corner's
# temperature.
proc sizing::operating_deck {corner ohms nodesets} {
    variable temperatures
    set nets [model_nets]
    set probes {}
    foreach net $nets {
        lappend probes $net "\$&v([probe $net])"
    }
    lappend probes q1 "\$&iq1" tail_current "\$&itail" idd "\$&idd" retry "\$&retry"
    set lets [list "let iq1 = i(v.xdut.vq1)" "let itail = i(v.xdut.vtail)" "let idd = -i(vdd)"]

    set first [dict get $nodesets [dict get $corner temp] [dict get $corner vdd]]
    set sets {}
    dict for {net value} $first {
        lappend sets "v([probe $net])=[format %.4f $value]"
    }
    set deck [list "* nanoref sizing: the sized core at [dict get $corner name]" [model_header $corner] \
        ".temp [dict get $corner temp]" [model_netlist $ohms] \
        "Xdut vdd vr vref 0 nanoref_model" "Vdd vdd 0 [dict get $corner vdd] ac 1" "Cload vref 0 1p" \
        ".nodeset [join $sets]" ".control"]
    foreach t $temperatures {
        lappend deck {*}[point_lines [dict get $nodesets $t [dict get $corner vdd]] $t [dict get $corner vdd]] \
            {*}$lets "echo \"OP temp $t [join $probes]\""
    }
    foreach vdd {1.4 1.6 1.8 1.95} {
        lappend deck {*}[point_lines [dict get $nodesets [dict get $corner temp] $vdd] [dict get $corner temp] $vdd] \
            {*}$lets "echo \"LINE vdd $vdd [join $probes]\""
    }
    lappend deck {*}[point_lines $first [dict get $corner temp] [dict get $corner vdd] 1] {*}$lets \
        "echo \"NOISEPOINT [join $probes]\"" "ac lin 1 1k 1k" "let vr_gain = mag(v(vr))" "let vref_gain = mag(v(vref))" \
        "echo \"AC vr_gain \$&vr_gain vref_gain \$&vref_gain\"" \
        "noise v(vref) vdd dec 20 10 100k 1" "print all" ".endc" ".end"
    return [join $deck \n]
}

# One operating point. ngspice's op can land in another state of this
# many-state circuit, and which one turns on rounding, so a point whose VR
# or R1 drop lies far from the hand values is solved again with the
# temperature moved by 1 mK, then with gmin at 2e-12 S, then reltol at 1e-5,
# and last with gmin at 1e-10 S, which shifts VR by a few tenths of a mV. The
# point reports which attempt held (retry 0 to 4). With keep, the settings
# of the attempt that held stay for the analyses after it. Points are solved
# at reltol 1e-6: at ngspice's default of 1e-3 VR settles only to about
# 0.1 mV, which is as large as its change from 1.4 to 1.95 V.
proc sizing::point_lines {nodeset celsius vdd {keep 0}} {
    set vr [dict get $nodeset vr]
    set drop [expr {[dict get $nodeset nb] - [dict get $nodeset e2]}]
    set check [format "let good = abs(v(vr) / %.5g - 1) lt 0.2 and abs((v(xdut.nb) - v(xdut.e2)) / %.5g - 1) lt 0.5" $vr $drop]
    set baseline [list "option temp=$celsius" "option gmin=1e-12" "option reltol=1e-6"]
    set lines [list {*}$baseline "alter vdd dc = $vdd" "op" $check "let retry = 0"]
    set attempts [list "option temp=[expr {$celsius + 0.001}]" "option gmin=2e-12" "option reltol=1e-5" "option gmin=1e-10"]
    set count 0
    foreach attempt $attempts {
        incr count
        lappend lines "if good eq 0" {*}$baseline $attempt "op" $check "let retry = $count" "end"
    }
    if {!$keep} {
        lappend lines {*}$baseline
    }
    return $lines
}

# Operating points, line points, supply gains and noise totals of one run.
proc sizing::read_operating {output} {
    set result [dict create]
    foreach line [read_echo $output OP] {
        dict set result op [dict get $line temp] [dict remove $line temp]
    }
    foreach line [read_echo $output LINE] {
        dict set result line [dict get $line vdd] [dict remove $line vdd]
    }
    dict set result ac [lindex [read_echo $output AC] 0]
    dict set result noise_point [lindex [read_echo $output NOISEPOINT] 0]

    # noise totals from 10 Hz to 100 kHz, by the block's first-level instance
    # of each device, not of its parts (MOS parts end in .id or .1overf, PNP
    # and resistor parts in _ic, _thermal or _1overf)
    set models [join [lsort -decreasing [model_names]] |]
    set pattern "^\\.\[mq\]\\.xdut\\.x(\[a-z0-9\]+?)(?:_\[0-9\]+)?\\.(?:.*\\.)?\[mq\]sky130_fd_pr__(?:$models)\$"
    set groups [dict create]
    set total ""
    set sum 0.0
    foreach {whole name value} [regexp -all -inline -line {^onoise_total(\S*) = (\S+)$} $output] {
        if {![finite $value]} {
            error "a garbled noise total: $whole"
        }
        if {[string index $name 0] eq "_"} {
            set name ".[string range $name 1 end]"
        }
        if {$name eq ""} {
            set total $value
        } elseif {[regexp $pattern $name -> instance]
                || ([regexp {^\.r\.xdut\.(r[a-z0-9_]+)$} $name -> instance]
                    && ![regexp {_(thermal|1overf)$} $instance])} {
            set power [expr {[dict exists $groups $instance] ? [dict get $groups $instance] : 0.0}]
            dict set groups $instance [expr {$power + $value * $value}]
            set sum [expr {$sum + $value * $value}]
        }
    }
    if {$total eq ""} {
        error "no output noise total in the ngspice output"
    }
    if {abs(sqrt($sum) / $total - 1) > 0.03} {
        error [format "the devices' noise adds up to %.4g V against ngspice's total %.4g V" [expr {sqrt($sum)}] $total]
    }
    dict set result noise_total $total
    dict for {instance power} $groups {
        dict set result noise $instance [expr {sqrt($power)}]
    }
    return $result
}

# RF for the least time constant at the fast, hot corner with the drift
# restored, over every corner's resistor and capacitor values.
proc sizing::size_filter {characterisations} {
    variable choices
    set filter [dict get $choices filter]
    set needed [expr {[dict get $filter tau_min] * [dict get $filter tau_margin]}]
    set length 0
    dict for {name data} $characterisations {
        set cf [expr {[dict get $data cmim] * [dict get $filter cf_units]}]
        foreach t {-40 125} {
            set per_um [strip $data 1.0 $t 1]
            set length [expr {max($length, $needed / ($cf * $per_um))}]
        }
    }
    return [snap [expr {ceil($length)}] [dict get $choices resistor grid]]
}

# Least time constant over temperature of one corner, drift restored.
proc sizing::filter_tau {data rf_length {with_drift 1}} {
    variable choices
    set cf [expr {[dict get $data cmim] * [dict get $choices filter cf_units]}]
    set least Inf
    foreach t {-40 27 125} {
        set least [expr {min($least, [strip $data $rf_length $t $with_drift] * $cf)}]
    }
    return $least
}

# Mismatch of the kit's devices

# Spread of each device kind over independent instances at tt with the
# mismatch switch on: input device, source unit at a fixed gate, PNP unit and
# resistor strip. The instance count is fixed, so is the seed.
proc sizing::mismatch_deck {corner hand count} {
    variable choices
    set input [dict get $choices input]
    set lines [list "* nanoref sizing: device mismatch at [dict get $corner name]" [model_header $corner 1] \
        ".temp 27" [unit_subckt] "Vdd vdd 0 1.8" \
        "Xref gref gref vdd vdd nanoref_unit" "Iref gref 0 [format %.4g [dict get $hand unit_current]]" \
        "Egate gu 0 gref 0 1" ".subckt input_device d g s"]
    for {set f 0} {$f < [dict get $input fingers]} {incr f} {
        lappend lines "X$f d g s 0 [dict get $input device] w=[dict get $input w] l=[dict get $input l]"
    }
    lappend lines ".ends"
    for {set k 0} {$k < $count} {incr k} {
        lappend lines "Xu$k du$k gu vdd vdd nanoref_unit" "Vu$k du$k 0 [format %.3f [dict get $hand na]]"
        lappend lines "Xn$k gn$k gn$k 0 input_device" "In$k vdd gn$k [format %.4g [expr {[dict get $hand tail] / 2}]]" \
            "Xq$k 0 0 eq$k [dict get $choices pnp device]" "Iq$k 0 eq$k [dict get $choices ptat_current]" \
            "Xr$k rr$k 0 0 [dict get $choices resistor device] l=100" "Vr$k rr$k 0 1"
    }
    lappend lines ".control" "op"
    foreach {tag expression} {unit {abs(i(vu$k))} input {v(gn$k)} pnp {v(eq$k)} strip {abs(i(vr$k))}} {
        lappend lines "let sum = 0" "let squares = 0"
        for {set k 0} {$k < $count} {incr k} {
            set term [subst -nocommands $expression]
            lappend lines "let sum = sum + $term" "let squares = squares + $term * $term"
        }
        lappend lines "let mean = sum / $count" "let sigma = sqrt(squares / $count - mean * mean)" \
            "echo \"SPREAD kind [lsearch {unit input pnp strip} $tag] mean \$&mean sigma \$&sigma\""
    }
    lappend lines ".endc" ".end"
    return [join $lines \n]
}

proc sizing::read_mismatch {output} {
    set result {}
    foreach line [read_echo $output SPREAD] {
        set kind [lindex {unit input pnp strip} [dict get $line kind]]
        dict set result $kind [dict remove $line kind]
    }
    foreach kind {unit input pnp strip} {
        if {![dict exists $result $kind]} {
            error "no spread of the $kind in the mismatch run"
        }
    }
    return $result
}

# Each mismatch term as sigma of VR in percent, with its gain.
proc sizing::mismatch_terms {data lengths hand spread} {
    variable choices
    set vr [dict get $hand vr]
    set gain [offset_gain $data $lengths 27]
    set branch [dict get $hand branch]
    set units [dict get $choices source_units]
    set unit_sigma [expr {[dict get $spread unit sigma] / [dict get $spread unit mean]}]
    set input_sigma [dict get $spread input sigma]
    set pnp_sigma [dict get $spread pnp sigma]
    set strip_sigma [expr {[dict get $spread strip sigma] / [dict get $spread strip mean]}]
    set resistor [resistor_gains $data $lengths 27]
    set from_na [current_gain $data $lengths 27 na]
    set from_nb [current_gain $data $lengths 27 nb]

    # a source or R2 error is a current into NA or NB
    set terms {}
    dict set terms input_pair [list [expr {sqrt(2) * $input_sigma}] V [expr {$gain / $vr}]]
    set referred [expr {sqrt(2) * $unit_sigma / [acm::gm_over_id [dict get $hand if_input] [dict get $hand n_input] 27]}]
    dict set terms load_pair [list $referred V [expr {$gain / $vr}]]
    dict set terms mpc_mpa [list [expr {sqrt(2) * $unit_sigma / sqrt($units)}] 1 1.0]
    dict set terms mpa_mpb [list [expr {sqrt(2) * $unit_sigma / sqrt($units)}] 1 [expr {abs($from_nb) * $branch / $vr}]]
    dict set terms pnp [list [expr {$pnp_sigma * sqrt(1 + 1.0 / [dict get $choices pnp q2])}] V \
        [expr {[loop_gain $data $lengths 27] / $vr}]]
    lassign $lengths l1 l2 l3
    foreach name {r1 r3} length [list $l1 $l3] {
        dict set terms $name [list [expr {$strip_sigma * sqrt(100.0 / $length)}] 1 [expr {abs([dict get $resistor $name])}]]
    }
    set per_fraction [expr {[dict get $hand na] / [dict get $hand r2] / $vr}]
    dict set terms r2a [list [expr {$strip_sigma * sqrt(100.0 / $l2)}] 1 [expr {abs($from_na) * $per_fraction}]]
    dict set terms r2b [list [expr {$strip_sigma * sqrt(100.0 / $l2)}] 1 [expr {abs($from_nb) * $per_fraction}]]
    return $terms
}

# Noise

# Output noise of one corner in uVrms at VREF, each device's term from the
# sized core's .noise (its plain resistors carry thermal noise), and beside
# them the resistors' terms by hand through their gains and the output pole.
proc sizing::noise_terms {data lengths rf_length celsius operating} {
    variable choices
    set kt [expr {1.380649e-23 * ($celsius + 273.15)}]
    set cf [expr {[dict get $data cmim] * [dict get $choices filter cf_units]}]
    set rf [strip $data $rf_length $celsius]
    set pole [expr {1.0 / (2 * 3.14159265358979 * $rf * $cf)}]
    set band [expr {$pole * (atan(1e5 / $pole) - atan(10.0 / $pole))}]
    set point [core_point $data $lengths $celsius]
    set gain [loop_gain $data $lengths $celsius]

    set simulated {}
    dict for {instance value} [dict get $operating noise] {
        dict set simulated $instance [expr {$value * 1e6}]
    }
    set hand {}
    foreach {name density} [list \
            r1 [expr {4 * $kt * [dict get $point r1] * $gain * $gain}] \
            r2a [expr {4 * $kt / [dict get $point r2] * pow([current_gain $data $lengths $celsius na], 2)}] \
            r2b [expr {4 * $kt / [dict get $point r2] * pow([current_gain $data $lengths $celsius nb], 2)}] \
            r3 [expr {4 * $kt * [dict get $point r3]}] \
            rf [expr {4 * $kt * $rf}]] {
        dict set hand $name [expr {sqrt($density * $band) * 1e6}]
    }
    return [dict create simulated $simulated hand $hand total [expr {[dict get $operating noise_total] * 1e6}] \
        pole $pole gain $gain]
}

# Budgets

# Margin of a figure against a limit: positive when it closes.
proc sizing::margin {value limit sense} {
    foreach {name number} [list value $value limit $limit] {
        if {![finite $number]} {
            error "the $name '$number' is not a finite number"
        }
    }
    switch -- $sense {
        max {
            return [expr {double($limit) - $value}]
        }
        min {
            return [expr {double($value) - $limit}]
        }
        default {
            error "unknown sense '$sense' (max or min)"
        }
    }
}

# The worst (least) margin of a list of {corner margin} pairs.
proc sizing::worst {pairs} {
    if {![llength $pairs]} {
        error "no margin to judge"
    }
    set worst [lindex $pairs 0]
    foreach pair [lrange $pairs 1 end] {
        if {[lindex $pair 1] < [lindex $worst 1]} {
            set worst $pair
        }
    }
    return $worst
}

# Prints one budget line and returns whether it closes.
proc sizing::report {budget corner value limit sense unit {note ""}} {
    set closes [expr {[margin $value $limit $sense] >= 0}]
    puts [format "  %-30s %-8s %10.4g %s %-8s (%s %g, margin %+.4g)%s" $budget $corner $value $unit \
        [expr {$closes ? "closes" : "OPEN"}] [expr {$sense eq "max" ? "at most" : "at least"}] $limit \
        [margin $value $limit $sense] [expr {$note eq "" ? "" : "  $note"}]]
    return $closes
}

# The sizing

# Every operating point must be the running state: VR within 20 % and the
# R1 drop within 0.5 to 1.5 times the hand values.
proc sizing::check_states {corner operating nodesets} {
    variable temperatures
    set points {}
    foreach t $temperatures {
        lappend points "$t C" [dict get $operating op $t] [dict get $nodesets $t [dict get $corner vdd]]
    }
    dict for {vdd figures} [dict get $operating line] {
        lappend points "$vdd V" $figures [dict get $nodesets [dict get $corner temp] $vdd]
    }
    lappend points "the noise and supply gain point" [dict get $operating noise_point] \
        [dict get $nodesets [dict get $corner temp] [dict get $corner vdd]]
    foreach {label figures expected} $points {
        set vr [dict get $figures vr]
        set drop [expr {[dict get $figures nb] - [dict get $figures e2]}]
        set hand_drop [expr {[dict get $expected nb] - [dict get $expected e2]}]
        if {abs($vr / [dict get $expected vr] - 1) > 0.2 || $drop < 0.5 * $hand_drop || $drop > 1.5 * $hand_drop} {
            error [format "%s, %s: no running state found (VR %.4g V, R1 drop %.4g mV, hand %.4g V and %.4g mV)" \
                [dict get $corner name] $label $vr [expr {$drop * 1e3}] [dict get $expected vr] [expr {$hand_drop * 1e3}]]
        }
    }
}

# Nodesets from a hand point, on the ground side only. PG and D1 follow the
# supply, and nodesets for them at one supply pull the points at other
# supplies into the false state.
proc sizing::nodeset_of {hand} {
    return [dict create na [dict get $hand na] nb [dict get $hand na] e2 [dict get $hand e2] \
        vr [dict get $hand vr] vref [dict get $hand vr] tail [dict get $hand tail_node] \
        ns [dict get $hand ns] x [dict get $hand vx]]
}

proc sizing::main {} {
    variable root
    variable choices
    variable limits
    variable temperatures
    cd $root
    set corners [read_corners signoff/nanoref.limits.toml]
    set folder [file join $root build analysis]
    file mkdir $folder

    # models at every corner
    set decks [dict create]
    foreach corner $corners {
        set name [dict get $corner name]
        dict set decks $name [characterisation_deck $corner [file join $folder $name]]
    }
    set outputs [run_decks $folder $decks]
    set characterisations [dict create]
    foreach corner $corners {
        set name [dict get $corner name]
        dict set characterisations $name [read_characterisation [file join $folder $name] [dict get $outputs $name]]
    }
    set typical [lindex $corners [lsearch -index 1 $corners tt]]
    if {[dict get $typical process] ne "tt"} {
        error "the limits name no typical corner"
    }
    set tt [dict get $characterisations [dict get $typical name]]

    puts "nanoref sizing on the combined sky130A models, [llength $corners] corners"
    puts [format "PTAT slope for a current ratio of 10: %.1f uV/K (Sub-1V Voltage References, eq. 2.7)" [expr {[acm::ptat_slope 10] * 1e6}]]
    puts [format "PTAT slope for the 1:8 array: %.1f uV/K" [expr {[acm::ptat_slope 8] * 1e6}]]
    set dvbe_low [expr {[at_temperature $tt veb1 -40] - [at_temperature $tt veb8 -40]}]
    set dvbe_high [expr {[at_temperature $tt veb1 125] - [at_temperature $tt veb8 125]}]
    set dvbe_27 [expr {[at_temperature $tt veb1 27] - [at_temperature $tt veb8 27]}]
    puts [format "models at tt: dVBE %.3f mV at 27 C, slope %.1f uV/K from -40 to 125 C, VEB1 %.1f mV at 27 C and %.3f mV/K at %.0f nA" \
        [expr {$dvbe_27 * 1e3}] [expr {($dvbe_high - $dvbe_low) / 165 * 1e6}] [expr {[at_temperature $tt veb1 27] * 1e3}] \
        [expr {([at_temperature $tt veb1 125] - [at_temperature $tt veb1 -40]) / 165 * 1e3}] [expr {[dict get $choices ptat_current] * 1e9}]]

    # sizes
    set lengths [size_resistors $tt]
    set rf_length [size_filter $characterisations]
    lassign $lengths l1 l2 l3
    set point [core_point $tt $lengths 27]
    puts [format "R1 %.2f um (%.3f MOhm), R2A and R2B %.2f um (%.3f MOhm, R2/R1 %.3f), R3 %.2f um (%.3f MOhm), RF %.2f um (%.1f MOhm) of %s" \
        $l1 [expr {[dict get $point r1] / 1e6}] $l2 [expr {[dict get $point r2] / 1e6}] [expr {double($l2) / $l1}] \
        $l3 [expr {[dict get $point r3] / 1e6}] $rf_length [expr {[strip $tt $rf_length 27] / 1e6}] [dict get $choices resistor device]]
    puts [format "TC by hand at tt: %.1f ppm/C on the sign-off models, %.1f ppm/C with the resistor drift restored" \
        [box_tc $tt $lengths] [box_tc $tt $lengths 1]]
    set slopes {}
    foreach drift {0 1} {
        set low [core_point $tt $lengths -40 $drift]
        set high [core_point $tt $lengths 125 $drift]
        lappend slopes [expr {([dict get $high na] - [dict get $low na]) / 165 * 1e6}]
    }
    puts [format "VEB1 along the branch current: %.1f uV/K on the sign-off models, %.1f uV/K with the drift restored (%+.1f uV/K)" \
        {*}$slopes [expr {[lindex $slopes 1] - [lindex $slopes 0]}]]

    # the sized core at every corner, and the kit's mismatch at tt
    set nodesets [dict create]
    set decks [dict create]
    foreach corner $corners {
        set name [dict get $corner name]
        set data [dict get $characterisations $name]
        set sets [dict create]
        foreach t [lsort -real -unique [concat $temperatures [dict get $corner temp]]] {
            foreach vdd [lsort -real -unique [list 1.4 1.6 1.8 1.95 [dict get $corner vdd]]] {
                dict set sets $t $vdd [nodeset_of [hand_point $data $lengths $t $vdd]]
            }
        }
        set ohms [dict create]
        foreach key {r1 r2 r3 rf} length [concat $lengths $rf_length] {
            dict set ohms $key [strip $data $length 27]
        }
        dict set decks op_$name [operating_deck $corner $ohms $sets]
        dict set nodesets $name $sets
    }
    set typical_hand [hand_point $tt $lengths 27 1.8]
    dict set typical_hand tc_ppm [box_tc $tt $lengths]
    dict set typical_hand vr_cold [dict get [core_point $tt $lengths -40] vr]
    dict set typical_hand vr_hot [dict get [core_point $tt $lengths 125] vr]
    dict set decks mismatch [mismatch_deck $typical $typical_hand 100]
    set outputs [run_decks $folder $decks]
    set spread [read_mismatch [dict get $outputs mismatch]]

    set open {}
    set margins [dict create]
    set summary [dict create]
    foreach corner $corners {
        set name [dict get $corner name]
        set data [dict get $characterisations $name]
        set operating [read_operating [dict get $outputs op_$name]]
        check_states $corner $operating [dict get $nodesets $name]
        dict set summary $name $operating
        puts "\n== $name ([dict get $corner process], res [dict get $corner res], cap [dict get $corner cap]; -40 to 125 C at 1.4 to 1.95 V)"
        set typical_point [dict get $operating line [dict get $corner vdd]]
        set hand_point [hand_point $data $lengths [dict get $corner temp] [dict get $corner vdd]]
        puts [format "  bias generator at %g C: M %.2f, JK %.0f, Vx %.1f mV by hand (sized core %.1f), i_f2 %.2f, tail %.1f nA by hand (sized core %.1f)" \
            [dict get $corner temp] [dict get $hand_point m] [dict get $hand_point jk] [expr {[dict get $hand_point vx] * 1e3}] \
            [expr {[dict get $typical_point x] * 1e3}] [dict get $hand_point if2] [expr {[dict get $hand_point tail] * 1e9}] \
            [expr {[dict get $typical_point tail_current] * 1e9}]]
        puts [format "  core at %g C: VR %.4f V by hand (sized core %.4f), R1 drop %.2f mV (%.2f), I_Q %.1f nA (%.1f), PG %.3f V (%.3f)" \
            [dict get $corner temp] [dict get $hand_point vr] [dict get $typical_point vr] \
            [expr {[dict get $hand_point dvbe] * 1e3}] [expr {([dict get $typical_point nb] - [dict get $typical_point e2]) * 1e3}] \
            [expr {[dict get $hand_point iq] * 1e9}] [expr {[dict get $typical_point q1] * 1e9}] \
            [dict get $hand_point pg] [dict get $typical_point pg]]
        set retried {}
        foreach {section unit} {op C line V} {
            dict for {point figures} [dict get $operating $section] {
                if {[dict get $figures retry] != 0} {
                    lappend retried "$point $unit (retry [format %.0f [dict get $figures retry]])"
                }
            }
        }
        if {[llength $retried]} {
            puts "  points of the sized core solved on a retry: [join $retried {, }]"
        }

        set cold [hand_point $data $lengths -40 [dict get $limits vdd_min]]
        set hot [hand_point $data $lengths 125 [dict get $corner vdd] [dict get $choices stress_shift]]
        set simulated_hot [dict get $operating op 125]
        set allowance [dict get $choices startup_allowance]
        set supply [expr {max([dict get $hot supply], [dict get $simulated_hot idd] + $allowance) * 1e6}]
        set lines [list \
            [list supply_125c $supply [dict get $limits supply_ua] max uA \
                [format "hand %.3f with the bias current %.0f %% up for stress, sized core %.3f, each with %.0f nA for start-up" \
                    [expr {[dict get $hot supply] * 1e6}] [expr {[dict get $choices stress_shift] * 100}] \
                    [expr {([dict get $simulated_hot idd] + $allowance) * 1e6}] [expr {$allowance * 1e9}]]] \
            [list headroom_sources_1v4 [expr {[dict get $limits vdd_min] - [dict get $cold na] - [dict get $cold vdssat_unit]}] 0 min V \
                [format "1.4 V, -40 C: NA %.3f + VDSsat %.3f (i_f %.1f, at most %.0f by this headroom)" [dict get $cold na] \
                    [dict get $cold vdssat_unit] [dict get $cold if_unit] \
                    [expr {pow(([dict get $limits vdd_min] - [dict get $cold na]) / [acm::phi_t -40] - 3, 2) - 1}]]] \
            [list headroom_pg_1v4 [expr {[dict get $cold pg] - [dict get $cold tail_node] - [dict get $cold vdssat_input]}] 0 min V \
                [format "1.4 V, -40 C: PG %.3f (VSG %.3f) against TAIL %.3f + VDSsat %.3f" [dict get $cold pg] [dict get $cold vsg] \
                    [dict get $cold tail_node] [dict get $cold vdssat_input]]] \
            [list headroom_bias_1v4 [expr {[dict get $limits vdd_min] - [dict get $cold ns] - [dict get $cold vdssat_bias_unit]}] 0 min V \
                [format "1.4 V, -40 C: SCM gate %.3f + VDSsat %.3f" [dict get $cold ns] [dict get $cold vdssat_bias_unit]]] \
            [list tail_headroom_125c [expr {[dict get $hot tail_node] - [dict get $hot vdssat_tail]}] [dict get $limits tail_margin] min V \
                [format "TAIL %.3f (sized core %.3f, without stress) less VDSsat %.3f (i_f %.2f) of MNT at %.1f nA, the bias current %.0f %% up for stress" [dict get $hot tail_node] \
                    [dict get $simulated_hot tail] [dict get $hot vdssat_tail] [dict get $hot if_tail] [expr {[dict get $hot tail] * 1e9}] \
                    [expr {[dict get $choices stress_shift] * 100}]]] \
            [list load_vsg_125c [dict get $hot vsg] [dict get $limits vsg_load_min] min V \
                [format "sources' unit at equal density, i_f %.1f" [dict get $hot if_unit]]]]

        # line and supply gain from the sized core's operating points
        set vrefs {}
        dict for {vdd figures} [dict get $operating line] {
            lappend vrefs [dict get $figures vref]
        }
        set mean [expr {[tcl::mathop::+ {*}$vrefs] / [llength $vrefs]}]
        set line [expr {([tcl::mathfunc::max {*}$vrefs] - [tcl::mathfunc::min {*}$vrefs]) / (0.55 * $mean) * 100}]
        lappend lines [list line $line [dict get $limits line_pct_per_v] max %/V "sized core at 1.4, 1.6, 1.8 and 1.95 V"]
        set psrr [expr {20 * log10([dict get $operating ac vref_gain])}]
        lappend lines [list psrr_1k $psrr [dict get $limits psrr_db] max dB \
            [format "VR's unfiltered supply gain %.1f dB" [expr {20 * log10([dict get $operating ac vr_gain])}]]]

        # TC: hand curve plus the clamp offset that the sized core shows at each temperature
        set values {}
        set simulated {}
        foreach t $temperatures {
            set op [dict get $operating op $t]
            set offset [expr {[dict get $op nb] - [dict get $op na]}]
            lappend values [expr {[dict get [core_point $data $lengths $t] vr] + [offset_gain $data $lengths $t] * $offset}]
            lappend simulated [dict get $op vref]
        }
        set reference [lindex $values [lsearch $temperatures 25]]
        set tc [expr {([tcl::mathfunc::max {*}$values] - [tcl::mathfunc::min {*}$values]) / ($reference * 165) * 1e6}]
        set tc_sim [expr {([tcl::mathfunc::max {*}$simulated] - [tcl::mathfunc::min {*}$simulated]) / ([lindex $simulated [lsearch $temperatures 25]] * 165) * 1e6}]
        set offsets {}
        foreach t $temperatures {
            set op [dict get $operating op $t]
            lappend offsets [expr {([dict get $op nb] - [dict get $op na]) * 1e3}]
        }
        lappend lines [list tc $tc [dict get $limits tc_ppm] max ppm/C \
            [format "curvature %.1f, sized core %.1f, drift restored %.1f, clamp offset %.3f to %.3f mV" \
                [box_tc $data $lengths] $tc_sim [box_tc $data $lengths 1] \
                [tcl::mathfunc::min {*}$offsets] [tcl::mathfunc::max {*}$offsets]]]

        set noise [noise_terms $data $lengths $rf_length [dict get $corner temp] $operating]
        lappend lines [list noise [dict get $noise total] [dict get $limits noise_uvrms] max uVrms \
            [format "pole %.1f Hz" [dict get $noise pole]]]
        lappend lines [list filter_tau_drift [expr {[filter_tau $data $rf_length] * 1e3}] \
            [expr {[dict get $choices filter tau_min] * 1e3}] min ms "RF CF at -40, 27 and 125 C with the drift restored"]

        foreach item $lines {
            lassign $item budget value limit sense unit note
            if {![report $budget $name $value $limit $sense $unit $note]} {
                lappend open "$budget at $name"
            }
            dict lappend margins $budget [list $name [margin $value $limit $sense]]
        }
        set terms [lsort -stride 2 -index 1 -real -decreasing [dict get $noise simulated]]
        set listing {}
        foreach {term value} [lrange $terms 0 15] {
            lappend listing [format "%s %.2f" $term $value]
        }
        puts "  noise at VREF in uVrms by device, largest first: [join $listing {, }]"
        set listing {}
        dict for {term value} [dict get $noise hand] {
            lappend listing [format "%s %.2f (simulated %.2f)" $term $value [dict get $noise simulated $term]]
        }
        puts [format "  resistor terms by hand, through a gain of %.3f V/V from the R1 loop: %s" [dict get $noise gain] [join $listing {, }]]
    }

    # the slowest lvt PMOS corner, as the models give it
    set slowest {}
    foreach corner $corners {
        set vsg [dict get [hand_point [dict get $characterisations [dict get $corner name]] $lengths -40 1.4] vsg]
        lappend slowest [list [dict get $corner name] $vsg]
    }
    set slowest [lsort -index 1 -real -decreasing $slowest]
    puts [format "\nslowest lvt PMOS corner from the models: %s, VSG of the sources' unit %.3f V at -40 C (fastest %s, %.3f V)" \
        {*}[lindex $slowest 0] {*}[lindex $slowest end]]

    # mismatch at tt
    puts "\n== mismatch at tt, 27 C, sigma of VR by term (kit spreads over 100 instances)"
    set terms [mismatch_terms $tt $lengths $typical_hand $spread]
    set total 0.0
    dict for {term item} $terms {
        lassign $item sigma unit gain
        set percent [expr {$sigma * $gain * 100}]
        set total [expr {$total + $percent * $percent}]
        puts [format "  %-10s sigma %.4g %s, gain %.4g per %s, %.3f %% of VR" $term \
            [expr {$unit eq "V" ? $sigma * 1e3 : $sigma * 100}] [expr {$unit eq "V" ? "mV" : "%"}] \
            [expr {$unit eq "V" ? $gain * 1e-3 : $gain}] [expr {$unit eq "V" ? "mV" : "fraction"}] $percent]
    }
    set total [expr {sqrt($total)}]
    if {![report mismatch tt $total [dict get $limits mismatch_pct] max %]} {
        lappend open "mismatch at tt"
    }
    dict lappend margins mismatch [list tt [margin $total [dict get $limits mismatch_pct] max]]

    puts "\n== tightest margin of each budget"
    dict for {budget pairs} $margins {
        lassign [worst $pairs] corner value
        puts [format "  %-22s %+.4g at %s" $budget $value $corner]
    }

    write_sizing [file join $root blocks nanoref sizing.tcl] $corners $lengths $rf_length $summary $typical_hand \
        $characterisations
    if {[llength $open]} {
        puts "\nbudgets that do not close: [join $open {, }]"
        return 1
    }
    puts "\nevery budget closes at every corner"
    return 0
}

# Writes the sizing dict, which the schematic is typed out from: the sizes,
# and for every corner and bench temperature the sized core's node voltages
# for nodesets with the R1 drop, Q1 current and tail current that its state
# check expects.
# Besides the sized core's figures, each corner keeps its resistor values
# and each point the slope factor of the input pair, which the benches'
# state check needs to read currents from voltages.
proc sizing::write_sizing {path corners lengths rf_length summary typical_hand characterisations} {
    variable choices
    lassign $lengths l1 l2 l3
    set devices $choices
    dict set devices lengths [dict create r1 $l1 r2a $l2 r2b $l2 r3 $l3 rf $rf_length]
    dict set devices hand_at_tt [dict create branch_current [format %.4g [dict get $typical_hand branch]] \
        tail_current [format %.4g [dict get $typical_hand tail]] vr [format %.4f [dict get $typical_hand vr]] \
        supply [format %.4g [dict get $typical_hand supply]] tc_ppm [format %.2f [dict get $typical_hand tc_ppm]] \
        vr_cold [format %.5f [dict get $typical_hand vr_cold]] vr_hot [format %.5f [dict get $typical_hand vr_hot]]]

    set text "# Generated by analysis/nanoref_sizing.tcl from the combined sky130A models; rerun it rather than edit.\n"
    append text "# Sourcing this file returns the sizing dict.\n"
    append text "return \{\n    devices \{\n"
    dict for {key value} $devices {
        append text "        $key [list $value]\n"
    }
    append text "    \}\n    corners \{\n"
    foreach corner $corners {
        set name [dict get $corner name]
        set operating [dict get $summary $name]
        append text "        $name \{\n"
        set data [dict get $characterisations $name]
        append text "            corner [list [dict filter $corner key process vdd temp res cap]]\n"
        set ohms {}
        foreach key {r1 r2a r2b r3 rf} length [list $l1 $l2 $l2 $l3 $rf_length] {
            lappend ohms $key [format %.5g [strip $data $length 27]]
        }
        append text "            ohms [list $ohms]\n"
        foreach {section key} {op temp line vdd} {
            append text "            $section \{\n"
            dict for {point figures} [dict get $operating $section] {
                set rounded {}
                dict for {net value} $figures {
                    lappend rounded $net [format %.5g $value]
                }
                lappend rounded r1_drop [format %.5g [expr {[dict get $figures nb] - [dict get $figures e2]}]]
                set celsius [expr {$section eq "op" ? $point : [dict get $corner temp]}]
                lappend rounded n_input [format %.4f [dict get [acm_at $data input $celsius] n]]
                append text "                $point [list $rounded]\n"
            }
            append text "            \}\n"
        }
        append text "        \}\n"
    }
    append text "    \}\n\}"
    file mkdir [file dirname $path]
    write_file $path $text
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [sizing::main]
}
