#!/usr/bin/env tclsh
# make mc N=400: more mismatch samples of the reference's op bench than the
# specification's 40, on the schematic at tt, with signoff's fixed seeds
# (sample k draws seed k, so the first 40 are the mismatch row's). Writes
# build/mc/stats.txt and a histogram of VREF, build/mc/histogram.png, and
# prints the statistics of all samples and of the first 40 beside the
# figure signoff gives its own run. A sample that the state check voids is
# reported with its R1 drop against the 0.5 to 1.5 window; any voided
# sample makes the run exit non-zero.
#
#   tclsh analysis/nanoref_mc.tcl N

source [file join [file dirname [file normalize [info script]]] nanoref_schematic.tcl]

namespace eval mc {
    variable folder build/mc
    # two-sided 95 % normal quantile for the confidence interval of sigma
    variable z95 1.959964
}

# Mean, sigma (n - 1), sigma/mean and the 95 % interval of sigma/mean by
# the large-sample rule sigma (1 +- z / sqrt(2 (n - 1))), as a dict.
proc mc::summary {values} {
    variable z95
    set count [llength $values]
    set mean [check::statistic $values mean]
    set sigma [check::statistic $values sigma]
    set spread [expr {$z95 / sqrt(2.0 * ($count - 1))}]
    return [dict create count $count mean $mean sigma $sigma ratio [expr {$sigma / $mean}] \
        low [expr {$sigma / $mean * (1 - $spread)}] high [expr {$sigma / $mean * (1 + $spread)}]]
}

# Counts of values in bins equal bins from the least to the greatest.
proc mc::bins {values count} {
    set least [tcl::mathfunc::min {*}$values]
    set most [tcl::mathfunc::max {*}$values]
    set width [expr {($most - $least) / double($count)}]
    set bins [lrepeat $count 0]
    foreach value $values {
        set k [expr {$width > 0 ? min($count - 1, int(($value - $least) / $width)) : 0}]
        lset bins $k [expr {[lindex $bins $k] + 1}]
    }
    return [list $least $width $bins]
}

# A grey-scale PNG of a bar chart: one bar per bin on a white ground, with
# a grey axis line. Written with Tcl's zlib.
proc mc::png {path bins {width 400} {height 240}} {
    set tallest [tcl::mathfunc::max 1 {*}$bins]
    set count [llength $bins]
    set bar [expr {max(1, ($width - 20) / $count)}]
    set rows {}
    for {set y 0} {$y < $height} {incr y} {
        set row [binary format c 0]
        set level [expr {double($height - 20 - $y) / ($height - 30) * $tallest}]
        for {set x 0} {$x < $width} {incr x} {
            set k [expr {($x - 10) / $bar}]
            set shade 255
            if {$y == $height - 20} {
                set shade 128
            } elseif {$x >= 10 && $k < $count && $y < $height - 20 && [lindex $bins $k] > 0 && [lindex $bins $k] >= $level} {
                set shade [expr {($x - 10) % $bar == 0 ? 255 : 40}]
            }
            append row [binary format c $shade]
        }
        append rows $row
    }
    set data [binary format a8 "\x89PNG\r\n\x1a\n"]
    append data [chunk IHDR [binary format IIccccc $width $height 8 0 0 0 0]]
    append data [chunk IDAT [zlib compress $rows]]
    append data [chunk IEND ""]
    set handle [open $path wb]
    puts -nonewline $handle $data
    close $handle
}

proc mc::chunk {kind body} {
    return [binary format I [string length $body]]$kind$body[binary format I [zlib crc32 $kind$body]]
}

proc mc::main {argv} {
    variable folder
    set count [lindex $argv 0]
    if {![string is integer -strict $count] || $count < 2} {
        error "give the sample count, 2 or more (make mc N=400)"
    }
    file mkdir $folder
    set out [file join $folder run]
    lassign [check::run $check::config op --schematic --corner tt --samples $count --out $out] ran output
    sizing::write_file [file join $folder run.log] $output
    lassign [check::sample_values $out op tt vref_v $count] values voided
    set lines {}
    foreach entry $voided {
        if {[regexp {R1 drop (\S+) V is (\S+) of expected} $entry -> drop ratio]} {
            lappend lines "voided $entry (R1 drop ratio $ratio against the window 0.5 to 1.5)"
        } else {
            lappend lines "voided $entry"
        }
    }
    if {[llength $values] < 2} {
        error "fewer than two samples ran: [join $lines {; }]"
    }
    set all [summary $values]
    set first [summary [lrange $values 0 39]]
    set signoff ""
    regexp -line {^row mismatch, \S+ on the schematic: (\S+) } $output -> signoff
    foreach {label stats} [list "all $count samples" $all "the first [dict get $first count]" $first] {
        lappend lines [format "%s: mean %.5f V, sigma %.3f mV, sigma/mean %.4f %% (95 %% interval %.4f to %.4f %%)" \
            $label [dict get $stats mean] [expr {[dict get $stats sigma] * 1e3}] [expr {[dict get $stats ratio] * 100}] \
            [expr {[dict get $stats low] * 100}] [expr {[dict get $stats high] * 100}]]
    }
    lappend lines "signoff's own sigma/mean of this run's $count samples: $signoff"
    lassign [bins $values 20] least width counts
    lappend lines [format "histogram: 20 bins of %.3f mV from %.5f V: %s" [expr {$width * 1e3}] $least [join $counts]]
    sizing::write_file [file join $folder stats.txt] [join $lines \n]
    png [file join $folder histogram.png] $counts
    puts [join $lines \n]
    return [expr {[llength $voided] ? 1 : 0}]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {mc::main $argv} code]} {
        puts stderr "mc: $code"
        exit 1
    }
    exit $code
}
