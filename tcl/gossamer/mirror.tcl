# Current mirror: rows of equal MOS units, a letter per unit as the pattern
# places them, dummies at the row ends, and a guard ring around the group.
# Each unit is one subcell with its sources at both ends, so neighbours on
# shared diffusion overlap on a source column, while units on islands stand
# one diffusion spacing apart.  A unit is a plain device or a self-cascode
# pair, whose bottom device flanks the top device on both sides, so bottoms
# and tops share the unit's centre.  Sources, drains and middle nodes are
# taken down on metal1 to metal2 buses under each row, gates up to buses
# above it, and every bus climbs over the ring to a metal3 trunk per net.

namespace eval gossamer {
    # unit geometry in internal units: contact, gate edge to the centre of a
    # source or drain contact, diffusion and li beyond a contact column, poly
    # endcap, gap from the diffusion to the gate strap and the strap's height
    variable mos_rules {
        contact 34 sd_half 29 diff_end 12 li_end 16 endcap 26
        strap_gap 30 strap 68 column 46 pad 58
    }

    # Magic layers of each device
    variable mos_layers {
        sky130_fd_pr__nfet_01v8     {gate nfet    diff ndiff contact ndc}
        sky130_fd_pr__nfet_01v8_lvt {gate nfetlvt diff ndiff contact ndc}
        sky130_fd_pr__pfet_01v8     {gate pfet    diff pdiff contact pdc}
        sky130_fd_pr__pfet_01v8_lvt {gate pfetlvt diff pdiff contact pdc}
        sky130_fd_pr__pfet_01v8_hvt {gate pfethvt diff pdiff contact pdc}
    }

    # metal2 buses, gaps around them, ring gap and metal3 trunks
    variable mirror_spacing {
        bus 60 bus_pitch 100 bus_gap 60 row_gap 80 ring_gap 100
        trunk 80 trunk_pitch 160
    }

    # a row gap that holds a tap strip grows by the strip's width and this,
    # which keeps its metal1 clear of the buses' via pads
    dict set mirror_spacing strip_gap 20
}

proc gossamer::mirror {cell params} {
    set params [mos_group_ring $params]
    set asked $params
    set unit mos
    if {![catch {dict exists $params unit} given] && $given} {
        set unit [dict get $params unit]
    }
    set rules {device {kind device families mos} w {kind size axis w}}
    switch -- $unit {
        mos {
            dict set rules l {kind size axis l}
            dict set rules fingers {kind count default 2}
        }
        scm {
            dict set rules l_bottom {kind size axis l}
            dict set rules l_top {kind size axis l}
            dict set rules fingers_bottom {kind count default 2}
            dict set rules fingers_top {kind count default 2}
        }
        default {
            error "mirror: key 'unit' takes mos or scm, not '$unit'"
        }
    }
    dict set rules pattern {kind pattern border 0 ends 1}
    dict set rules diode {kind free default {}}
    dict set rules gate {kind free default separate}
    dict set rules ring {kind ring taps {ptap ntap}}
    dict set rules unit {kind free default mos}
    dict set rules diffusion {kind free default row}
    set params [check_params mirror $params $rules]
    mos_ring_polarity mirror $params

    if {$unit eq "mos"} {
        set fingers [dict get $params fingers]
        if {$fingers % 2} {
            error "mirror: key 'fingers' must be even, so that a unit has a source at both ends, not $fingers"
        }
        set strip [mos_strip $fingers [internal [dict get $params l]]]
    } else {
        set strip [scm_strip mirror $params]
    }
    set layout [pattern::parse [dict get $params pattern] 0 1]
    set letters [dict get $layout letters]

    # on one shared row a symmetric pattern leaves some letters nearer the
    # diffusion ends, so one row takes islands unless told otherwise
    if {![dict exists $asked diffusion] && [dict get $layout height] == 1} {
        dict set params diffusion unit
    }
    if {[dict get $params diffusion] ni {row unit}} {
        error "mirror: key 'diffusion' takes row or unit, not '[dict get $params diffusion]'"
    }
    set nets [mirror_nets $letters [dict get $params diode] [dict get $params gate]]
    if {$unit eq "scm"} {
        foreach letter $letters {
            dict set nets $letter middle M$letter
        }
    }
    return [draw_mos_group $cell mirror $params $layout $nets $strip [mirror_ports $letters $nets]]
}

