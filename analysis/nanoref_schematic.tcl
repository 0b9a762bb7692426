#!/usr/bin/env tclsh
# make schematic: the reference's schematic held to its specification. Once
# a layout exists, signoff judges only the extracted netlists, so this
# script runs every bench of signoff/nanoref.toml on the schematic with
# `signoff sim --schematic` at every corner, keeps each run's printed
# figures (each signoff sim rewrites spec/values.csv, so every bench runs
# into a folder of its own under build/schematic), and holds them to the
# rows of signoff/nanoref.limits.toml: the worst corner of each row, and the
# mismatch row's statistic over its samples from each sample's log. A row
# whose bench is not written is open only when signoff/pending lists
# nanoref:spec:ROW; stretch rows are printed and gate nothing. Exits
# non-zero when a binding row is missed, or is not measured and not listed.

source [file join [file dirname [file normalize [info script]]] nanoref_drift.tcl]
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] tcl]
package require gossamer

namespace eval check {
    variable config signoff/nanoref.toml
    variable limits signoff/nanoref.limits.toml
    variable pending signoff/pending
    variable folder build/schematic
    variable block nanoref
}

# The pending list's keys.
proc check::pending_keys {text} {
    set keys {}
    foreach line [split $text \n] {
        if {[regexp {^(\S+)\s+\S} $line -> key]} {
            lappend keys $key
        }
    }
    return $keys
}

# A row's verdict from one figure per corner: {met|missed corner value margin}.
proc check::judge {row figures} {
    if {![dict size $figures]} {
        error "row [dict get $row name]: no figure to judge"
    }
    lassign [drift::worst_corner $row $figures] corner value margin
    return [list [expr {$margin >= 0 ? "met" : "missed"}] $corner $value $margin]
}

# The statistic of a mismatch row over its samples' values.
proc check::statistic {values statistic} {
    set count [llength $values]
    if {$count < 2} {
        error "a statistic needs two or more samples, not $count"
    }
    set mean [expr {[tcl::mathop::+ {*}$values] / double($count)}]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $mean) ** 2}]
    }
    set sigma [expr {sqrt($sum / ($count - 1))}]
    switch -- $statistic {
        mean { return $mean }
        sigma { return $sigma }
        sigma/mean { return [expr {$sigma / $mean}] }
        3sigma { return [expr {3 * $sigma}] }
        default { error "an unknown statistic '$statistic'" }
    }
}

# Each sample's value of a figure from the sample folders of a signoff sim
# run (spec/BENCH/CORNER_sample_K/run.log), in sample order. A sample
# without the figure, or with an error in its log, is voided and named.
proc check::sample_values {out bench corner figure count} {
    set values {}
    set voided {}
    for {set k 1} {$k <= $count} {incr k} {
        set log [file join $out spec $bench ${corner}_sample_$k run.log]
        if {![file readable $log]} {
            lappend voided "sample $k: no log"
            continue
        }
        set text [gossamer::read_text $log]
        if {[regexp -line {^Error: (.*)$} $text -> message]} {
            lappend voided "sample $k: $message"
            continue
        }
        if {![regexp -line "^$figure = (\\S+)\$" $text -> value] || ![sizing::finite $value]} {
            lappend voided "sample $k: no $figure"
            continue
        }
        lappend values $value
    }
    return [list $values $voided]
}

# Runs signoff sim; returns {ran output}. signoff exits 1 when a row misses,
# which is a run like any other; another status is a failed run. Tcl's own
# note of the child's exit is left out of the output.
proc check::run {args} {
    set status [catch {exec signoff sim {*}$args 2>@1} output options]
    regsub {\nchild process exited abnormally$} $output "" output
    if {$status} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS" || [lindex $code 2] != 1} {
            return [list 0 $output]
        }
    }
    return [list 1 $output]
}

proc check::main {} {
    variable config
    variable limits
    variable pending
    variable folder
    variable block
    file mkdir $folder
    set rows [drift::read_limits [gossamer::read_text $limits] $limits]
    set corners [lmap corner [sizing::read_corners $limits] {dict get $corner name}]
    set listed [pending_keys [gossamer::read_text $pending]]

    # each bench once at every corner, into its own folder
    set outputs [dict create]
    foreach row $rows {
        lassign [split [dict get $row figure] .] bench figure
        if {$bench eq $block || [dict exists $row samples] || [dict exists $outputs $bench]} continue
        lassign [run $config $bench --schematic --samples 0 --out [file join $folder $bench]] ran output
        sizing::write_file [file join $folder $bench.log] $output
        dict set outputs $bench [list $ran $output]
    }

    set failed 0
    foreach row $rows {
        set name [dict get $row name]
        lassign [split [dict get $row figure] .] bench figure
        set kind [expr {[dict get $row stretch] ? "stretch row" : "row"}]
        set verdict ""
        if {$bench eq $block} {
            set verdict [list "not measured" "a figure of the layout, which the schematic has none of"]
        } elseif {[dict exists $row samples]} {
            set count [dict get $row samples]
            set out [file join $folder ${bench}_samples]
            lassign [run $config $bench --schematic --corner [lindex $corners 0] --samples $count --out $out] ran output
            sizing::write_file [file join $folder ${bench}_samples.log] $output
            lassign [sample_values $out $bench [lindex $corners 0] $figure $count] values voided
            if {[llength $voided]} {
                set verdict [list "not measured" "voided [join $voided {; }]"]
            } else {
                set value [statistic $values [dict get $row statistic]]
                set margin [lindex [drift::row_margin $row $value] 0]
                set verdict [list [expr {$margin >= 0 ? "met" : "missed"}] \
                    [format "%.6g (%s of %d samples at %s)" $value [dict get $row statistic] $count [lindex $corners 0]]]
            }
        } else {
            lassign [dict get $outputs $bench] ran output
            if {[catch {drift::read_figures $output $bench $corners [list $figure]} figures]} {
                if {!$ran} {
                    set figures "signoff sim failed: [lindex [split [string trim $output] \n] end]"
                }
                set verdict [list "not measured" $figures]
            } else {
                set values [dict create]
                dict for {corner set} $figures {
                    dict set values $corner [dict get $set $figure]
                }
                lassign [judge $row $values] state corner value margin
                set verdict [list $state [format "%.6g %s at %s (margin %+.4g)" $value \
                    [expr {[dict exists $row unit] ? [dict get $row unit] : ""}] $corner $margin]]
            }
        }
        lassign $verdict state text
        set key "$block:spec:$name"
        if {$state eq "not measured" && $key in $listed} {
            set state "open"
            append text " (listed in signoff/pending)"
        }
        puts "$kind $name: $state: $text"
        if {![dict get $row stretch] && $state in {missed {not measured}}} {
            set failed 1
        }
    }
    if {$failed} {
        puts "SCHEMATIC FAIL"
        return 1
    }
    puts "SCHEMATIC PASS (every binding row measured on the schematic is met; open rows are listed in signoff/pending)"
    return 0
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {check::main} code]} {
        puts stderr "schematic: $code"
        exit 1
    }
    exit $code
}
