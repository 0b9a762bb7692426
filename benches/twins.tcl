# Noise twins for the kit's res_xhigh_po.
#
# The kit's res_xhigh_po body is a behavioural source in ngspice (its
# resistance depends on its own voltage), so .noise gives it no thermal
# noise. A noise bench therefore runs on a copy of the netlist in which every
# kit resistor under the cell has a twin beside it: a plain resistor of the
# body's small-signal resistance at the operating point, in parallel with a
# voltage-controlled current source of minus its conductance. The two cancel
# in DC and AC, and the plain resistor's thermal noise is the body's.
#
# The body's resistance is read in the same run, before the noise analysis:
# a 0 V source with an AC value sits in series with each resistor's first
# terminal (a second, without one, at its other terminal), and an .ac at
# 1 kHz drives a current through every body. Its phase is 90 degrees, so
# that it does not cancel a bench source of the same magnitude at 0 degrees
# in series with it (the one-resistor test's 1 V input source did that at 0
# degrees). The body's resistance is the first head's resistance (taken to
# the run's temperature by its model's tc1 and tc2) times the body's AC drop
# over that head's drop, which holds with or without a DC current (RF
# carries none). The
# second head's drop must equal the first, and the ratio must be real, or
# the run fails. Then the twins take their values by alterparam, the sources
# lose their AC value, and the circuit is reset before the noise analysis.
#
# Only twins and sources are added; the copy lives in the run's folder and
# the block's netlist is never written.

lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] tcl]
package require gossamer

namespace eval twins {
    # the kit resistor's models that get a twin; the sized ones hold the
    # generic one as x0
    variable model_pattern {^sky130_fd_pr__res_xhigh_po(_[0-9]+p[0-9]+)?$}
    # the measurement's limits: the two heads' drops agree, and the body's
    # AC resistance is real, each within this fraction
    variable head_tolerance 1e-3
    # our integral of the output density against ngspice's own total
    variable total_tolerance 0.02
}

# The lines of a netlist with continuation lines joined and `=` closed up,
# each as {number text}, comments and blank lines left out.
proc twins::lines {text} {
    set joined {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set trimmed [string trim $line]
        if {$trimmed eq "" || [string index $trimmed 0] eq "*"} {
            continue
        }
        if {[string index $trimmed 0] eq "+"} {
            if {![llength $joined]} {
                error "netlist line $number: a continuation line with nothing before it"
            }
            lset joined end 1 "[lindex $joined end 1] [string range $trimmed 1 end]"
            continue
        }
        lappend joined [list $number $trimmed]
    }
    set result {}
    foreach entry $joined {
        lassign $entry number text
        regsub -all {\s*=\s*} $text = text
        lappend result [list $number $text]
    }
    return $result
}

# Subcircuits of a netlist: a dict by lower-case name of {name ports lines},
# each line {number text}.
proc twins::subckts {text} {
    set result [dict create]
    set open ""
    foreach entry [lines $text] {
        lassign $entry number line
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            if {$open ne ""} {
                error "netlist line $number: .subckt inside .subckt [dict get $result $open name]"
            }
            if {[llength $words] < 2} {
                error "netlist line $number: .subckt without a name"
            }
            set open [string tolower [lindex $words 1]]
            if {[dict exists $result $open]} {
                error "netlist line $number: subcircuit [lindex $words 1] is defined twice"
            }
            set ports [lmap word [lrange $words 2 end] {
                if {[string first = $word] >= 0} break
                set word
            }]
            dict set result $open [dict create name [lindex $words 1] ports $ports lines {}]
        } elseif {$first eq ".ends"} {
            if {$open eq ""} {
                error "netlist line $number: .ends without .subckt"
            }
            set open ""
        } elseif {$open ne ""} {
            dict with result $open {
                lappend lines $entry
            }
        }
    }
    if {$open ne ""} {
        error "netlist: subcircuit [dict get $result $open name] has no .ends"
    }
    return $result
}