# Fills in the ring kind from the device's polarity when it is not given.
proc gossamer::mos_group_ring {params} {
    variable devices
    if {![catch {dict get $params device} device] && ![dict exists $params ring]
            && [dict exists $devices $device polarity]} {
        dict set params ring [expr {[dict get $devices $device polarity] eq "n" ? "ptap" : "ntap"}]
    }
    return $params
}

proc gossamer::mos_ring_polarity {primitive params} {
    variable devices
    variable rings
    set polarity [dict get $devices [dict get $params device] polarity]
    set tap [dict get $rings [dict get $params ring] tap]
    if {$polarity eq "n" && $tap ne "ptap"} {
        error "$primitive: key 'ring': an NMOS group needs a ptap ring, not [dict get $params ring]"
    }
    if {$polarity eq "p" && $tap ne "ntap"} {
        error "$primitive: key 'ring': a PMOS group needs an ntap ring, not [dict get $params ring]"
    }
}

# Gate lengths and column roles of a plain unit: S D S ... S.
proc gossamer::mos_strip {fingers l} {
    set roles S
    for {set finger 1} {$finger <= $fingers} {incr finger} {
        lappend roles [expr {$finger % 2 ? "D" : "S"}]
    }
    return [dict create kind mos gates [lrepeat $fingers $l] roles $roles]
}

# Gate lengths and column roles of a self-cascode unit.  Half the bottom
# fingers run from each outer source column to a middle-node column, and the
# top fingers between the two middle columns alternate middle and drain, so
# the unit reads S M .. M D M .. M S and is symmetric about its centre.
proc gossamer::scm_strip {primitive params} {
    set bottom [dict get $params fingers_bottom]
    set top [dict get $params fingers_top]
    if {$bottom % 4 != 2} {
        error "$primitive: key 'fingers_bottom' must be twice an odd number (2, 6, 10 ...), so that each half runs from a source to a middle node, not $bottom"
    }
    if {$top % 2} {
        error "$primitive: key 'fingers_top' must be even, so that the top device starts and ends on a middle node, not $top"
    }
    set l_bottom [internal [dict get $params l_bottom]]
    set l_top [internal [dict get $params l_top]]
    set half [expr {$bottom / 2}]

    set roles S
    set gates {}
    for {set finger 1} {$finger <= $half} {incr finger} {
        lappend roles [expr {$finger % 2 ? "M" : "S"}]
        lappend gates $l_bottom
    }
    for {set finger 1} {$finger <= $top} {incr finger} {
        lappend roles [expr {$finger % 2 ? "D" : "M"}]
        lappend gates $l_top
    }
    for {set finger 1} {$finger <= $half} {incr finger} {
        lappend roles [expr {$finger % 2 ? "S" : "M"}]
        lappend gates $l_bottom
    }
    return [dict create kind scm gates $gates roles $roles]
}

