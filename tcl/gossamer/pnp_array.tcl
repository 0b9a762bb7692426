# Matched array of pnp_05v5 units with a dummy border and a ptap ring.
# Every unit is the kit's fixed cell, placed at its pitch so that the
# collector taps of neighbours abut.  Bases are tied to the collector taps
# in li, dummy emitters to their base, and each letter's emitters are
# strapped on metal1 to a metal2 track in their column, which climbs over
# the ring to a metal3 bus carrying the port E<letter>.

namespace eval gossamer {
    # unit geometry in internal units, relative to the kit cell's origin:
    # pitch, centre, inner edge of the collector li, base li, left edge of
    # the emitter li, half width of the emitter metal1, track offset
    variable pnp_units {
        sky130_fd_pr__pnp_05v5_W0p68L0p68 {
            kitcell sky130_fd_pr__rf_pnp_05v5_W0p68L0p68 pitch 744 centre 398
            collector 127 base {189 261} emitter 319 track 200
        }
        sky130_fd_pr__pnp_05v5_W3p40L3p40 {
            kitcell sky130_fd_pr__rf_pnp_05v5_W3p40L3p40 pitch 1288 centre 670
            collector 125 base {189 261} emitter 323 track 440
        }
    }
    # gap from the array's collector taps to the ring, bus and track sizes
    variable pnp_spacing {ring_gap 100 bus 80 bus_pitch 160 track 60 strap 34}
}