# An instance line split into {name nodes model params}, params a dict by
# lower-case name. Positional words after a parameter are refused.
proc twins::instance {number line} {
    set words [regexp -all -inline {\S+} $line]
    set positional {}
    set params [dict create]
    foreach word [lrange $words 1 end] {
        if {[string first = $word] >= 0} {
            lassign [split $word =] key value
            if {$key eq "" || $value eq "" || [llength [split $word =]] != 2} {
                error "netlist line $number: garbled parameter '$word' in: $line"
            }
            dict set params [string tolower $key] $value
        } elseif {[dict size $params]} {
            error "netlist line $number: '$word' after the parameters in: $line"
        } else {
            lappend positional $word
        }
    }
    if {[llength $positional] < 2} {
        error "netlist line $number: an instance without nodes or model: $line"
    }
    return [list [lindex $words 0] [lrange $positional 0 end-1] [lindex $positional end] $params]
}

# Is this word a kit resistor model that gets a twin?
proc twins::is_kit_resistor {model} {
    variable model_pattern
    return [regexp -nocase $model_pattern $model]
}

# A parameter value the twins accept: a number with an optional scale or
# unit suffix, or a braced expression.
proc twins::is_value {value} {
    return [expr {[regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?[a-zA-Z]*$} $value]
                  || [regexp {^\{[^{}]+\}$} $value]}]
}

# Every kit resistor under the cell, as a list of dicts: subckt (lower-case
# name), index (of its line in the subckt), name, nodes, model, path (as
# ngspice names it under the bench's instance), inner (the path of the
# generic resistor that holds the heads). Refuses a garbled instance line of
# a kit resistor, a subcircuit with kit resistors placed more than once, and
# a cell that holds none.
proc twins::find {subckts cell top} {
    set key [string tolower $cell]
    if {![dict exists $subckts $key]} {
        error "the netlist has no subcircuit $cell"
    }
    set found {}
    set placements [dict create]
    set queue [list [list $key [string tolower $top]]]
    while {[llength $queue]} {
        set queue [lassign $queue item]
        lassign $item name path
        dict incr placements $name
        set index -1
        foreach entry [dict get $subckts $name lines] {
            incr index
            lassign $entry number line
            if {[string tolower [string index $line 0]] ne "x"} {
                if {[regexp -nocase {res_xhigh_po} $line]} {
                    error "netlist line $number: a kit resistor on a line that is not an instance: $line"
                }
                continue
            }
            set mentions [regexp -nocase {res_xhigh_po} $line]
            lassign [instance $number $line] instance nodes model params
            set child [string tolower $model]
            if {[dict exists $subckts $child]} {
                lappend queue [list $child $path.[string tolower $instance]]
                continue
            }
            if {![is_kit_resistor $model]} {
                if {$mentions} {
                    error "netlist line $number: garbled kit resistor instance: $line"
                }
                continue
            }
            if {[llength $nodes] != 3} {
                error "netlist line $number: a kit resistor needs three nodes (r0 r1 sub), not [llength $nodes]: $line"
            }
            set needed [expr {[regexp -nocase {_[0-9]+p[0-9]+$} $model] ? {l} : {l w}}]
            foreach param $needed {
                if {![dict exists $params $param]} {
                    error "netlist line $number: a kit resistor without $param: $line"
                }
            }
            dict for {param value} $params {
                if {![is_value $value]} {
                    error "netlist line $number: garbled value $param=$value: $line"
                }
            }
            set full $path.[string tolower $instance]
            set inner [expr {[regexp -nocase {_[0-9]+p[0-9]+$} $model] ? "$full.x0" : $full}]
            lappend found [dict create subckt $name index $index name $instance nodes $nodes \
                model $model path $full inner $inner number $number]
        }
    }
    if {![llength $found]} {
        error "no res_xhigh_po instance under $cell, so the noise twins have nothing to restore"
    }
    foreach resistor $found {
        set name [dict get $resistor subckt]
        if {[dict get $placements $name] > 1} {
            error "subcircuit [dict get $subckts $name name] holds kit resistors and is placed [dict get $placements $name] times; each twin needs one placement"
        }
    }
    return $found
}