# Draws the rows of units that a parsed pattern places, their buses, the
# ring and the metal3 trunks, with each letter's nets as `nets` gives them
# (drain, gate and, for a self-cascode unit, middle).  Ports are labelled in
# the order given, and B on the ring follows.
proc gossamer::draw_mos_group {cell primitive params layout nets strip ports} {
    variable devices
    variable mirror_spacing
    variable rings
    variable ring_rules
    variable latchup_reach

    set device [dict get $params device]
    set polarity [dict get $devices $device polarity]
    foreach key {bus bus_pitch bus_gap row_gap ring_gap trunk trunk_pitch strip_gap} {
        set $key [dict get $mirror_spacing $key]
    }
    set half_bus [expr {$bus / 2}]
    set rows [dict get $layout rows]
    set height [dict get $layout height]
    set columns [dict get $layout columns]
    set diffusion [expr {[dict exists $params diffusion] ? [dict get $params diffusion] : "row"}]

    # nets on the buses under (sources, drains, middles) and above (gates) each row
    set under_counts 0
    set over_counts 0
    set row_nets {}
    foreach word $rows {
        set under {S}
        set over {}
        foreach letter [split $word ""] {
            if {$letter eq "D"} {
                lappend over S
                continue
            }
            lappend under [dict get $nets $letter drain]
            if {[dict exists $nets $letter middle]} {
                lappend under [dict get $nets $letter middle]
            }
            lappend over [dict get $nets $letter gate]
        }
        set under [lsort -unique $under]
        set over [lsort -unique $over]
        lappend row_nets [list $under $over]
        set under_counts [expr {max($under_counts, [llength $under])}]
        set over_counts [expr {max($over_counts, [llength $over])}]
    }

    start_cell ${cell}_unit
    set unit [draw_mos_unit $device [internal [dict get $params w]] [dict get $strip gates] [dict get $strip roles]]
    start_cell $cell

    # row geometry relative to the row's diffusion bottom; units on islands
    # stand apart by the diffusion spacing, units on a shared row overlap on
    # their outer source column
    set top [dict get $unit top]
    set pitch [dict get $unit pitch]
    if {$diffusion eq "unit"} {
        lassign [dict get $unit diffusion] diff_left diff_right
        set step [expr {$diff_right - $diff_left + [internal [rule difftap.3]]}]
    } else {
        set step $pitch
    }
    set under_first [expr {-[dict get $unit bottom] + $bus_gap + $half_bus}]
    set over_first [expr {$top + $bus_gap + $half_bus}]
    set span [expr {$over_first + ($over_counts - 1) * $bus_pitch + $half_bus \
        + $under_first + ($under_counts - 1) * $bus_pitch + $half_bus}]
    set row_pitch [expr {$span + $row_gap}]
    set base [expr {$under_first + ($under_counts - 1) * $bus_pitch + $half_bus}]

    # tap strips between rows where the ring alone leaves diffusion beyond
    # the latch-up reach, placed symmetrically about the group's centre
    set ring_kind [dict get $params ring]
    set tap [dict get $rings $ring_kind tap]
    set strip_width [dict get $ring_rules $tap,1]
    lassign [dict get $unit diffusion] diff_left diff_right
    # each strip moves within its gap so that the strips stand symmetric
    # about the units' centre rather than about the centre of the rows' buses
    set under_reach [expr {$under_first + ($under_counts - 1) * $bus_pitch + 42}]
    set over_reach [expr {$over_first + ($over_counts - 1) * $bus_pitch + 42}]
    set strip_shift [expr {round(($over_reach - $under_reach - [dict get $unit bottom] - $top) / 2.0)}]
    set geometry [dict create height $height row_pitch $row_pitch base $base \
        strip_space [expr {$strip_width + $strip_gap + 2 * abs($strip_shift)}] strip_shift $strip_shift \
        under_reach $under_reach over_reach $over_reach \
        left [expr {[dict get $unit left] - 20}] right [expr {($columns - 1) * $step + $pitch - [dict get $unit left] + 20}] \
        ring_gap $ring_gap inset [ring_contact_inset $ring_kind] contact [dict get $ring_rules contact] \
        w [internal [dict get $params w]] diffusion_x [list $diff_left [expr {($columns - 1) * $step + $diff_right}]]]
    lassign [strip_plan $primitive $geometry] strips worst
    if {[llength $strips]} {
        set odd [pattern::asymmetric $rows]
        if {[llength $odd]} {
            lassign $odd column row
            error "$primitive: key 'pattern': the group needs tap strips between its rows (latch-up rules LU.2 and LU.3), which make the row pitch uneven, so every unit needs a unit of the same letter opposite it through the centre; the unit in row [expr {$row + 1}], column [expr {$column + 1}] has none"
        }
    }
    lassign [group_places $geometry $strips] row_ys strip_centres

    # units, named by letter and count in reading order
    set instances [dict create]
    set taps {}
    for {set row 0} {$row < $height} {incr row} {
        set word [lindex $rows $row]
        set y [lindex $row_ys $row]
        lassign [lindex $row_nets $row] under over
        for {set column 0} {$column < $columns} {incr column} {
            set letter [string index $word $column]
            set x [expr {$column * $step}]
            set name ${letter}_[expr {[dict exists $instances $letter] ? [llength [dict get $instances $letter]] : 0}]
            dict lappend instances $letter $name
            place ${cell}_unit $name [expr {$x + [dict get $unit left]}] [expr {$y + [dict get $unit bottom]}]

            # a dummy has every terminal on S
            set role_nets {S S D S M S}
            set gate S
            if {$letter ne "D"} {
                dict set role_nets D [dict get $nets $letter drain]
                if {[dict exists $nets $letter middle]} {
                    dict set role_nets M [dict get $nets $letter middle]
                }
                set gate [dict get $nets $letter gate]
            }
            dict for {role places} [dict get $unit columns] {
                set net [dict get $role_nets $role]
                foreach column_x $places {
                    lappend taps [list under $row [expr {$x + $column_x}] [lsearch $under $net] $net]
                }
            }
            lappend taps [list over $row [expr {$x + [dict get $unit gate]}] [lsearch $over $gate] $gate]
        }
    }

    # metal1 down to the source and drain buses, up to the gate buses
    set ends [dict create]
    set seen {}
    foreach place $taps {
        lassign $place side row x index net
        if {[list $side $row $x] in $seen} {
            continue
        }
        lappend seen [list $side $row $x]
        set y [lindex $row_ys $row]
        if {$side eq "under"} {
            set by [expr {$y - $under_first - $index * $bus_pitch}]
            paint_rect metal1 [expr {$x - 23}] [expr {$by - 42}] [expr {$x + 23}] [expr {$y + 10}]
        } else {
            set by [expr {$y + $over_first + $index * $bus_pitch}]
            paint_rect metal1 [expr {$x - 23}] [expr {$y + [dict get $unit pad_bottom]}] [expr {$x + 23}] [expr {$by + 42}]
        }
        paint_rect metal1 [expr {$x - 26}] [expr {$by - 42}] [expr {$x + 26}] [expr {$by + 42}]
        paint_rect via1 [expr {$x - 26}] [expr {$by - 26}] [expr {$x + 26}] [expr {$by + 26}]
        set key $net,$by
        if {![dict exists $ends $key] || $x < [dict get $ends $key]} {
            dict set ends $key $x
        }
    }

    # ring around the rows and their buses, and the tap strips joined to it
    set box [grow [lindex [group_places $geometry $strips] 2] $ring_gap]
    set drawn [draw_ring $ring_kind $box [expr {$polarity eq "p"}]]
    lassign [dict get $drawn outer] ox0 oy0 ox1 oy1
    lassign [dict get $drawn inner] ix0 iy0 ix1 iy1
    set strip_boxes [draw_strips $tap $box [dict get $drawn inner] [dict get $geometry inset] $strip_centres]

    # one metal3 trunk per net outside the ring, buses over the ring to it
    set trunk_top [expr {$oy1 + 2 * $ring_gap + $trunk}]
    set index 0
    set half_trunk [expr {$trunk / 2}]
    foreach net $ports {
        set tx [expr {$ox1 + $ring_gap + $half_trunk + $index * $trunk_pitch}]
        set lowest $trunk_top
        dict for {key start} $ends {
            lassign [split $key ,] bus_net by
            if {$bus_net ne $net} {
                continue
            }
            paint_rect metal2 [expr {$start - 46}] [expr {$by - $half_bus}] [expr {$tx + 48}] [expr {$by + $half_bus}]
            paint_rect via2 [expr {$tx - 28}] [expr {$by - 28}] [expr {$tx + 28}] [expr {$by + 28}]
            set lowest [expr {min($lowest, $by - 40)}]
        }
        paint_rect metal3 [expr {$tx - $half_trunk}] $lowest [expr {$tx + $half_trunk}] $trunk_top
        incr index
        port_label $net metal3 [list [expr {$tx - $half_trunk}] [expr {$trunk_top - $trunk}] \
            [expr {$tx + $half_trunk}] $trunk_top] $index
    }
    set middle [expr {($ox0 + $ox1) / 2}]
    incr index
    port_label B metal1 [list [expr {$middle - 20}] $oy0 [expr {$middle + 20}] $iy0] $index
    lappend ports B

    set group [dict create name $primitive device $device pattern $rows \
        letters [dict get $layout letters] unit [dict get $strip kind] instances $instances \
        unitcell ${cell}_unit nets $nets diffusion $diffusion step $step strips $strip_boxes \
        latchup [dict create reach [internal $latchup_reach] worst $worst ring_only [latchup_worst $geometry {}]]]
    set outline [set_outline $drawn]
    return [dict create ports $ports groups [list $group] ring $drawn outline $outline]
}

