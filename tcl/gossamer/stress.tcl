# Layout-dependent stress: the distances from each finger's gate to the ends
# of the diffusion it sits on (BSIM4's sa and sb), read from a drawn cell,
# and a copy of a case's schematic annotated with them. Magic's extraction
# writes neither, so sign-off's figures see no such stress; the stress study
# (analysis/stress.tcl) runs the annotated copies.

namespace eval gossamer {
    # the Magic layers of a unit cell that are a gate, and those that are the
    # rest of its diffusion
    variable stress_gates {nmos nmoslvt pmos pmoslvt pmoshvt}
    variable stress_diffusion {ndiff pdiff ndiffc pdiffc}
}

# Every finger of every declared group in the drawn cell `mag`, as dicts of
# letter (D for a dummy), unit (the instance's name), l, sa and sb in um.
# A finger's diffusion is every piece of gate or diffusion that joins it
# along its row, across neighbouring units on a shared row; sa runs from the
# gate's left edge to the diffusion's left end and sb from its right edge to
# the right end. A missing or garbled drawing, a unit cell without gates, a
# unit that is rotated or mirrored, and an instance name that holds no
# letter are errors.
proc gossamer::finger_stress {mag} {
    variable stress_gates
    variable stress_diffusion
    set folder [file dirname $mag]
    set drawn [read_drawn $mag]
    set layout [read_mag $mag]
    set fingers {}
    foreach group [dict get $drawn groups] {
        set unitcell [group_unitcell $group]
        set unit [read_mag [file join $folder $unitcell.mag]]
        set gates {}
        set pieces {}
        dict for {layer rects} [dict get $unit paint] {
            if {$layer in $stress_gates} {
                lappend gates {*}$rects
                lappend pieces {*}$rects
            } elseif {$layer in $stress_diffusion} {
                lappend pieces {*}$rects
            }
        }
        if {![llength $gates]} {
            error "[file tail $mag]: the unit cell $unitcell has no gate"
        }
        set placed {}
        set placed_gates {}
        foreach use [dict get $layout uses] {
            if {[dict get $use cell] ne $unitcell} continue
            set transform [dict get $use transform]
            if {[lrange $transform 0 1] ne {1 0} || [lrange $transform 3 4] ne {0 1}} {
                error "[file tail $mag]: unit [dict get $use name] is rotated or mirrored"
            }
            if {![regexp {^([A-HD])_\d+$} [dict get $use name] -> letter]} {
                error "[file tail $mag]: unit [dict get $use name] is not named by a letter and a count"
            }
            foreach rect $pieces {
                lappend placed [transform_box $transform $rect]
            }
            foreach rect $gates {
                lappend placed_gates [list $letter [dict get $use name] [transform_box $transform $rect]]
            }
        }
        if {![llength $placed_gates]} {
            error "[file tail $mag]: no instance of $unitcell"
        }
        foreach entry $placed_gates {
            lassign $entry letter name gate
            lassign [diffusion_run $gate $placed] left right
            lassign $gate x0 y0 x1 y1
            lappend fingers [dict create letter $letter unit $name l [um [expr {$x1 - $x0}]] \
                sa [um [expr {$x0 - $left}]] sb [um [expr {$right - $x1}]]]
        }
    }
    return $fingers
}

# The left and right ends of the run of diffusion pieces that holds a gate:
# pieces overlapping the gate's rows and touching the run grow it.
proc gossamer::diffusion_run {gate pieces} {
    lassign $gate gx0 gy0 gx1 gy1
    set row {}
    foreach piece $pieces {
        lassign $piece x0 y0 x1 y1
        if {$y0 < $gy1 && $y1 > $gy0} {
            lappend row [list $x0 $x1]
        }
    }
    set left $gx0
    set right $gx1
    set grown 1
    while {$grown} {
        set grown 0
        foreach span $row {
            lassign $span x0 x1
            if {$x0 <= $right && $x1 >= $left && ($x0 < $left || $x1 > $right)} {
                set left [expr {min($left, $x0)}]
                set right [expr {max($right, $x1)}]
                set grown 1
            }
        }
    }
    return [list $left $right]
}

# A copy of a schematic whose finger lines (X<letter>_..., with l=) carry the
# drawn fingers' sa and sb: within each letter and gate length, the drawn
# fingers' values go to the schematic's fingers in order, which is exact
# because those fingers are in parallel. The counts of each letter and
# length must agree (a schematic may leave out all its dummies, D), and a
# finger line that already names sa or sb, or has
# no l, is refused.
proc gossamer::stress_schematic {text fingers} {
    set drawn [dict create]
    foreach finger $fingers {
        dict lappend drawn "[dict get $finger letter] [format %.3f [dict get $finger l]]" \
            [list [dict get $finger sa] [dict get $finger sb]]
    }
    set used [dict create]
    set lines {}
    foreach line [split $text \n] {
        if {![regexp {^X([A-HJ-Z])_\S+\s} $line -> letter]} {
            lappend lines $line
            continue
        }
        if {[regexp -nocase {\m(sa|sb)=} $line]} {
            error "the schematic line already names sa or sb: $line"
        }
        if {![regexp {\ml=([0-9.]+)(\s|$)} $line -> l]} {
            error "a finger line without its length: $line"
        }
        set key "$letter [format %.3f $l]"
        set index [expr {[dict exists $used $key] ? [dict get $used $key] : 0}]
        if {![dict exists $drawn $key] || $index >= [llength [dict get $drawn $key]]} {
            error "the schematic has more fingers of $letter with l=$l than the drawing"
        }
        lassign [lindex [dict get $drawn $key] $index] sa sb
        dict set used $key [expr {$index + 1}]
        lappend lines "$line sa=$sa sb=$sb"
    }
    dict for {key values} $drawn {
        set count [expr {[dict exists $used $key] ? [dict get $used $key] : 0}]
        # a schematic may leave its dummies out, as LVS drops them
        if {[lindex $key 0] eq "D" && $count == 0} continue
        if {$count != [llength $values]} {
            error "the drawing has [llength $values] fingers of [lindex $key 0] with l=[lindex $key 1], the schematic $count"
        }
    }
    return [join $lines \n]
}
