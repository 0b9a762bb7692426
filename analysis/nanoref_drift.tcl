#!/usr/bin/env tclsh
# The drift study of nanoref. The combined models that signoff loads give
# res_xhigh_po no temperature drift, so this script writes a copy of the
# schematic whose resistor bodies scale with a parameter rdrift, and copies of
# the temp and line benches that set rdrift to silicon's drift at each
# temperature. It runs both benches at every corner through signoff sim, on
# the copies and on the signed-off configuration, and prints the figures side
# by side with each drift-restored figure's margin to its row of the limits.

source [file join [file dirname [file normalize [info script]]] nanoref_sizing.tcl]

namespace eval drift {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable block nanoref
    variable folder build/drift
    variable limits_file signoff/nanoref.limits.toml
    variable signed_config signoff/nanoref.toml
    variable schematic blocks/nanoref/nanoref.spice
    variable bench_folder benches/nanoref
    variable benches {temp line}
    variable resistor sky130_fd_pr__res_xhigh_po_0p35

    # the kit's res_xhigh_po body length is l less this, in um
    variable length_offset 0.0592
}

# Netlist

# one resistor's body scaled by rdrift
proc drift::rewrite_resistor {line} {
    variable resistor
    variable length_offset
    set words [regexp -all -inline {\S+} $line]
    if {[llength $words] < 6 || ![string match -nocase x* [lindex $words 0]]
            || ![string equal -nocase [lindex $words 4] $resistor]} {
        error "unparsed resistor line: $line"
    }
    set found {}
    set index 5
    foreach parameter [lrange $words 5 end] {
        if {![regexp {^(\w+)=(\S+)$} $parameter -> key value]} {
            error "unparsed resistor line: $line"
        }
        if {[string equal -nocase $key l]} {
            lappend found $index $value
        }
        incr index
    }
    if {[llength $found] != 2} {
        error "a resistor line without exactly one l=: $line"
    }
    lassign $found index length
    if {![sizing::finite $length] || $length <= $length_offset} {
        error "a resistor line with a length of '$length': $line"
    }
    set body [format %.12g [expr {$length - $length_offset}]]
    lset words $index "l={$length_offset + $body * rdrift}"
    return [join $words]
}

proc drift::rewrite_netlist {text} {
    variable resistor
    set lines {}
    set count 0
    foreach line [split $text \n] {
        if {![string match {\**} [string trim $line]] && [string match -nocase "*$resistor*" $line]} {
            set line [rewrite_resistor $line]
            incr count
        }
        lappend lines $line
    }
    if {!$count} {
        error "no $resistor instance in the netlist"
    }
    return [join $lines \n]
}

# Benches

# a negative number in parentheses
proc drift::control_number {value} {
    return [expr {$value < 0 ? "($value)" : $value}]
}

# rdrift at the temperature celsius
proc drift::control_lines {drift celsius} {
    foreach key {tc1 tc2 tnom} {
        if {![dict exists $drift $key] || ![sizing::finite [dict get $drift $key]]} {
            error "the drift holds no number for $key: $drift"
        }
    }
    set offset "($celsius - [control_number [dict get $drift tnom]])"
    set factor "1 + ([dict get $drift tc1]) * $offset + ([dict get $drift tc2]) * $offset * $offset"
    return [list "let drift_now = $factor" {alterparam rdrift = $&drift_now}]
}

# the one line matching pattern
proc drift::anchor {lines pattern deck} {
    set found [lsearch -all -exact [lmap line $lines {string match $pattern [string trim $line]}] 1]
    if {[llength $found] != 1} {
        error "$deck: [llength $found] lines match '$pattern', where the study needs one"
    }
    return [lindex $found 0]
}

# rdrift declared after the title
proc drift::declare_drift {text deck} {
    set lines [split $text \n]
    if {[string trim [lindex $lines 0]] eq ""} {
        error "$deck: no title line"
    }
    if {[regexp {\mrdrift\M} $text]} {
        error "$deck: already names rdrift"
    }
    return [linsert $lines 1 {.param rdrift=1}]
}