# Tap strips between rows
#
# Magic's full deck asks every diffusion to lie within the latch-up reach of a
# tap contact of the other kind (LU.2, LU.3). A ring alone reaches only so far
# into a group; strips of the ring's tap, drawn between rows and joined to
# the ring at both ends, reach the rows in between. Gap s lies between row s
# and row s + 1, row 0 on top. The geometry is a dict in internal units:
# height (rows), row_pitch, base (y of the bottom row), strip_space (what a
# strip adds to its gap), strip_shift (how far below its gap's middle a
# strip stands), under_reach and over_reach (from a row's y to the
# edge of its lowest and highest bus pads), left and right (x of the rows'
# box), ring_gap, inset (from the ring's box to its innermost contact row),
# contact (contact size), w (a unit's diffusion height above its row's y)
# and diffusion_x (the rows' diffusion from left to right).

# Each row's y, each strip's centre and the box of the rows and their buses.
proc gossamer::group_places {geometry strips} {
    dict with geometry {}
    set ys {}
    for {set row 0} {$row < $height} {incr row} {
        set below 0
        foreach gap $strips {
            if {$gap >= $row} {
                incr below
            }
        }
        lappend ys [expr {$base + ($height - 1 - $row) * $row_pitch + $below * $strip_space}]
    }
    set centres {}
    foreach gap $strips {
        set upper [expr {[lindex $ys $gap] - $under_reach}]
        set lower [expr {[lindex $ys [expr {$gap + 1}]] + $over_reach}]
        lappend centres [expr {($upper + $lower) / 2 - $strip_shift}]
    }
    set box [list $left [expr {[lindex $ys end] - $under_reach}] $right [expr {[lindex $ys 0] + $over_reach}]]
    return [list $ys $centres $box]
}

