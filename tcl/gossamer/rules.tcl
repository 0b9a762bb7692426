# Kit design rules that the primitives derive sizes from, in um (areas in um2),
# named as in the kit's KLayout deck (libs.tech/klayout/drc/sky130A.lydrc)

namespace eval gossamer {
    variable kit_rules {
        difftap.3  0.27
        difftap.10 0.18
        li.3       0.17
        m1.2       0.14
        m1.7       0.14
        ct.2       0.19
        nwell.2a   1.27
        n/psdm.1   0.38
        n/psdm.5b  0.125
    }

    # Latch-up rules LU.2 and LU.3 of Magic's full DRC deck (sky130A.tech):
    # every N diffusion within 15 um of a P tap, every P diffusion within
    # 15 um of an N tap. The deck grows each tap contact (psc, nsc) by
    # 14.915 um in steps and flags diffusion left outside, so the reach is
    # taken from the contact's edge, in um.
    variable latchup_reach 14.915

    # Magic's GDS output grows and shrinks psdm and nsdm by 0.185 um
    # (cifoutput of sky130A.tech), which closes implant gaps up to 0.37 um
    variable implant_merge 0.37
}

proc gossamer::rule {name} {
    variable kit_rules
    if {![dict exists $kit_rules $name]} {
        error "no kit rule '$name' is known to the primitives"
    }
    return [dict get $kit_rules $name]
}

# Problems of a ring's opening of width x height um, an empty list when every
# layer of the ring is legal across it.  Each layer's inner edge stands
# `offset` um outside the opening: the tap, li and metal1 at the nwell's
# enclosure of the tap for an ntap ring and at the opening for a ptap ring,
# the nwell at the opening, and the implant 0.125 um inside the tap's edge.
proc gossamer::ring_opening_problems {tap width height} {
    variable implant_merge
    set layers {}
    if {$tap eq "ntap"} {
        set edge [rule difftap.10]
        lappend layers nwell 0 {nwell.2a}
    } else {
        set edge 0
    }
    lappend layers tap $edge {difftap.3} li $edge {li.3} metal1 $edge {m1.2 m1.7}

    set problems {}
    foreach {layer offset names} $layers {
        set hole_width [expr {$width + 2 * $offset}]
        set hole_height [expr {$height + 2 * $offset}]
        foreach name $names {
            set limit [rule $name]
            if {$name eq "m1.7"} {
                if {$hole_width * $hole_height < $limit - 1e-9} {
                    lappend problems "the $layer hole of [format %.4f [expr {$hole_width * $hole_height}]] um2 is under $name ($limit um2)"
                }
            } elseif {min($hole_width, $hole_height) < $limit - 1e-9} {
                lappend problems "the $layer gap of [format %.3f [expr {min($hole_width, $hole_height)}]] um is under $name ($limit um)"
            }
        }
    }

    # an implant gap that Magic does not close must meet the implant spacing
    set implant [expr {$edge - [rule n/psdm.5b]}]
    foreach side [list $width $height] {
        set gap [expr {$side + 2 * $implant}]
        if {$gap > $implant_merge + 1e-9 && $gap < [rule n/psdm.1] - 1e-9} {
            lappend problems "the implant gap of [format %.3f $gap] um is neither closed by Magic (up to $implant_merge um) nor wide enough for n/psdm.1 ([rule n/psdm.1] um)"
        }
    }
    return $problems
}
