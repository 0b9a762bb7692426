# Procedures shared by the test files that run Magic, ngspice or signoff

package require gossamer

# Draws one case through tcl/build.tcl (or another copy of it) into its own
# folder; returns {status output}
proc draw_case {path folder {script tcl/build.tcl}} {
    set magicrc [gossamer::magic_rcfile]
    file delete -force $folder
    set status [catch {
        exec env GOSSAMER_CASE=$path GOSSAMER_BUILD=$folder \
            magic -dnull -noconsole -rcfile $magicrc $script 2>@1
    } output]
    return [list $status $output]
}

# Has Magic extract a flattened copy of a drawn cell in its folder, after
# erasing every layer in each box of `cuts` (in Magic internal units);
# returns the .ext file's path.
proc extract_cell {folder cell {cuts {}}} {
    return [gossamer::extract_flat [file join $folder $cell.mag] $folder $cuts]
}

# port labels and instance names read back from a written .mag
proc mag_contents {path} {
    set text [read_text $path]
    set labels {}
    set instances {}
    set lines [split $text "\n"]
    foreach line $lines next [lrange $lines 1 end] {
        if {[regexp {^[rf]label (\S+) .* (\S+)$} $line -> layer name] && [string match "port *" $next]} {
            lappend labels $name $layer
        }
        if {[regexp {^use (\S+)\s+(\S+)} $line -> cell name]} {
            lappend instances $name
        }
    }
    return [dict create labels $labels instances $instances]
}