# The greatest distance from any diffusion of the rows to the nearest tap
# contact, ring or strip, measured as Magic's deck grows: square, so the
# larger of the distances across and along.
proc gossamer::latchup_worst {geometry strips} {
    lassign [group_places $geometry $strips] ys centres box
    lassign [grow [grow $box [dict get $geometry ring_gap]] [dict get $geometry inset]] cx0 cy0 cx1 cy1
    lassign [dict get $geometry diffusion_x] dx0 dx1
    set middle [expr {min(max(($cx0 + $cx1) / 2.0, $dx0), $dx1)}]
    set across [expr {min($middle - $cx0, $cx1 - $middle)}]
    set half [expr {[dict get $geometry contact] / 2.0}]
    set rows [list [list -Inf $cy0] [list $cy1 Inf]]
    foreach centre $centres {
        lappend rows [list [expr {$centre - $half}] [expr {$centre + $half}]]
    }
    set rows [lsort -real -index 0 $rows]
    set worst 0
    foreach y $ys {
        set a $y
        set b [expr {$y + [dict get $geometry w]}]
        set points [list $a $b]
        foreach lower [lrange $rows 0 end-1] upper [lrange $rows 1 end] {
            set point [expr {([lindex $lower 1] + [lindex $upper 0]) / 2.0}]
            if {$point > $a && $point < $b} {
                lappend points $point
            }
        }
        set along 0
        foreach point $points {
            set nearest Inf
            foreach interval $rows {
                lassign $interval lo hi
                set distance [expr {$point < $lo ? $lo - $point : ($point > $hi ? $point - $hi : 0)}]
                set nearest [expr {min($nearest, $distance)}]
            }
            set along [expr {max($along, $nearest)}]
        }
        set worst [expr {max($worst, min($along, $across))}]
    }
    return $worst
}