# The copy of the netlist text (comments dropped, continuation lines joined)
# with a sense source at each kit resistor's
# terminals, and with twins when with_twins is 1. Resistor k (from 1) gets
# nodes tw_k_a and tw_k_b, sources Vtw_k_a (AC value tw_ac) and Vtw_k_b, and
# the twin Rtw_k and Gtw_k of value tw_r_k.
proc twins::copy {text resistors with_twins} {
    set by_line [dict create]
    set k 0
    foreach resistor $resistors {
        incr k
        dict set by_line [dict get $resistor number] [list $k $resistor]
    }
    set result [list "* a copy for a noise bench, written by benches/twins.tcl: comments dropped, continuation lines joined"]
    foreach entry [lines $text] {
        lassign $entry number line
        if {![dict exists $by_line $number]} {
            lappend result $line
            continue
        }
        lassign [dict get $by_line $number] k resistor
        set words [regexp -all -inline {\S+} $line]
        lassign [dict get $resistor nodes] r0 r1 sub
        lappend result "* noise twin $k: a sense source at each terminal of [dict get $resistor name], and the twin beside it" \
            [join [list [lindex $words 0] tw_${k}_a tw_${k}_b $sub {*}[lrange $words 4 end]]] \
            "Vtw_${k}_a $r0 tw_${k}_a dc 0 ac {tw_ac} 90" "Vtw_${k}_b tw_${k}_b $r1 dc 0"
        if {$with_twins} {
            lappend result "Rtw_$k $r0 $r1 {tw_r_$k}" "Gtw_$k $r0 $r1 $r0 $r1 {-1/tw_r_$k}"
        }
    }
    return [join $result \n]
}

# The parameter line of the copy: the sources' AC value and a starting value
# for each twin (the twin and its negative conductance cancel at any value).
proc twins::params {resistors} {
    set line ".param tw_ac=1"
    for {set k 1} {$k <= [llength $resistors]} {incr k} {
        append line " tw_r_$k=1e6"
    }
    return $line
}

# Control lines that read each body's resistance from an .ac at 1 kHz and
# echo it as "TWIN k resistance imaginary-fraction head-ratio", then set
# the twins and reset. The last operating point must be the one wanted, and
# celsius is the run's temperature.
proc twins::measure_lines {resistors celsius} {
    set lines [list "ac lin 1 1k 1k"]
    set k 0
    foreach resistor $resistors {
        incr k
        set inner [dict get $resistor inner]
        set parent [join [lrange [split [dict get $resistor path] .] 0 end-1] .]
        set a "v($parent.tw_${k}_a)"
        set b "v($parent.tw_${k}_b)"
        set t1 "v($inner.t1)"
        set t2 "v($inner.t2)"
        # ngspice reports the head's resistance at its model's tnom; the
        # circuit uses it at the run's temperature
        set model "$inner:reshead"
        lappend lines "let tw_dt = $celsius - @$model\[tnom\]" \
            "let tw_head = @r.$inner.rend1\[resistance\] * (1 + @$model\[tc1\] * tw_dt + @$model\[tc2\] * tw_dt * tw_dt)" \
            "let tw_z = ($t1 - $t2) / ($a - $t1)" \
            "let tw_r_$k = tw_head * real(tw_z)" \
            "let tw_im = abs(imag(tw_z) / real(tw_z))" \
            "let tw_heads = mag(($t2 - $b) / ($a - $t1))" \
            "echo \"TWIN $k \$&tw_r_$k \$&tw_im \$&tw_heads\""
    }
    lappend lines "alterparam tw_ac = 0"
    for {set k 1} {$k <= [llength $resistors]} {incr k} {
        lappend lines "alterparam tw_r_$k = \$&tw_r_$k"
    }
    lappend lines "reset"
    return $lines
}

# The control lines of the noise analysis from 10 Hz to 100 kHz at the
# output, the totals printed and the spectrum written to spectrum.txt.
proc twins::noise_lines {output input} {
    # the noise analysis leaves its totals as the current plot and its
    # spectrum as the one before
    return [list "noise v($output) $input dec 20 10 100k 1" "print all" \
        "setplot previous" "set wr_singlescale" "set wr_vecnames" "wrdata spectrum.txt onoise_spectrum"]
}

