# Guard ring: tap diffusion with one or two contact rows, li and metal1 over the whole loop

namespace eval gossamer {
    # tap widths by kind and rows, contact size, tap enclosure of a contact, contact pitch
    variable ring_rules {
        ptap,1 82 ptap,2 154 ntap,1 96 ntap,2 154
        contact 34 margin 24 pitch 72
    }
}

# Draws a ring in the cell being edited.  Nothing of the ring lies inside
# box, which is in internal units, except the nwell of an ntap ring when
# fill is set, which then covers the opening too.  Returns the ring's geometry.
proc gossamer::draw_ring {kind box {fill 0}} {
    variable rings
    variable ring_rules
    set tap [dict get $rings $kind tap]
    set rows [dict get $rings $kind rows]
    lassign $box x0 y0 x1 y1
    set problems [ring_opening_problems $tap [expr {($x1 - $x0) * $gossamer::grid}] [expr {($y1 - $y0) * $gossamer::grid}]]
    if {[llength $problems] > 0} {
        error "$kind ring opening {$box} (internal units): [join $problems {; }]"
    }
    set width [dict get $ring_rules $tap,$rows]
    set contact [dict get $ring_rules contact]
    set pitch [dict get $ring_rules pitch]

    if {$tap eq "ntap"} {
        set well [internal [rule difftap.10]]
        set diffusion nsubdiff
        set cut nsubdiffcont
    } else {
        set well 0
        set diffusion psubdiff
        set cut psubdiffcont
    }
    set inner [grow $box $well]
    set outer [grow $inner $width]

    paint_loop $diffusion $outer $inner
    paint_loop locali $outer $inner
    paint_loop metal1 $outer $inner

    # contact rows centred in the tap, one pitch apart
    set first [expr {($width - $contact - ($rows - 1) * $pitch) / 2}]
    set centrelines {}
    for {set row 0} {$row < $rows} {incr row} {
        set offset [expr {$first + $row * $pitch}]
        set rowinner [grow $inner $offset]
        set rowouter [grow $rowinner $contact]
        paint_loop $cut $rowouter $rowinner
        paint_loop viali $rowouter $rowinner
        lappend centrelines [expr {$offset + $contact / 2}]
    }
    if {$tap eq "ntap" && $fill} {
        paint_rect nwell {*}[grow $outer $well]
    } elseif {$tap eq "ntap"} {
        paint_loop nwell [grow $outer $well] $box
    }
    return [dict create kind $kind tap $tap rows $rows inner $inner outer $outer \
        width $width centrelines $centrelines]
}

# How far outside a ring's box (internal units) the inner edge of its
# innermost contact row stands: the nwell's enclosure of an ntap, then the
# tap's margin.
proc gossamer::ring_contact_inset {kind} {
    variable rings
    variable ring_rules
    set tap [dict get $rings $kind tap]
    set rows [dict get $rings $kind rows]
    set well [expr {$tap eq "ntap" ? [internal [rule difftap.10]] : 0}]
    set width [dict get $ring_rules $tap,$rows]
    set first [expr {($width - [dict get $ring_rules contact] - ($rows - 1) * [dict get $ring_rules pitch]) / 2}]
    return [expr {$well + $first}]
}

proc gossamer::ring {cell params} {
    set params [check_params ring $params {
        ring {kind ring}
        box  {kind box}
    }]
    lassign [dict get $params box] x0 y0 x1 y1
    set tap [dict get $gossamer::rings [dict get $params ring] tap]
    set problems [ring_opening_problems $tap [expr {$x1 - $x0}] [expr {$y1 - $y0}]]
    if {[llength $problems] > 0} {
        error "ring: key 'box': the opening of [format %.3f [expr {$x1 - $x0}]] x [format %.3f [expr {$y1 - $y0}]] um is not allowed in a [dict get $params ring] ring: [join $problems {; }]"
    }
    set box [lmap value [dict get $params box] {internal $value}]

    start_cell $cell
    set drawn [draw_ring [dict get $params ring] $box]
    set net [expr {[dict get $drawn tap] eq "ntap" ? "VDD" : "VSS"}]

    # port on the middle of the bottom side
    lassign [dict get $drawn outer] ox0 oy0 ox1 oy1
    lassign [dict get $drawn inner] ix0 iy0 ix1 iy1
    set middle [expr {($ox0 + $ox1) / 2}]
    port_label $net metal1 [list [expr {$middle - 20}] $oy0 [expr {$middle + 20}] $iy0] 1

    set outline [set_outline $drawn]
    return [dict create ports [list $net] groups {} ring $drawn outline $outline]
}