# The gaps that take strips, fewest first and then the least worst distance,
# as {gaps worst}; none when the ring reaches every diffusion. Strips stand
# in pairs of gaps mirrored about the centre, and in the middle gap. A group
# that a strip in every gap cannot bring within the reach is refused.
proc gossamer::strip_plan {primitive geometry} {
    variable latchup_reach
    set reach [internal $latchup_reach]
    set worst [latchup_worst $geometry {}]
    if {$worst <= $reach} {
        return [list {} $worst]
    }
    set gaps [expr {[dict get $geometry height] - 1}]
    set pairs {}
    set middle {}
    for {set gap 0} {$gap < $gaps} {incr gap} {
        set mirror [expr {$gaps - 1 - $gap}]
        if {$gap < $mirror} {
            lappend pairs [list $gap $mirror]
        } elseif {$gap == $mirror} {
            set middle $gap
        }
    }
    set all [lsort -integer [concat {*}$pairs $middle]]
    set full [expr {[llength $all] ? [latchup_worst $geometry $all] : $worst}]
    if {$full > $reach} {
        lassign [dict get $geometry diffusion_x] dx0 dx1
        error [format "%s: key 'w': a diffusion %s um tall lies up to %s um from a tap contact even with a tap strip between every two rows, past the %s um reach of latch-up rules LU.2 and LU.3, in rows %s um wide" \
            $primitive [um [dict get $geometry w]] [um $full] $latchup_reach [um [expr {$dx1 - $dx0}]]]
    }
    for {set count 1} {$count <= [llength $all]} {incr count} {
        set best {}
        set least Inf
        foreach chosen [strip_sets $pairs $middle $count] {
            set value [latchup_worst $geometry $chosen]
            if {$value <= $reach && $value < $least} {
                set best $chosen
                set least $value
            }
        }
        if {[llength $best]} {
            return [list $best $least]
        }
    }
    error "$primitive: no set of tap strips was found, though a strip in every gap reaches"
}

# Every set of count gaps made of mirrored pairs and, for an odd count, the
# middle gap, each sorted.
proc gossamer::strip_sets {pairs middle count} {
    if {$count % 2} {
        if {$middle eq ""} {
            return {}
        }
        return [lmap chosen [strip_sets $pairs "" [expr {$count - 1}]] {lsort -integer [concat $chosen $middle]}]
    }
    set wanted [expr {$count / 2}]
    set sets [list {}]
    foreach pair $pairs {
        set grown {}
        foreach chosen $sets {
            lappend grown $chosen
            if {[llength $chosen] / 2 < $wanted} {
                lappend grown [concat $chosen $pair]
            }
        }
        set sets $grown
    }
    set result {}
    foreach chosen $sets {
        if {[llength $chosen] == $count} {
            lappend result [lsort -integer $chosen]
        }
    }
    return $result
}

