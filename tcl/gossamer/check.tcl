# Layout check: proves from a drawn cell that every matched group declared in
# it keeps the library's invariants.  A group's units are the instances of
# its unit cell, placed by their transformed boxes, and the device each unit
# holds is read from Magic's extraction of a flattened copy by the nets its
# terminals join, never from instance names.  Every device's centroid must
# lie on the group centre, every side the pattern lines with dummies must
# hold dummy units along its whole length, and the ring must be closed on
# every layer with every contact row it promised.

namespace eval gossamer {
    # .mag layers that cover each part of a ring; a contact is written once,
    # under its own name, though it also stands on the planes it joins
    variable ring_layers {
        ptap,diffusion {psubdiff psubdiffcont}
        ntap,diffusion {nsubdiff nsubdiffcont}
        ptap,licon     {psubdiffcont}
        ntap,licon     {nsubdiffcont}
        li             {locali viali psubdiffcont nsubdiffcont}
        mcon           {viali}
        metal1         {metal1 viali via1}
    }

    # a centroid may stand this far from the group centre, in internal units
    variable centroid_tolerance 1
}

# Paint by layer and instances of one .mag file, in internal units (5 nm).
# Magic leaves out the magscale line when every coordinate of a cell is on
# its 10 nm lambda grid, and then writes lambda, so coordinates are scaled by
# the file's own magscale.  Every line must be of a kind Magic writes; any
# other is an error naming it.
proc gossamer::read_mag {path} {
    if {![file readable $path]} {
        error "no layout '$path'"
    }
    set lines [split [read_text $path] "\n"]
    if {[lindex $lines 0] ne "magic"} {
        error "$path is not a Magic layout"
    }
    set scale 2
    set paint [dict create]
    set uses {}
    set use {}
    set layer ""
    set number 0
    foreach line $lines {
        incr number
        if {$number == 1 || $line eq ""} continue
        if {[regexp {^<< (\S+) >>$} $line -> layer]} {
            continue
        }
        set keyword [lindex [split $line] 0]
        switch -- $keyword {
            tech - timestamp - string - port {}
            magscale {
                if {![regexp {^magscale (\d+) (\d+)$} $line -> numerator denominator]
                        || $denominator == 0 || (2 * $numerator) % $denominator} {
                    error "$path line $number: '$line' is no scale of the internal grid"
                }
                if {[llength $paint] || [llength $uses] || [llength $use]} {
                    error "$path line $number: the scale comes after the geometry"
                }
                set scale [expr {2 * $numerator / $denominator}]
            }
            rect {
                if {![regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line -> x0 y0 x1 y1] || $layer eq ""} {
                    error "$path line $number is garbled: '$line'"
                }
                dict lappend paint $layer [lmap value [list $x0 $y0 $x1 $y1] {expr {$value * $scale}}]
            }
            rlabel - flabel {
                if {[llength [split $line]] < 8} {
                    error "$path line $number is garbled: '$line'"
                }
            }
            use {
                if {[llength $use]} {
                    error "$path line $number: the instance before it has no transform and box"
                }
                if {![regexp {^use (\S+)\s+(\S+)(\s+\S+)?$} $line -> cell name]} {
                    error "$path line $number is garbled: '$line'"
                }
                set use [dict create cell $cell name $name]
            }
            transform {
                if {![dict exists $use name] || [dict exists $use transform]
                        || ![regexp {^transform (-?\d+) (-?\d+) (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line -> a b c d e f]} {
                    error "$path line $number is garbled: '$line'"
                }
                dict set use transform [list $a $b [expr {$c * $scale}] $d $e [expr {$f * $scale}]]
            }
            box {
                if {![dict exists $use transform]
                        || ![regexp {^box (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line -> x0 y0 x1 y1]} {
                    error "$path line $number is garbled: '$line'"
                }
                dict set use box [lmap value [list $x0 $y0 $x1 $y1] {expr {$value * $scale}}]
                lappend uses $use
                set use {}
            }
            default {
                error "$path line $number has the unknown kind '$keyword'"
            }
        }
    }
    if {[llength $use]} {
        error "$path: the last instance has no transform and box"
    }
    if {$layer ne "end"} {
        error "$path ends before '<< end >>'"
    }
    return [dict create paint $paint uses $uses]
}

# Magic's transform {a b c d e f} takes (x, y) to (a x + b y + c, d x + e y + f).
proc gossamer::compose {outer inner} {
    lassign $outer a b c d e f
    lassign $inner p q r s t u
    return [list [expr {$a * $p + $b * $s}] [expr {$a * $q + $b * $t}] [expr {$a * $r + $b * $u + $c}] \
        [expr {$d * $p + $e * $s}] [expr {$d * $q + $e * $t}] [expr {$d * $r + $e * $u + $f}]]
}

proc gossamer::transform_box {transform box} {
    lassign $transform a b c d e f
    lassign $box x0 y0 x1 y1
    set xs {}
    set ys {}
    foreach {x y} [list $x0 $y0 $x1 $y1 $x0 $y1 $x1 $y0] {
        lappend xs [expr {$a * $x + $b * $y + $c}]
        lappend ys [expr {$d * $x + $e * $y + $f}]
    }
    return [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::min {*}$ys] \
        [tcl::mathfunc::max {*}$xs] [tcl::mathfunc::max {*}$ys]]
}

# The declaration a primitive wrote beside its cell's .mag.
proc gossamer::read_drawn {mag} {
    set path [file rootname $mag].drawn
    if {![file readable $path]} {
        error "no declaration '$path' beside the layout"
    }
    set drawn [read_text $path]
    if {[catch {dict size $drawn}] || ![dict exists $drawn groups]} {
        error "the declaration '$path' is not a dict with groups"
    }
    foreach key {groups listed} {
        if {[dict exists $drawn $key] && [catch {
            foreach entry [dict get $drawn $key] { dict size $entry }
        }]} {
            error "the declaration '$path' has a garbled $key"
        }
    }
    return $drawn
}

# The cell whose instances are a group's units.
proc gossamer::group_unitcell {group} {
    variable pnp_units
    if {[dict exists $group unitcell]} {
        return [dict get $group unitcell]
    }
    set device [expr {[dict exists $group device] ? [dict get $group device] : ""}]
    if {[dict exists $pnp_units $device]} {
        return [dict get $pnp_units $device kitcell]
    }
    error "the group names no unit cell and its device '$device' has none"
}

# Every declared group in the cell of `mag` and, below it, in every instance
# of a cell that has its own declaration beside its .mag in the same folder.
# Each comes with the cell that declared it, its instance path, its units'
# boxes in the top cell's units and in its own cell's, and that cell's paint
# and ring.
proc gossamer::group_instances {mag {transform {1 0 0 0 1 0}} {path ""}} {
    set folder [file dirname $mag]
    set cell [file rootname [file tail $mag]]
    set layout [read_mag $mag]
    set drawn [read_drawn $mag]
    set found {}
    foreach group [dict get $drawn groups] {
        set unitcell [group_unitcell $group]
        set units {}
        foreach use [dict get $layout uses] {
            if {[dict get $use cell] ne $unitcell} continue
            set local [transform_box [dict get $use transform] [dict get $use box]]
            lappend units [dict create local $local box [transform_box $transform $local]]
        }
        lappend found [dict create cell $cell path $path group $group units $units \
            paint [dict get $layout paint] \
            ring [expr {[dict exists $drawn ring] ? [dict get $drawn ring] : {}}]]
    }
    foreach use [dict get $layout uses] {
        set sub [file join $folder [dict get $use cell].mag]
        if {![file exists [file rootname $sub].drawn]} continue
        set below [compose $transform [dict get $use transform]]
        set name [expr {$path eq "" ? [dict get $use name] : "$path/[dict get $use name]"}]
        lappend found {*}[group_instances $sub $below $name]
    }
    return $found
}

# Fills in each unit's devices from the extraction: their terminal nets,
# whether the unit is a dummy (every terminal of every device on one net),
# and a count of fingers for each device, keyed by its model, its first
# terminal and its other terminals in order of name.
proc gossamer::unit_devices {units devices} {
    set filled {}
    foreach unit $units {
        lassign [dict get $unit box] x0 y0 x1 y1
        set kinds [dict create]
        set nets {}
        foreach device $devices {
            set x [dict get $device x]
            set y [dict get $device y]
            if {$x < $x0 || $x >= $x1 || $y < $y0 || $y >= $y1} continue
            set terminals [dict get $device terminals]
            lappend nets {*}$terminals
            set key [list [dict get $device model] [lindex $terminals 0] {*}[lsort [lrange $terminals 1 end]]]
            dict incr kinds $key
        }
        set nets [lsort -unique $nets]
        dict set unit devices $kinds
        dict set unit dummy [expr {[dict size $kinds] > 0 && [llength $nets] == 1}]
        dict set unit labelled [expr {[llength [lsearch -all -inline -not -glob $nets *#]] > 0}]
        lappend filled $unit
    }
    return $filled
}

proc gossamer::counted {count singular plural} {
    return "$count [expr {$count == 1 ? $singular : $plural}]"
}

proc gossamer::um {value} {
    return [format %.3f [expr {$value * $gossamer::grid}]]
}

proc gossamer::unit_centre {unit} {
    lassign [dict get $unit box] x0 y0 x1 y1
    return [list [expr {($x0 + $x1) / 2.0}] [expr {($y0 + $y1) / 2.0}]]
}

proc gossamer::unit_text {unit} {
    lassign [unit_centre $unit] x y
    return "the unit at ([um $x], [um $y]) um"
}

# A device as its nets, the first terminal (a MOS gate) first.
proc gossamer::device_text {key} {
    set model [string map {sky130_fd_pr__ ""} [lindex $key 0]]
    return "$model on [join [lrange $key 1 end] {, }]"
}

# Units that hold no device, or only devices on nets that no label names.
proc gossamer::connection_problems {units} {
    set problems {}
    foreach unit $units {
        if {[dict size [dict get $unit devices]] == 0} {
            lappend problems "[unit_text $unit] holds no device"
        } elseif {![dict get $unit labelled]} {
            lappend problems "[unit_text $unit] is on no labelled net"
        }
    }
    return $problems
}

# Unit counts against the pattern's: units that hold a device and dummies.
proc gossamer::count_problems {units pattern} {
    set words [join $pattern ""]
    set dummies [regexp -all D $words]
    set devices [expr {[string length $words] - $dummies}]
    set found_devices 0
    set found_dummies 0
    foreach unit $units {
        if {[dict get $unit dummy]} {
            incr found_dummies
        } elseif {[dict size [dict get $unit devices]]} {
            incr found_devices
        }
    }
    if {$found_devices != $devices || $found_dummies != $dummies} {
        return [list "$found_devices units hold devices and $found_dummies are dummies, where the pattern places $devices devices and $dummies dummies"]
    }
    return {}
}

# Every unit stands on the pattern's grid: the units take exactly the
# pattern's count of x and of y positions, and no two share a place.
proc gossamer::grid_problems {units columns rows} {
    set xs [dict create]
    set ys [dict create]
    set places [dict create]
    set problems {}
    foreach unit $units {
        lassign [unit_centre $unit] x y
        dict incr xs $x
        dict incr ys $y
        if {[dict exists $places $x,$y]} {
            lappend problems "[unit_text $unit] shares its place with another unit"
        }
        dict set places $x,$y 1
    }
    foreach {axis counts expected what} [list x $xs $columns columns y $ys $rows rows] {
        if {[dict size $counts] == $expected} continue
        set held [lmap position [lsort -real [dict keys $counts]] {
            string cat "[um $position] ([dict get $counts $position])"
        }]
        lappend problems "the units stand at [dict size $counts] $axis positions where the pattern has $expected $what, off the pattern's grid; units at each $axis in um: [join $held {, }]"
    }
    return $problems
}

# The sides that a pattern lines with dummies: left and right where every
# row starts or ends with one, top and bottom where the first or last row is
# all dummies.
proc gossamer::lined_sides {pattern} {
    set sides {}
    set starts 1
    set ends 1
    foreach word $pattern {
        if {[string index $word 0] ne "D"} { set starts 0 }
        if {[string index $word end] ne "D"} { set ends 0 }
    }
    if {$starts} { lappend sides left }
    if {$ends} { lappend sides right }
    if {[regexp {^D+$} [lindex $pattern 0]]} { lappend sides top }
    if {[regexp {^D+$} [lindex $pattern end]]} { lappend sides bottom }
    return $sides
}

# Each lined side holds a dummy unit at every place along it: the end of
# every row for left and right, every column of the outer row for top and
# bottom.  Rows count from the top and columns from the left, from 1.
proc gossamer::side_problems {units sides} {
    if {![llength $units]} {
        return [list "the group has no unit"]
    }
    set rows [dict create]
    set columns [dict create]
    foreach unit $units {
        lassign [unit_centre $unit] x y
        dict lappend rows $y $unit
        dict set columns $x 1
    }
    set ys [lsort -real -decreasing [dict keys $rows]]
    set xs [lsort -real [dict keys $columns]]
    set problems {}
    foreach side $sides {
        switch -- $side {
            left - right {
                set edge [expr {$side eq "left" ? [lindex $xs 0] : [lindex $xs end]}]
                set number 0
                foreach y $ys {
                    incr number
                    set row [lsort -real -index 0 [lmap unit [dict get $rows $y] {
                        list [lindex [unit_centre $unit] 0] $unit
                    }]]
                    lassign [lindex $row [expr {$side eq "left" ? 0 : "end"}]] x unit
                    if {$x != $edge} {
                        lappend problems "the $side side has no dummy in row $number: no unit stands at its end"
                    } elseif {![dict get $unit dummy]} {
                        lappend problems "the $side side has no dummy in row $number: [unit_text $unit] at its end holds a device"
                    }
                }
            }
            top - bottom {
                set y [expr {$side eq "top" ? [lindex $ys 0] : [lindex $ys end]}]
                set here [dict create]
                foreach unit [dict get $rows $y] {
                    dict set here [lindex [unit_centre $unit] 0] $unit
                }
                set number 0
                foreach x $xs {
                    incr number
                    if {![dict exists $here $x]} {
                        lappend problems "the $side side has no dummy in column $number: no unit stands there"
                    } elseif {![dict get $here $x dummy]} {
                        lappend problems "the $side side has no dummy in column $number: [unit_text [dict get $here $x]] holds a device"
                    }
                }
            }
            default {
                error "no side '$side'"
            }
        }
    }
    return $problems
}

# Each device's centroid, its units' centres weighted by its fingers in
# each, against the group centre, the mean centre of the units that hold a
# device.  Devices past the tolerance are named, the farthest first.
proc gossamer::centroid_problems {units {tolerance ""}} {
    variable centroid_tolerance
    if {$tolerance eq ""} {
        set tolerance $centroid_tolerance
    }
    set sums [dict create]
    set centre {0.0 0.0}
    set count 0
    foreach unit $units {
        if {[dict get $unit dummy] || ![dict size [dict get $unit devices]]} continue
        lassign [unit_centre $unit] x y
        lassign $centre cx cy
        set centre [list [expr {$cx + $x}] [expr {$cy + $y}]]
        incr count
        dict for {key fingers} [dict get $unit devices] {
            if {[dict exists $sums $key]} {
                lassign [dict get $sums $key] sx sy weight
            } else {
                lassign {0.0 0.0 0} sx sy weight
            }
            dict set sums $key [list [expr {$sx + $fingers * $x}] [expr {$sy + $fingers * $y}] [expr {$weight + $fingers}]]
        }
    }
    if {$count == 0} {
        return [list "no unit holds a device"]
    }
    lassign $centre cx cy
    set cx [expr {$cx / $count}]
    set cy [expr {$cy / $count}]
    set off {}
    dict for {key sum} $sums {
        lassign $sum sx sy weight
        set dx [expr {$sx / $weight - $cx}]
        set dy [expr {$sy / $weight - $cy}]
        set far [expr {max(abs($dx), abs($dy))}]
        if {$far > $tolerance + 1e-9} {
            lappend off [list $far "[device_text $key] has its centroid off the group centre by ([format %+.4f [expr {$dx * $gossamer::grid}]], [format %+.4f [expr {$dy * $gossamer::grid}]]) um"]
        }
    }
    return [lmap entry [lsort -real -decreasing -index 0 $off] {lindex $entry 1}]
}

# Parts of a target box that no rectangle covers, as rectangles.
proc gossamer::uncovered {target rects} {
    lassign $target tx0 ty0 tx1 ty1
    set clipped {}
    set edges [list $tx0 $tx1]
    foreach rect $rects {
        lassign $rect x0 y0 x1 y1
        set x0 [expr {max($x0, $tx0)}]
        set y0 [expr {max($y0, $ty0)}]
        set x1 [expr {min($x1, $tx1)}]
        set y1 [expr {min($y1, $ty1)}]
        if {$x0 >= $x1 || $y0 >= $y1} continue
        lappend clipped [list $x0 $y0 $x1 $y1]
        lappend edges $x0 $x1
    }
    set edges [lsort -integer -unique $edges]
    set gaps {}
    foreach left [lrange $edges 0 end-1] right [lrange $edges 1 end] {
        set spans {}
        foreach rect $clipped {
            lassign $rect x0 y0 x1 y1
            if {$x0 <= $left && $x1 >= $right} {
                lappend spans [list $y0 $y1]
            }
        }
        set reach $ty0
        foreach span [lsort -integer -index 0 $spans] {
            lassign $span y0 y1
            if {$y0 > $reach} {
                lappend gaps [list $left $reach $right $y0]
            }
            set reach [expr {max($reach, $y1)}]
        }
        if {$reach < $ty1} {
            lappend gaps [list $left $reach $right $ty1]
        }
    }
    return $gaps
}

# The four sides of the loop between two nested boxes.
proc gossamer::loop_sides {outer inner} {
    lassign $outer ox0 oy0 ox1 oy1
    lassign $inner ix0 iy0 ix1 iy1
    return [list [list $ox0 $oy0 $ox1 $iy0] [list $ox0 $iy1 $ox1 $oy1] \
        [list $ox0 $iy0 $ix0 $iy1] [list $ix1 $iy0 $ox1 $iy1]]
}

# Parts of a loop's sides that no paint of the given layers covers.
proc gossamer::loop_gaps {paint layers sides} {
    set rects {}
    foreach layer $layers {
        if {[dict exists $paint $layer]} {
            lappend rects {*}[dict get $paint $layer]
        }
    }
    set gaps {}
    foreach side $sides {
        lappend gaps {*}[uncovered $side $rects]
    }
    return $gaps
}

proc gossamer::area {rects} {
    set total 0
    foreach rect $rects {
        lassign $rect x0 y0 x1 y1
        incr total [expr {($x1 - $x0) * ($y1 - $y0)}]
    }
    return $total
}

# Problems of a ring as painted, against the ring it declared: its tap,
# li and metal1 cover the whole loop, and every contact row that its kind
# promises has licon and mcon along the whole loop at its centreline.
proc gossamer::ring_problems {paint ring} {
    variable rings
    variable ring_rules
    variable ring_layers
    foreach key {kind tap rows inner outer centrelines} {
        if {![dict exists $ring $key]} {
            error "the ring's declaration has no '$key'"
        }
    }
    set kind [dict get $ring kind]
    set tap [dict get $ring tap]
    if {![dict exists $rings $kind]} {
        error "the ring's declaration names no ring kind: '$kind'"
    }
    set problems {}
    set promised [dict get $rings $kind rows]
    set centrelines [dict get $ring centrelines]
    if {[llength $centrelines] != $promised || [dict get $ring rows] != $promised} {
        lappend problems "the ring declares [llength $centrelines] contact rows where a $kind ring has $promised"
    }

    set sides [loop_sides [dict get $ring outer] [dict get $ring inner]]
    foreach {part layers} [list diffusion [dict get $ring_layers $tap,diffusion] \
            li [dict get $ring_layers li] metal1 [dict get $ring_layers metal1]] {
        set gaps [loop_gaps $paint $layers $sides]
        if {[llength $gaps]} {
            lassign [lindex $gaps 0] x0 y0 x1 y1
            lappend problems "the ring's $part is open at ([um $x0], [um $y0]) to ([um $x1], [um $y1]) um"
        }
    }

    set contact [dict get $ring_rules contact]
    set number 0
    foreach centreline $centrelines {
        incr number
        set row_inner [grow [dict get $ring inner] [expr {$centreline - $contact / 2}]]
        set row_sides [loop_sides [grow $row_inner $contact] $row_inner]
        foreach {part layers} [list licon [dict get $ring_layers $tap,licon] mcon [dict get $ring_layers mcon]] {
            set gaps [loop_gaps $paint $layers $row_sides]
            if {![llength $gaps]} continue
            if {[area $gaps] == [area $row_sides]} {
                lappend problems "contact row $number of [llength $centrelines] has no $part"
            } else {
                lassign [lindex $gaps 0] x0 y0 x1 y1
                lappend problems "contact row $number of [llength $centrelines] has no $part at ([um $x0], [um $y0]) to ([um $x1], [um $y1]) um"
            }
        }
    }
    return $problems
}

# Problems of a group's tap strips as painted, against those it declared:
# each is of the ring's tap and reaches the ring's opening at both ends, its
# tap, li and metal1 cover its box, and licon and mcon its contact row.
proc gossamer::strip_problems {paint strips ring} {
    variable ring_layers
    lassign [dict get $ring inner] ix0 iy0 ix1 iy1
    set problems {}
    set number 0
    foreach strip $strips {
        incr number
        set name "tap strip $number of [llength $strips]"
        foreach key {tap box contacts} {
            if {![dict exists $strip $key]} {
                error "$name: the declaration has no '$key'"
            }
        }
        set tap [dict get $strip tap]
        if {$tap ne [dict get $ring tap]} {
            lappend problems "$name is $tap in a [dict get $ring tap] ring"
            continue
        }
        lassign [dict get $strip box] x0 y0 x1 y1
        if {$x0 > $ix0 || $x1 < $ix1} {
            lappend problems "$name does not reach the ring's opening at both ends"
        }
        foreach {part layers target} [list diffusion [dict get $ring_layers $tap,diffusion] box \
                li [dict get $ring_layers li] box metal1 [dict get $ring_layers metal1] box \
                licon [dict get $ring_layers $tap,licon] contacts mcon [dict get $ring_layers mcon] contacts] {
            set rect [dict get $strip $target]
            set gaps [loop_gaps $paint $layers [list $rect]]
            if {![llength $gaps]} continue
            if {[area $gaps] == [area [list $rect]]} {
                lappend problems "$name has no $part"
            } else {
                lassign [lindex $gaps 0] gx0 gy0 gx1 gy1
                lappend problems "$name has no $part at ([um $gx0], [um $gy0]) to ([um $gx1], [um $gy1]) um"
            }
        }
    }
    return $problems
}

# Units, in their own cell's units, that do not lie inside the ring's opening.
proc gossamer::enclosure_problems {units ring} {
    lassign [dict get $ring inner] ix0 iy0 ix1 iy1
    set problems {}
    foreach unit $units {
        lassign [dict get $unit local] x0 y0 x1 y1
        if {$x0 < $ix0 || $y0 < $iy0 || $x1 > $ix1 || $y1 > $iy1} {
            lappend problems "[unit_text $unit] lies outside the ring's opening"
        }
    }
    return $problems
}

# Problems of one group instance, after its units hold their devices.
proc gossamer::group_problems {instance} {
    set group [dict get $instance group]
    foreach key {pattern letters} {
        if {![dict exists $group $key]} {
            error "the group's declaration has no '$key'"
        }
    }
    if {![llength [dict get $group letters]] || ![regexp {[ABCEFGH]} [join [dict get $group pattern] ""]]} {
        return [list "the group declares no devices"]
    }
    set units [dict get $instance units]
    set pattern [dict get $group pattern]
    if {![llength $units]} {
        return [list "no instance of [group_unitcell $group] is drawn in [dict get $instance cell]"]
    }
    set problems [connection_problems $units]
    lappend problems {*}[count_problems $units $pattern]
    lappend problems {*}[grid_problems $units [string length [lindex $pattern 0]] [llength $pattern]]
    lappend problems {*}[side_problems $units [lined_sides $pattern]]
    lappend problems {*}[centroid_problems $units]
    set ring [dict get $instance ring]
    if {![llength $ring]} {
        lappend problems "no ring is declared around the group"
    } else {
        lappend problems {*}[enclosure_problems $units $ring]
        lappend problems {*}[ring_problems [dict get $instance paint] $ring]
        if {[dict exists $group strips]} {
            lappend problems {*}[strip_problems [dict get $instance paint] [dict get $group strips] $ring]
        }
    }
    return $problems
}

# A listed group is found when the devices on its nets all lie in units of
# one declared group; listed nets that no such device joins are missing, and
# devices of one listed group in several group instances are split.
proc gossamer::listed_problems {listed instances} {
    foreach key {name nets} {
        if {![dict exists $listed $key]} {
            error "a listed group has no '$key'"
        }
    }
    set nets [dict get $listed nets]
    if {![llength $nets]} {
        return [list {} [list "the listed group declares no devices"]]
    }
    set holders [dict create]
    set problems {}
    foreach net $nets {
        set here {}
        foreach instance $instances {
            set name [instance_name $instance]
            foreach unit [dict get $instance units] {
                if {[dict get $unit dummy]} continue
                dict for {key fingers} [dict get $unit devices] {
                    if {$net in [lrange $key 1 end] && $name ni $here} {
                        lappend here $name
                    }
                }
            }
        }
        if {![llength $here]} {
            lappend problems "no device of a declared group joins net $net"
        }
        foreach name $here {
            dict lappend holders $name $net
        }
    }
    if {[dict size $holders] > 1} {
        set parts {}
        dict for {name held} $holders {
            lappend parts "[join $held {, }] in $name"
        }
        lappend problems "its devices are split over [dict size $holders] separate groups: [join $parts {; }]"
    }
    return [list [dict keys $holders] $problems]
}

proc gossamer::instance_name {instance} {
    set name [dict get [dict get $instance group] name]
    if {[dict get $instance path] ne ""} {
        return "[dict get $instance path]/$name"
    }
    return $name
}

# The tap strips of a pass line, if the group has any.
proc gossamer::strip_text {group} {
    if {![dict exists $group strips] || ![llength [dict get $group strips]]} {
        return ""
    }
    return " and [counted [llength [dict get $group strips]] {tap strip} {tap strips}] joined to it"
}

# The check of one drawn cell.  Returns {ok line} pairs, one per declared
# group, per listed group and for a ring drawn alone; any error (a missing
# or garbled file, a failed extraction) is one failing line.
proc gossamer::check {mag {work build/check}} {
    set cell [file rootname [file tail $mag]]
    if {[catch {check_lines $mag $work} lines]} {
        return [list [list 0 "$cell: FAIL: $lines"]]
    }
    return $lines
}

proc gossamer::check_lines {mag work} {
    set cell [file rootname [file tail $mag]]
    if {![file readable $mag]} {
        error "no layout '$mag'"
    }
    set drawn [read_drawn $mag]
    set instances [group_instances $mag]
    set listed [expr {[dict exists $drawn listed] ? [dict get $drawn listed] : {}}]
    set ring [expr {[dict exists $drawn ring] ? [dict get $drawn ring] : {}}]
    if {![llength $instances] && ![llength $listed] && ![llength $ring]} {
        error "the declaration lists no group and no ring"
    }

    set lines {}
    if {[llength $instances] || [llength $listed]} {
        set ext [extract_flat $mag [file join $work $cell]]
        set extraction [read_ext $ext "layout check"]
        if {[dict get $extraction others]} {
            error "the extraction of $cell is not flat"
        }
        # Magic writes lengths in 5 nm units under the kit's start-up file
        if {[lindex [dict get $extraction scale] 2] ne "500000"} {
            error "the extraction of $cell is not in 5 nm units (scale [dict get $extraction scale])"
        }
        set devices [lmap entry [dict get $extraction devices] {ext_device $ext $entry}]
        set filled {}
        foreach instance $instances {
            dict set instance units [unit_devices [dict get $instance units] $devices]
            lappend filled $instance
        }
        foreach instance $filled {
            set problems [group_problems $instance]
            set group [dict get $instance group]
            set name [instance_name $instance]
            if {[llength $problems]} {
                lappend lines [list 0 "$cell $name: FAIL: [join $problems {; }]"]
            } else {
                set group_ring [dict get $instance ring]
                set kinds [dict create]
                foreach unit [dict get $instance units] {
                    if {![dict get $unit dummy]} {
                        foreach key [dict keys [dict get $unit devices]] { dict set kinds $key 1 }
                    }
                }
                lappend lines [list 1 "$cell $name: pass ([counted [dict size $kinds] device devices] on the centre in [llength [dict get $instance units]] units, dummies on [join [lined_sides [dict get $group pattern]] {, }], [dict get $group_ring kind] ring closed with [counted [llength [dict get $group_ring centrelines]] {contact row} {contact rows}][strip_text $group])"]
            }
        }
        foreach entry $listed {
            lassign [listed_problems $entry $filled] holders problems
            set name [dict get $entry name]
            if {[llength $problems]} {
                lappend lines [list 0 "$cell listed $name: FAIL: [join $problems {; }]"]
            } else {
                lappend lines [list 1 "$cell listed $name: pass (found in [lindex $holders 0])"]
            }
        }
    } else {
        set problems [ring_problems [dict get [read_mag $mag] paint] $ring]
        if {[llength $problems]} {
            lappend lines [list 0 "$cell ring: FAIL: [join $problems {; }]"]
        } else {
            lappend lines [list 1 "$cell ring: pass ([dict get $ring kind] ring closed with [counted [llength [dict get $ring centrelines]] {contact row} {contact rows}])"]
        }
    }
    return $lines
}