# Each point's nodesets.inc ends in a reset, which applies the alterparam
# set just before it.
proc drift::temp_deck {text drift {deck temp.sp}} {
    set lines [declare_drift $text $deck]
    set loop [anchor $lines {foreach celsius *} $deck]
    set nodesets [anchor $lines {.include nodesets.inc} $deck]
    if {$nodesets < $loop} {
        error "$deck: the nodesets come before the temperature loop"
    }
    foreach line [lrange $lines $loop+1 $nodesets-1] {
        if {[string trim $line] eq "end"} {
            error "$deck: the nodesets lie outside the temperature loop"
        }
    }
    set inserted [lmap line [control_lines $drift {$celsius}] {string cat "  " $line}]
    return [join [linsert $lines $nodesets {*}$inserted] \n]
}

# corner.inc leaves the corner's temperature in the vector kt, and the
# first reset in the supply loop applies the alterparam.
proc drift::line_deck {text drift {deck line.sp}} {
    set lines [declare_drift $text $deck]
    set corner [anchor $lines {.include corner.inc} $deck]
    return [join [linsert $lines $corner+1 {*}[control_lines $drift kt]] \n]
}

proc drift::config_text {schematic bench_folder} {
    variable block
    variable limits_file
    set lines [list "# $block with the res_xhigh_po drift restored, written by analysis/nanoref_drift.tcl" \
        "include = \"$limits_file\"" \
        "name = \"${block}_drift\"" "" \
        {[library]} "cells = \[\"$block\"\]" {layout = ""} "schematic = \"$schematic\""]
    foreach bench {op temp line} {
        lappend lines "" {[[bench]]} "name = \"$bench\"" "deck = \"$bench_folder/$bench.sp\""
    }
    return [join $lines \n]
}

# The signed-off configuration under a name of the study's own, so that its
# runs land in a folder that no other run of the project empties.
proc drift::signed_config_text {} {
    variable block
    variable signed_config
    return [join [list "# the signed-off $block, under the drift study's own run folder" \
        "include = \"$signed_config\"" "name = \"${block}_drift_signed\""] \n]
}

# copies and configurations
proc drift::prepare {drift} {
    variable folder
    variable schematic
    variable bench_folder
    variable block
    file mkdir $folder
    file delete -force [file join $folder report.txt] [file join $folder benches] \
        {*}[glob -nocomplain -directory $folder *.log]
    file mkdir [file join $folder benches]

    set drifted_schematic [file join $folder $block.spice]
    sizing::write_file $drifted_schematic [rewrite_netlist [string trimright [sizing::read_file $schematic] \n]]

    set copies [file join $folder benches]
    set files [glob -nocomplain -types f -directory $bench_folder *]
    if {![llength $files]} {
        error "no bench in $bench_folder"
    }
    foreach path $files {
        file copy -force $path $copies
    }
    foreach bench {temp line} {
        set path [file join $copies $bench.sp]
        set text [string trimright [sizing::read_file $path] \n]
        sizing::write_file $path [${bench}_deck $text $drift $bench_folder/$bench.sp]
    }

    set drift_config [file join $folder ${block}_drift.toml]
    sizing::write_file $drift_config [config_text $drifted_schematic $copies]
    set signed [file join $folder ${block}_signed.toml]
    sizing::write_file $signed [signed_config_text]
    foreach config [list $drift_config $signed] {
        if {[catch {exec signoff validate $config 2>@1} output]} {
            error "signoff refuses $config: $output"
        }
    }
    return [list $signed $drift_config]
}

# Limits