# The twins' resistances from the run's output, checked: one line for each
# resistor, a finite positive resistance, a real ratio, equal heads.
proc twins::read_twins {output count} {
    variable head_tolerance
    set values [dict create]
    foreach {whole k resistance imaginary heads} [regexp -all -inline -line \
            {^TWIN (\d+) (\S+) (\S+) (\S+)$} $output] {
        foreach value [list $resistance $imaginary $heads] {
            if {![string is double -strict $value]} {
                error "a garbled twin line: $whole"
            }
        }
        if {!($resistance > 0) || $resistance == Inf} {
            error "twin $k: the body's resistance is not positive and finite ($resistance)"
        }
        if {$imaginary > $head_tolerance} {
            error "twin $k: the body's AC ratio is not real (imaginary part $imaginary of the real)"
        }
        if {abs($heads - 1) > $head_tolerance} {
            error "twin $k: the two heads carry different currents (ratio $heads)"
        }
        if {[dict exists $values $k]} {
            error "twin $k: read twice"
        }
        dict set values $k $resistance
    }
    for {set k 1} {$k <= $count} {incr k} {
        if {![dict exists $values $k]} {
            error "twin $k: no resistance in the output"
        }
    }
    if {[dict size $values] != $count} {
        error "[dict size $values] twin lines for $count resistors"
    }
    return $values
}

# A spectrum table that wrdata wrote (a header of names, then frequency and
# density per row) as two lists.
proc twins::read_spectrum {path} {
    if {![file readable $path]} {
        error "no noise spectrum at $path"
    }
    set rows [split [string trim [read_file $path]] \n]
    if {[llength $rows] < 3} {
        error "the noise spectrum $path holds fewer than two points"
    }
    set freqs {}
    set densities {}
    foreach row [lrange $rows 1 end] {
        set words [regexp -all -inline {\S+} $row]
        if {[llength $words] != 2} {
            error "a garbled spectrum row: $row"
        }
        lassign $words f d
        if {![string is double -strict $f] || ![string is double -strict $d] || $d < 0 || !($f > 0)} {
            error "a garbled spectrum row: $row"
        }
        if {[llength $freqs] && $f <= [lindex $freqs end]} {
            error "the spectrum's frequencies do not rise at: $row"
        }
        lappend freqs $f
        lappend densities $d
    }
    return [list $freqs $densities]
}

# The RMS of a density in V/sqrt(Hz) over its frequencies: the power
# density times f integrated over ln f by trapezoids (a method of its own,
# not ngspice's power-law segments), then the square root.
proc twins::integrate {freqs densities} {
    if {[llength $freqs] != [llength $densities] || [llength $freqs] < 2} {
        error "a spectrum needs two or more points and a density for each frequency"
    }
    set sum 0.0
    for {set i 1} {$i < [llength $freqs]} {incr i} {
        set f0 [lindex $freqs $i-1]
        set f1 [lindex $freqs $i]
        set g0 [expr {[lindex $densities $i-1] ** 2 * $f0}]
        set g1 [expr {[lindex $densities $i] ** 2 * $f1}]
        set sum [expr {$sum + ($g0 + $g1) / 2.0 * log($f1 / $f0)}]
    }
    return [expr {sqrt($sum)}]
}

# Does our integral agree with ngspice's total?
proc twins::agree {integral total} {
    variable total_tolerance
    if {!($integral > 0) || !($total > 0)} {
        error "a noise total that is not positive: integral $integral, ngspice $total"
    }
    return [expr {abs($integral / $total - 1) <= $total_tolerance}]
}

# ngspice's output noise totals from print all in noise2: the total, and a
# dict of each device's total by its name as ngspice writes it.
proc twins::read_totals {output} {
    set total ""
    set devices [dict create]
    foreach {whole name value} [regexp -all -inline -line {^onoise_total(\S*) = (\S+)$} $output] {
        if {![string is double -strict $value] || $value < 0} {
            error "a garbled noise total: $whole"
        }
        if {$name eq ""} {
            set total $value
        } else {
            dict set devices [string range $name 1 end] $value
        }
    }
    if {$total eq ""} {
        error "no output noise total in the ngspice output"
    }
    return [list $total $devices]
}