# Paints a strip of the ring's tap at each centre across the ring's opening,
# with li and metal1 over it, so that tap, li and metal1 join the ring at
# both ends. Its contact row stops short of the ring's innermost one by the
# mcon spacing (ct.2) and a little: run into it, the joined contact areas of a
# two-row ring were cut into mcons closer than mcon.2 allows. Returns each
# strip as {tap box contacts} in internal units.
proc gossamer::draw_strips {tap box inner inset centres} {
    variable ring_rules
    set width [dict get $ring_rules $tap,1]
    set contact [dict get $ring_rules contact]
    set clear [expr {[internal [rule ct.2]] + 2}]
    lassign $inner ix0 iy0 ix1 iy1
    lassign $box bx0 by0 bx1 by1
    set diffusion [expr {$tap eq "ntap" ? "nsubdiff" : "psubdiff"}]
    set cut [expr {$tap eq "ntap" ? "nsubdiffcont" : "psubdiffcont"}]
    set strips {}
    foreach centre $centres {
        set y0 [expr {$centre - $width / 2}]
        set y1 [expr {$y0 + $width}]
        set strip [list $ix0 $y0 $ix1 $y1]
        foreach layer [list $diffusion locali metal1] {
            paint_rect $layer {*}$strip
        }
        set cy0 [expr {$centre - $contact / 2}]
        set contacts [list [expr {$bx0 - $inset + $clear}] $cy0 [expr {$bx1 + $inset - $clear}] [expr {$cy0 + $contact}]]
        paint_rect $cut {*}$contacts
        paint_rect viali {*}$contacts
        lappend strips [dict create tap $tap box $strip contacts $contacts]
    }
    return $strips
}

# Drain and gate net of each letter from the diode and gate keys.
proc gossamer::mirror_nets {letters diode gate} {
    if {[catch {llength $diode}]} {
        error "mirror: key 'diode' must be a list of letters, not '$diode'"
    }
    foreach letter $diode {
        if {$letter ni $letters} {
            error "mirror: key 'diode': '$letter' is not a letter of the pattern ([join $letters {, }])"
        }
    }

    # gate groups as lists of letters
    if {$gate eq "separate"} {
        set groups [lmap letter $letters {list $letter}]
    } elseif {$gate eq "common"} {
        set groups [list $letters]
    } else {
        if {[catch {llength $gate}] || [llength $gate] == 0} {
            error "mirror: key 'gate' takes separate, common or groups of letters such as {ABC EF}, not '$gate'"
        }
        set groups {}
        set placed {}
        foreach word $gate {
            if {![regexp {^[A-HJ-Z]+$} $word] || [string first D $word] >= 0} {
                error "mirror: key 'gate': '$word' is not a group of device letters"
            }
            set group {}
            foreach letter [split $word ""] {
                if {$letter ni $letters} {
                    error "mirror: key 'gate': '$letter' is not a letter of the pattern ([join $letters {, }])"
                }
                if {$letter in $placed} {
                    error "mirror: key 'gate': '$letter' is in more than one group"
                }
                lappend placed $letter
                lappend group $letter
            }
            lappend groups $group
        }
        foreach letter $letters {
            if {$letter ni $placed} {
                error "mirror: key 'gate': '$letter' is in no group"
            }
        }
    }

    set nets [dict create]
    foreach group $groups {
        set joined {}
        foreach letter $group {
            if {$letter in $diode} {
                lappend joined $letter
            }
        }
        if {[llength $joined] > 1} {
            error "mirror: key 'diode': [join $joined { and }] share a gate, so their drains would be joined"
        }
        if {[llength $joined] == 1} {
            set gate_net D[lindex $joined 0]
        } elseif {$gate eq "common"} {
            set gate_net G
        } else {
            set gate_net G[lindex $group 0]
        }
        foreach letter $group {
            dict set nets $letter [dict create drain D$letter gate $gate_net]
        }
    }
    return $nets
}

# Ports in order: drains by letter, middle nodes by letter, gates that are
# no drain, source.
proc gossamer::mirror_ports {letters nets} {
    set ports [lmap letter $letters {dict get $nets $letter drain}]
    foreach letter $letters {
        if {[dict exists $nets $letter middle]} {
            lappend ports [dict get $nets $letter middle]
        }
    }
    foreach letter $letters {
        set gate [dict get $nets $letter gate]
        if {$gate ni $ports} {
            lappend ports $gate
        }
    }
    lappend ports S
    return $ports
}