# [[spec]] tables of a TOML text
proc drift::read_limits {text {source limits}} {
    set rows {}
    set current {}
    set inside 0
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {[string match {\[*} $line]} {
            if {$inside} {
                lappend rows [finish_row $current $source]
            }
            set inside [expr {$line eq {[[spec]]}}]
            set current {}
            continue
        }
        if {!$inside || $line eq "" || [string match #* $line]} {
            continue
        }
        if {![regexp {^(\w+)\s*=\s*(.*)$} $line -> key raw]} {
            error "$source line $number is not a key and a value: $line"
        }
        dict set current $key [toml_value $raw "$source line $number"]
    }
    if {$inside} {
        lappend rows [finish_row $current $source]
    }
    if {![llength $rows]} {
        error "no \[\[spec\]\] row in $source"
    }
    return $rows
}

# arrays and inline tables kept as written
proc drift::toml_value {raw where} {
    if {[regexp {^"([^"]*)"\s*(#.*)?$} $raw -> text]} {
        return $text
    }
    set raw [string trim [regsub {\s+#[^"\]\}]*$} $raw {}]]
    if {$raw in {true false}} {
        return [expr {$raw eq "true"}]
    }
    if {[string is double -strict $raw] || [regexp {^[\[\{].*[\]\}]$} $raw]} {
        return $raw
    }
    error "$where holds an unparsed value: $raw"
}

proc drift::finish_row {row source} {
    foreach key {name figure} {
        if {![dict exists $row $key]} {
            error "a \[\[spec\]\] row of $source without $key: $row"
        }
    }
    set name [dict get $row name]
    if {![regexp {^\w+\.\w+$} [dict get $row figure]]} {
        error "row $name of $source: the figure '[dict get $row figure]' is not BENCH.NAME"
    }
    if {![dict exists $row max] && ![dict exists $row min]} {
        error "row $name of $source has neither max nor min"
    }
    foreach key {max min} {
        if {[dict exists $row $key] && ![sizing::finite [dict get $row $key]]} {
            error "row $name of $source: $key '[dict get $row $key]' is not a number"
        }
    }
    if {![dict exists $row stretch]} {
        dict set row stretch 0
    }
    if {[dict get $row stretch] ni {0 1}} {
        error "row $name of $source: stretch is not true or false"
    }
    return $row
}

# Rows that one figure per corner of the study's benches decides. Mismatch
# rows are judged over samples, not corners, and are left out.
proc drift::study_rows {rows benches} {
    set chosen {}
    foreach row $rows {
        lassign [split [dict get $row figure] .] bench
        if {$bench ni $benches || [dict exists $row samples]} {
            continue
        }
        if {[dict exists $row at]} {
            error "row [dict get $row name] is judged at several points, which this study does not read"
        }
        lappend chosen $row
    }
    foreach bench $benches {
        if {![llength [lsearch -all -glob [lmap row $chosen {dict get $row figure}] $bench.*]]} {
            error "no \[\[spec\]\] row reads a figure of $bench"
        }
    }
    return $chosen
}

proc drift::row_corners {row corners} {
    if {![dict exists $row corners]} {
        return $corners
    }
    return [lmap {whole name} [regexp -all -inline {"([^"]*)"} [dict get $row corners]] {set name}]
}

# least margin to a row's limits
proc drift::row_margin {row value} {
    set best {}
    foreach sense {max min} {
        if {![dict exists $row $sense]} {
            continue
        }
        set margin [sizing::margin $value [dict get $row $sense] $sense]
        if {$best eq "" || $margin < [lindex $best 0]} {
            set best [list $margin $sense [dict get $row $sense]]
        }
    }
    return $best
}

# corner of the least margin
proc drift::worst_corner {row figures} {
    set pairs {}
    dict for {corner value} $figures {
        lappend pairs [list $corner [lindex [row_margin $row $value] 0]]
    }
    lassign [sizing::worst $pairs] corner margin
    return [list $corner [dict get $figures $corner] $margin]
}

# Runs

# each corner's figures from signoff sim
proc drift::read_figures {output bench corners needed} {
    set figures [dict create]
    foreach line [split $output \n] {
        if {![regexp "^$bench (\\S+): (.*)\$" $line -> corner body]} {
            continue
        }
        if {$corner ni $corners} {
            error "$bench: a line for corner $corner, which the limits do not name: $line"
        }
        if {[dict exists $figures $corner]} {
            error "$bench: two lines for corner $corner"
        }
        if {[string match *ngspice:* $body]} {
            error "$bench failed at $corner: $body"
        }
        set values [dict create]
        foreach item [split $body ,] {
            if {![regexp {^\s*(\w+)=(\S+)\s*$} $item -> name value] || ![sizing::finite $value]} {
                error "$bench at $corner: a garbled figure line: $line"
            }
            dict set values $name $value
        }
        dict set figures $corner $values
    }
    foreach corner $corners {
        if {![dict exists $figures $corner]} {
            error "$bench: no figures for corner $corner"
        }
        foreach name $needed {
            if {![dict exists $figures $corner $name]} {
                error "$bench at $corner: no $name"
            }
        }
    }
    return $figures
}

# signoff exits 1 when a row misses, and the study reads that run like any
# other. The figure lines tell a failed run.
proc drift::simulate {config bench log} {
    set status [catch {exec signoff sim $config $bench --schematic 2>@1} output options]
    sizing::write_file $log $output
    if {$status} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS" || [lindex $code 2] != 1} {
            error "signoff sim $config $bench failed (see $log): [lindex [split [string trim $output] \n] end]"
        }
    }
    return $output
}

# Report

proc drift::limit_text {row} {
    set parts {}
    if {[dict exists $row min]} {
        lappend parts "min [dict get $row min]"
    }
    if {[dict exists $row max]} {
        lappend parts "max [dict get $row max]"
    }
    if {[dict get $row stretch]} {
        lappend parts stretch
    }
    return [join $parts {, }]
}

# three columns under a row's heading
proc drift::group_width {row width} {
    lassign [split [dict get $row figure] .] bench figure
    return [expr {max(3 * $width, [string length "$figure ([limit_text $row])"] + 1)}]
}

proc drift::report_text {corners rows signed drifted drift} {
    variable block
    set lines [list [format "%s drift study: temp and line on the schematic, signed off and with the res_xhigh_po drift restored (tc1 %s, tc2 %s about %s C)" \
        $block [dict get $drift tc1] [dict get $drift tc2] [dict get $drift tnom]] ""]

    set width 10
    set heading [format %-10s ""]
    set names [format %-10s corner]
    foreach row $rows {
        lassign [split [dict get $row figure] .] bench figure
        set group [group_width $row $width]
        append heading [format "  %-*s" $group "$figure ([limit_text $row])"]
        append names [format "  %*s%*s%*s%*s" $width signed $width drift $width margin [expr {$group - 3 * $width}] ""]
    }
    lappend lines [string trimright $heading] [string trimright $names]
    foreach corner $corners {
        set text [format %-10s $corner]
        foreach row $rows {
            lassign [split [dict get $row figure] .] bench figure
            set group [group_width $row $width]
            set before [dict get $signed $bench $corner $figure]
            set after [dict get $drifted $bench $corner $figure]
            set margin [lindex [row_margin $row $after] 0]
            append text [format "  %*.5g%*.5g%+*.4g%*s" $width $before $width $after $width $margin [expr {$group - 3 * $width}] ""]
        }
        lappend lines [string trimright $text]
    }
    lappend lines ""

    set missed {}
    foreach row $rows {
        if {[dict get $row stretch]} {
            continue
        }
        lassign [split [dict get $row figure] .] bench figure
        set values [dict create]
        foreach corner [row_corners $row $corners] {
            if {![dict exists $drifted $bench $corner]} {
                error "row [dict get $row name] names corner $corner, which the runs do not hold"
            }
            dict set values $corner [dict get $drifted $bench $corner $figure]
        }
        lassign [worst_corner $row $values] corner value margin
        if {$margin < 0} {
            lassign [row_margin $row $value] margin sense limit
            lappend missed "$block:study:drift [dict get $row name] $value at $corner (limit $limit)"
        }
    }
    if {[llength $missed]} {
        lappend lines {*}$missed
    } else {
        lappend lines "drift study: every binding row holds with the drift restored"
    }
    return [join $lines \n]
}

proc drift::main {} {
    variable root
    variable folder
    variable limits_file
    variable benches
    variable block
    cd $root
    set drift $sizing::drift

    set corners [lmap corner [sizing::read_corners $limits_file] {dict get $corner name}]
    set rows [study_rows [read_limits [sizing::read_file $limits_file] $limits_file] $benches]
    lassign [prepare $drift] signed_config drift_config

    set figures [dict create]
    foreach label {signed drifted} config [list $signed_config $drift_config] {
        foreach bench $benches {
            set needed [lmap row $rows {
                lassign [split [dict get $row figure] .] owner name
                if {$owner ne $bench} continue
                set name
            }]
            set output [simulate $config $bench [file join $folder $label.$bench.log]]
            dict set figures $label $bench [read_figures $output $bench $corners $needed]
        }
    }

    set text [report_text $corners $rows [dict get $figures signed] [dict get $figures drifted] $drift]
    puts $text
    sizing::write_file [file join $folder report.txt] $text
    return 0
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {drift::main} status]} {
        puts stderr "drift study could not run: $status"
        exit 1
    }
    exit $status
}