# The devices' totals grouped by the cell's own instance below the bench's
# instance top (its trailing _N dropped, and the leading x), with each twin
# counted under the resistor it stands beside. ngspice also prints each
# device's parts (a name that extends a device's name by ".part" or
# "_part"); those are left out, and the devices must add up to the total
# within the total's tolerance. A dict of uVrms.
proc twins::terms {total devices resistors top} {
    variable total_tolerance
    set top [string tolower $top]
    set power [dict create]
    set sum 0.0
    dict for {name value} $devices {
        if {[regexp {^(.+)[._][^._]+$} $name -> device] && [dict exists $devices $device]} {
            continue
        }
        if {[regexp {^[a-z]\.([^.]+)\.rtw_(\d+)$} $name -> parent k] && $parent eq $top
                && $k >= 1 && $k <= [llength $resistors]} {
            set group [lindex [split [dict get [lindex $resistors $k-1] path] .] 1]
        } elseif {![regexp {^[a-z]\.([^.]+)\.([^.]+)} $name -> parent group] || $parent ne $top} {
            set group other
        }
        regsub {^x} $group "" group
        regsub {_[0-9]+$} $group "" group
        dict set power $group [expr {([dict exists $power $group] ? [dict get $power $group] : 0.0) + $value ** 2}]
        set sum [expr {$sum + $value ** 2}]
    }
    if {!($total > 0) || abs(sqrt($sum) / $total - 1) > $total_tolerance} {
        error [format "the devices' noise adds up to %.4g V against ngspice's total %.4g V" [expr {sqrt($sum)}] $total]
    }
    set result [dict create]
    dict for {group value} $power {
        dict set result $group [expr {sqrt($value) * 1e6}]
    }
    return $result
}

# Runs a deck with ngspice in the folder (one thread; the start-up file that
# signoff points to, or one of our own) and returns its output. Fails on a
# non-zero exit or on any error line.
proc twins::run {folder deck} {
    set path [file join $folder noise.sp]
    write_file $path $deck
    if {![info exists ::env(SPICE_USERINIT_DIR)]} {
        write_file [file join $folder .spiceinit] "set num_threads=1\nset ngbehavior=hsa"
    }
    set here [pwd]
    cd $folder
    set code [catch {exec ngspice -b noise.sp 2>@1} output]
    cd $here
    write_file [file join $folder noise.log] $output
    if {$code} {
        error "ngspice failed on [file join $folder noise.sp]: [lindex [split $output \n] end]"
    }
    set pattern {^\s*((Error|ERROR|Fatal|FATAL)\M(?!\s*=)|error:)|simulation\(s\) aborted|Timestep too small|no such command|Unable to open|^Undefined parameter}
    foreach line [split $output \n] {
        if {[regexp $pattern $line]} {
            error "ngspice reported an error in [file join $folder noise.log]: [string trim $line]"
        }
    }
    return $output
}

# The whole measurement: the copy of the netlist (with twins or without),
# the deck from the header, the bench's lines and its control lines that
# reach and check the operating point (before) and check it again after the
# reset (after), the run, and the figures. Returns a dict: integral and
# total (V), twins (ohms by k), terms (uVrms by group), resistors.
proc twins::measure {folder header netlist cell top bench before after output input {with_twins 1}} {
    set celsius [temperature [read_file $header]]
    set text [read_file $netlist]
    set resistors [find [subckts $text] $cell $top]
    write_file [file join $folder twinned.spice] [copy $text $resistors $with_twins]
    set deck [list "* noise of $cell with [expr {$with_twins ? {noise twins} : {no twins}}]" \
        ".include [file normalize $header]" ".include [file normalize [file join $folder twinned.spice]]" \
        [params $resistors] {*}$bench ".control" {*}$before {*}[measure_lines $resistors $celsius] {*}$after \
        {*}[noise_lines $output $input] ".endc" ".end"]
    set log [run $folder [join $deck \n]]
    set values [read_twins $log [llength $resistors]]
    lassign [read_spectrum [file join $folder spectrum.txt]] freqs densities
    set integral [integrate $freqs $densities]
    lassign [read_totals $log] total devices
    if {![agree $integral $total]} {
        error [format "the integral of the output density, %.4g V, is not ngspice's total %.4g V" $integral $total]
    }
    return [dict create integral $integral total $total twins $values resistors $resistors \
        terms [terms $total $devices $resistors $top]]
}

# The run's temperature from the header's one .temp line.
proc twins::temperature {header} {
    set found [regexp -all -inline -line -nocase {^\s*\.temp\s+(\S+)\s*$} $header]
    if {[llength $found] != 2} {
        error "the header needs one .temp line, not [expr {[llength $found] / 2}]"
    }
    set celsius [lindex $found 1]
    if {![string is double -strict $celsius]} {
        error "the header's temperature is not a number: $celsius"
    }
    return $celsius
}

proc twins::write_file {path text} {
    set handle [open $path w]
    puts $handle $text
    close $handle
}

proc twins::read_file {path} {
    if {![file readable $path]} {
        error "no file $path"
    }
    return [gossamer::read_text $path]
}