# Draws one MOS unit in the edit cell: gates of w x each length in `gates`
# (internal units) between contact columns whose roles (S, D or M) are in
# `roles`, one more than the gates, all gates joined by a poly strap above
# the diffusion with one contact in the middle.  Returns the unit's
# geometry, with x from the left column's centre and y from the diffusion's
# bottom edge; left and bottom are the corner of its bounding box, columns
# holds the x of each role's columns, and diffusion the x extent of the
# diffusion.
proc gossamer::draw_mos_unit {device w gates roles} {
    variable mos_rules
    variable mos_layers
    foreach key {contact sd_half diff_end li_end endcap strap_gap strap column pad} {
        set $key [dict get $mos_rules $key]
    }
    foreach key {gate diff contact} {
        set ${key}_layer [dict get $mos_layers $device $key]
    }
    if {[llength $roles] != [llength $gates] + 1} {
        error "draw_mos_unit: [llength $gates] gates need [expr {[llength $gates] + 1}] column roles, not [llength $roles]"
    }
    set half [expr {$contact / 2}]

    # column centres, each gate between two of them
    set places 0
    foreach length $gates {
        lappend places [expr {[lindex $places end] + $length + 2 * $sd_half}]
    }
    set pitch [lindex $places end]

    # diffusion, gates and the strap joining them
    paint_rect $diff_layer -$sd_half 0 [expr {$pitch + $sd_half}] $w
    set strap_bottom [expr {$w + $strap_gap}]
    set strap_top [expr {$strap_bottom + $strap}]
    foreach length $gates cx [lrange $places 0 end-1] {
        set gx [expr {$cx + $sd_half}]
        paint_rect poly $gx -$endcap [expr {$gx + $length}] $strap_top
        paint_rect $gate_layer $gx 0 [expr {$gx + $length}] $w
    }
    paint_rect poly $sd_half $strap_bottom [expr {$pitch - $sd_half}] $strap_top

    # contact columns: contacts, li, mcon and metal1
    set columns [dict create]
    foreach cx $places role $roles {
        paint_rect $contact_layer [expr {$cx - $half}] $diff_end [expr {$cx + $half}] [expr {$w - $diff_end}]
        paint_rect locali [expr {$cx - $half}] [expr {$diff_end - $li_end}] [expr {$cx + $half}] [expr {$w - $diff_end + $li_end}]
        paint_rect viali [expr {$cx - $half}] $diff_end [expr {$cx + $half}] [expr {$w - $diff_end}]
        paint_rect metal1 [expr {$cx - $column / 2}] 0 [expr {$cx + $column / 2}] $w
        dict lappend columns $role $cx
    }

    # gate contact in the middle of the strap, with li, mcon and a metal1 pad
    set gx [expr {$pitch / 2}]
    set gy [expr {($strap_bottom + $strap_top) / 2}]
    paint_rect pc [expr {$gx - $half}] [expr {$gy - $half}] [expr {$gx + $half}] [expr {$gy + $half}]
    paint_rect locali [expr {$gx - $half - $li_end}] [expr {$gy - $half}] [expr {$gx + $half + $li_end}] [expr {$gy + $half}]
    paint_rect viali [expr {$gx - $half}] [expr {$gy - $half}] [expr {$gx + $half}] [expr {$gy + $half}]
    paint_rect metal1 [expr {$gx - $pad / 2}] [expr {$gy - $half - 6}] [expr {$gx + $pad / 2}] [expr {$gy + $half + 6}]

    # getcell places a cell by its lower-left corner
    select top cell
    lassign [box values] left bottom
    select clear
    return [dict create pitch $pitch left $left bottom $bottom top $strap_top \
        columns $columns gate $gx pad_bottom [expr {$gy - $half - 6}] \
        diffusion [list -$sd_half [expr {$pitch + $sd_half}]]]
}