# Unit origins by letter from a written .mag; every unit is the same cell
# in the same orientation, so origins stand for box centres here.
proc unit_origins {path} {
    set lines [split [read_text $path] "\n"]
    set origins [dict create]
    set name ""
    foreach line $lines {
        if {[regexp {^use\s+\S+\s+(\S+)$} $line -> name]} {
            continue
        }
        if {$name ne "" && [regexp {^transform (-?\d+) (-?\d+) (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line -> a b c d e f]} {
            if {[list $a $b $d $e] ne {1 0 0 1}} {
                error "$path: unit $name is rotated or mirrored"
            }
            dict lappend origins [lindex [split $name _] 0] [list $c $f]
            set name ""
        }
    }
    if {[dict size $origins] == 0} {
        error "$path: no unit found"
    }
    return $origins
}

# Boxes of the given layers in a .mag's text, each as {layer x0 y0 x1 y1}
# in the .mag's own units
proc mag_rects {text layers} {
    set rects {}
    set layer ""
    foreach line [split $text "\n"] {
        if {[regexp {^<< (\S+) >>$} $line -> layer]} {
            continue
        }
        if {$layer ni $layers || ![string match "rect *" $line]} {
            continue
        }
        if {![regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line -> x0 y0 x1 y1]} {
            error "unreadable box under << $layer >>: '$line'"
        }
        lappend rects [list $layer $x0 $y0 $x1 $y1]
    }
    return $rects
}

# x extent of the diffusion in a unit cell's .mag text, gates included
proc unit_diffusion {text} {
    set rects [mag_rects $text {ndiff ndiffc pdiff pdiffc nmos nmoslvt pmos pmoslvt pmoshvt}]
    if {![llength $rects]} {
        error "no diffusion in the unit cell"
    }
    set left [tcl::mathfunc::min {*}[lmap rect $rects {lindex $rect 1}]]
    set right [tcl::mathfunc::max {*}[lmap rect $rects {lindex $rect 3}]]
    return [list $left $right]
}

# Gaps between the diffusions of neighbouring units in every row of a
# drawn group, in the .mag's units, from the unit cell and the unit origins
# in the mag folder; a negative gap is an overlap.
proc row_gaps {folder cell} {
    lassign [unit_diffusion [read_text [file join $folder ${cell}_unit.mag]]] left right
    set rows [dict create]
    dict for {letter places} [unit_origins [file join $folder $cell.mag]] {
        foreach place $places {
            lassign $place x y
            dict lappend rows $y $x
        }
    }
    set gaps {}
    dict for {y places} $rows {
        set places [lsort -integer $places]
        foreach here [lrange $places 0 end-1] there [lrange $places 1 end] {
            lappend gaps [expr {$there - $here - ($right - $left)}]
        }
    }
    return [lsort -unique -integer $gaps]
}

# each letter's mean origin, in Magic's units of the .mag
proc letter_centroids {origins} {
    set centroids {}
    dict for {letter places} $origins {
        if {$letter eq "D"} {
            continue
        }
        set sumx 0
        set sumy 0
        foreach place $places {
            lassign $place x y
            incr sumx $x
            incr sumy $y
        }
        lappend centroids $letter [list [expr {double($sumx) / [llength $places]}] [expr {double($sumy) / [llength $places]}]]
    }
    return $centroids
}

# the kit's combined model library, which signoff loads too
proc kit_library {} {
    return [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
}

# a figure that ngspice printed as "name = value" in a run's output
proc printed_figure {output figure run} {
    if {![regexp "\\m$figure = (\[0-9.eE+-\]+)" $output -> value]} {
        error "no $figure in the ngspice output of $run: $output"
    }
    return $value
}

# the package's reader, loaded above
interp alias {} read_text {} gossamer::read_text

proc write_text {path text} {
    set handle [open $path w]
    puts $handle $text
    close $handle
}

# Runs decks side by side, each in its own folder under the given folder
# with one thread, and returns what ngspice printed for each.  Decks and the
# result are dicts by name.  With checked 0 a run that exits non-zero is
# returned like any other, for decks that stop on purpose with quit 1.
proc run_ngspice_all {folder decks {checked 1}} {
    set here [pwd]
    set channels [dict create]
    try {
        dict for {name deck} $decks {
            set run [file join $folder $name]
            file mkdir $run
            set handle [open [file join $run .spiceinit] w]
            puts $handle "set num_threads=1\nset ngbehavior=hsa"
            close $handle
            set handle [open [file join $run run.sp] w]
            puts $handle $deck
            close $handle
            cd $run
            dict set channels $name [open "|ngspice -b run.sp 2>@1"]
            cd $here
        }
    } finally {
        cd $here
    }
    set outputs [dict create]
    set failed {}
    dict for {name channel} $channels {
        set output [read $channel]
        if {[catch {close $channel}] && $checked && $failed eq ""} {
            set failed "ngspice failed on $name: $output"
        }
        dict set outputs $name $output
    }
    if {$failed ne ""} {
        error $failed
    }
    return $outputs
}

proc run_ngspice {folder name deck {checked 1}} {
    return [dict get [run_ngspice_all $folder [dict create $name $deck] $checked] $name]
}

# Runs a bench with signoff on the schematic at tt, returns its output, and
# keeps it for the tests after.  With mismatch samples a row may miss, which
# makes signoff exit 1, so that status is taken; the figures are still read.
proc bench_output {bench samples {config signoff/prims.toml}} {
    if {[dict exists $::bench_outputs $config,$bench,$samples]} {
        return [dict get $::bench_outputs $config,$bench,$samples]
    }
    set status [catch {exec signoff sim $config $bench --corner tt --schematic --samples $samples 2>@1} output options]
    if {$status && !($samples > 0 && [lindex [dict get $options -errorcode] 0] eq "CHILDSTATUS"
            && [lindex [dict get $options -errorcode] 2] == 1)} {
        error "signoff sim $bench failed: $output"
    }
    dict set ::bench_outputs $config,$bench,$samples $output
    return $output
}

# Each test file sources this one, so the outputs already kept stay.
if {![info exists ::bench_outputs]} {
    set ::bench_outputs [dict create]
}

proc nominal_figure {output bench name} {
    if {![regexp "$bench tt: \[^\\n\]*\\m$name=(\[0-9.eE+-\]+)" $output -> value]} {
        error "no $name in the output of $bench: $output"
    }
    return $value
}

proc sigma_figure {output bench name} {
    if {![regexp "$bench tt mismatch: \[^\\n\]*\\m$name=\[^(\]*\\(sigma (\[0-9.eE+-\]+)\\)" $output -> value]} {
        error "no mismatch sigma of $name in the output of $bench: $output"
    }
    return $value
}

# A case that is known to miss.  The script returns "" when the case is met
# and otherwise the figure that misses; a miss is printed and listed apart
# from the failures, while an error in the script fails like any test.
proc listed_miss {name description script} {
    lassign [miss_outcome $script] outcome text
    switch -- $outcome {
        met {
            test $name $description -body {} -result {}
        }
        miss {
            lappend ::listed_misses "$name ($description): $text"
            puts "listed miss $name: $text"
        }
        default {
            test $name $description -body [list error $text] -result {}
        }
    }
}

# met, miss or error, with the script's figure or message
proc miss_outcome {script} {
    if {[catch {uplevel #0 $script} result]} {
        return [list error $result]
    }
    if {$result eq ""} {
        return [list met ""]
    }
    return [list miss $result]
}

if {![info exists ::listed_misses]} {
    set ::listed_misses {}
}