proc gossamer::pnp_array {cell params} {
    variable pnp_units
    variable pnp_spacing
    set params [check_params pnp_array $params {
        device  {kind device families pnp default sky130_fd_pr__pnp_05v5_W0p68L0p68}
        pattern {kind pattern border 1 default {DDDDD DBBBD DBABD DBBBD DDDDD}}
        ring    {kind ring taps ptap default ptap}
    }]
    set unit [dict get $pnp_units [dict get $params device]]
    foreach key {kitcell pitch centre collector base emitter track} {
        set $key [dict get $unit $key]
    }
    lassign $base base_left base_right
    set offset $track
    foreach key {ring_gap bus bus_pitch track strap} {
        set $key [dict get $pnp_spacing $key]
    }
    set half_strap [expr {$strap / 2}]
    set layout [pattern::parse [dict get $params pattern] 1]
    set columns [dict get $layout columns]
    set height [dict get $layout height]
    set rows [dict get $layout rows]

    # at most two letters share a column, one track on each side
    set tracks [dict create]
    for {set column 0} {$column < $columns} {incr column} {
        set here {}
        foreach word $rows {
            set letter [string index $word $column]
            if {$letter ne "D" && $letter ni $here} {
                lappend here $letter
            }
        }
        if {[llength $here] > 2} {
            error "pnp_array: pattern column [expr {$column + 1}] holds [join [lsort $here] {, }], and a column carries at most two letters"
        }
        foreach letter [lsort $here] side {1 -1} {
            if {$letter ne ""} {
                dict lappend tracks $letter [list $column [expr {$column * $pitch + $centre + $side * $offset}]]
            }
        }
    }

    start_cell $cell

    # units, named by letter and count in reading order
    set instances [dict create]
    set lowest [dict create]
    for {set row 0} {$row < $height} {incr row} {
        set word [lindex $rows $row]
        set y [expr {($height - 1 - $row) * $pitch}]
        set cy [expr {$y + $centre}]
        for {set column 0} {$column < $columns} {incr column} {
            set letter [string index $word $column]
            set x [expr {$column * $pitch}]
            set name ${letter}_[expr {[dict exists $instances $letter] ? [llength [dict get $instances $letter]] : 0}]
            dict lappend instances $letter $name
            place $kitcell $name $x $y

            # base to collector tap, on the left side
            paint_rect locali [expr {$x + $collector - 10}] [expr {$cy - $half_strap}] \
                [expr {$x + $base_left + 10}] [expr {$cy + $half_strap}]
            if {$letter eq "D"} {
                # dummy emitter to its base
                paint_rect locali [expr {$x + $base_right - 10}] [expr {$cy - $half_strap}] \
                    [expr {$x + $emitter + 10}] [expr {$cy + $half_strap}]
                continue
            }

            # emitter strap on metal1 to the letter's track, and via1
            foreach place [dict get $tracks $letter] {
                lassign $place track_column tx
                if {$track_column == $column} {
                    break
                }
            }
            set cx [expr {$x + $centre}]
            paint_rect metal1 [expr {min($cx, $tx - 36)}] [expr {$cy - 26}] [expr {max($cx, $tx + 36)}] [expr {$cy + 26}]
            paint_rect via1 [expr {$tx - 26}] [expr {$cy - 26}] [expr {$tx + 26}] [expr {$cy + 26}]
            paint_rect metal2 [expr {$tx - 26}] [expr {$cy - 36}] [expr {$tx + 26}] [expr {$cy + 36}]
            if {![dict exists $lowest $letter,$column] || $cy < [dict get $lowest $letter,$column]} {
                dict set lowest $letter,$column $cy
            }
        }
    }

    # collector taps of the array, and the ring around them
    set first [expr {$centre - $pitch / 2}]
    set array [list $first $first [expr {$first + $columns * $pitch}] [expr {$first + $height * $pitch}]]
    set drawn [draw_ring [dict get $params ring] [grow $array $ring_gap]]
    lassign $array ax0 ay0 ax1 ay1
    lassign [dict get $drawn inner] ix0 iy0 ix1 iy1
    lassign [dict get $drawn outer] ox0 oy0 ox1 oy1

    # li straps from the outer collector taps to the ring
    for {set step 0} {$step < $columns} {incr step} {
        set sx [expr {$step * $pitch + $centre}]
        paint_rect locali [expr {$sx - $half_strap}] [expr {$iy0 - 10}] [expr {$sx + $half_strap}] [expr {$ay0 + 40}]
        paint_rect locali [expr {$sx - $half_strap}] [expr {$ay1 - 40}] [expr {$sx + $half_strap}] [expr {$iy1 + 10}]
    }
    for {set step 0} {$step < $height} {incr step} {
        set sy [expr {$step * $pitch + $centre}]
        paint_rect locali [expr {$ix0 - 10}] [expr {$sy - $half_strap}] [expr {$ax0 + 40}] [expr {$sy + $half_strap}]
        paint_rect locali [expr {$ax1 - 40}] [expr {$sy - $half_strap}] [expr {$ix1 + 10}] [expr {$sy + $half_strap}]
    }

    # tracks over the ring to one metal3 bus per letter, with via2
    set ports {}
    set index 0
    set half_track [expr {$track / 2}]
    foreach letter [dict get $layout letters] {
        set bus_bottom [expr {$oy1 + $bus + $index * $bus_pitch}]
        set bus_top [expr {$bus_bottom + $bus}]
        set by [expr {($bus_bottom + $bus_top) / 2}]
        set xs {}
        foreach place [dict get $tracks $letter] {
            lassign $place column tx
            lappend xs $tx
            paint_rect metal2 [expr {$tx - $half_track}] [expr {[dict get $lowest $letter,$column] - 36}] \
                [expr {$tx + $half_track}] [expr {$by + 38}]
            paint_rect via2 [expr {$tx - 28}] [expr {$by - 28}] [expr {$tx + 28}] [expr {$by + 28}]
        }
        set left [expr {min([tcl::mathfunc::min {*}$xs] - 60, $ox0)}]
        set right [expr {max([tcl::mathfunc::max {*}$xs] + 60, $ox1)}]
        paint_rect metal3 $left $bus_bottom $right $bus_top
        incr index
        port_label E$letter metal3 [list $left $bus_bottom [expr {$left + 80}] $bus_top] $index
        lappend ports E$letter
    }
    set middle [expr {($ox0 + $ox1) / 2}]
    incr index
    port_label VSS metal1 [list [expr {$middle - 20}] $oy0 [expr {$middle + 20}] $iy0] $index
    lappend ports VSS

    set group [dict create name core device [dict get $params device] pattern $rows \
        letters [dict get $layout letters] instances $instances]
    set outline [set_outline $drawn]
    return [dict create ports $ports groups [list $group] ring $drawn outline $outline]
}
