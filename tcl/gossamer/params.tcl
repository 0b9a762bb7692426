# Parameter checking shared by every primitive

namespace eval gossamer {
    # internal grid of the kit in um
    variable grid 0.005

    # devices the primitives draw, with the kit's minimum sizes in um
    variable devices {
        sky130_fd_pr__nfet_01v8            {family mos polarity n wmin 0.42 lmin 0.15}
        sky130_fd_pr__nfet_01v8_lvt        {family mos polarity n wmin 0.42 lmin 0.15}
        sky130_fd_pr__pfet_01v8            {family mos polarity p wmin 0.42 lmin 0.15}
        sky130_fd_pr__pfet_01v8_lvt        {family mos polarity p wmin 0.42 lmin 0.35}
        sky130_fd_pr__pfet_01v8_hvt        {family mos polarity p wmin 0.42 lmin 0.15}
        sky130_fd_pr__pnp_05v5_W0p68L0p68  {family pnp}
        sky130_fd_pr__pnp_05v5_W3p40L3p40  {family pnp}
        sky130_fd_pr__res_xhigh_po_0p35    {family res wmin 0.35 wmax 0.35 lmin 0.50}
        sky130_fd_pr__res_xhigh_po_0p69    {family res wmin 0.69 wmax 0.69 lmin 0.50}
        sky130_fd_pr__res_xhigh_po_1p41    {family res wmin 1.41 wmax 1.41 lmin 0.50}
        sky130_fd_pr__cap_mim_m3_1         {family cap wmin 2.0 wmax 30.0 lmin 2.0 lmax 30.0}
    }

    # guard ring kinds: tap type and contact rows
    variable rings {
        ptap  {tap ptap rows 1}
        ptap2 {tap ptap rows 2}
        ntap  {tap ntap rows 1}
        ntap2 {tap ntap rows 2}
    }
}

# Whether the kit under PDK_ROOT has a device of this name.
proc gossamer::kit_has {device} {
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set, so the kit's devices cannot be read"
    }
    set folder [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_pr spice]
    if {![file isdirectory $folder]} {
        error "the kit has no device folder $folder"
    }
    return [expr {[llength [glob -nocomplain -directory $folder -tails "${device}.*spice"]] > 0}]
}

proc gossamer::on_grid {value} {
    variable grid
    set steps [expr {$value / $grid}]
    return [expr {abs($steps - round($steps)) < 1e-6}]
}

proc gossamer::size_value {primitive key value} {
    if {![string is double -strict $value]} {
        error "$primitive: key '$key' must be a number in um, not '$value'"
    }
    if {$value <= 0} {
        error "$primitive: key '$key' must be positive, not $value"
    }
    if {![on_grid $value]} {
        error "$primitive: key '$key' = $value is off the 5 nm grid"
    }
    return $value
}

# Checks a primitive's dict against its rules and returns it with defaults
# filled in.  Rules is a dict of key -> {required 0|1 default V kind K ...};
# kinds are device, size, count, pattern, ring, box, and free for a value
# that the primitive checks itself.
proc gossamer::check_params {primitive given rules} {
    variable devices
    variable rings

    if {[catch {dict size $given}]} {
        error "$primitive: the parameters are not a dict: '$given'"
    }
    foreach key [dict keys $given] {
        if {![dict exists $rules $key]} {
            error "$primitive: unknown key '$key' (takes [join [dict keys $rules] {, }])"
        }
    }
    set params [dict create]
    dict for {key rule} $rules {
        if {[dict exists $given $key]} {
            dict set params $key [dict get $given $key]
        } elseif {[dict exists $rule default]} {
            dict set params $key [dict get $rule default]
        } else {
            error "$primitive: missing key '$key'"
        }
    }

    # device first, since sizes are held to its minimums
    dict for {key rule} $rules {
        if {[dict get $rule kind] ne "device"} {
            continue
        }
        set device [dict get $params $key]
        if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $device]} {
            error "$primitive: key '$key': '$device' is not a plain device name (letters, digits and underscores)"
        }
        if {![dict exists $devices $device]} {
            if {![kit_has $device]} {
                error "$primitive: key '$key': '$device' is not a device of the sky130A kit"
            }
            error "$primitive: key '$key': $device is in the kit but not drawn by any primitive"
        }
        set family [dict get $devices $device family]
        if {$family ni [dict get $rule families]} {
            error "$primitive: key '$key': $device is a $family device, and $primitive draws [join [dict get $rule families] { or }]"
        }
        if {![kit_has $device]} {
            error "$primitive: key '$key': the kit under PDK_ROOT has no model for $device"
        }
    }

    dict for {key rule} $rules {
        set value [dict get $params $key]
        switch -- [dict get $rule kind] {
            device - free {}
            size {
                size_value $primitive $key $value
                set limits [dict get $devices [dict get $params device]]
                set axis [dict get $rule axis]
                if {[dict exists $limits ${axis}min] && $value < [dict get $limits ${axis}min] - 1e-9} {
                    error "$primitive: key '$key' = $value is below the kit minimum [dict get $limits ${axis}min] for [dict get $params device]"
                }
                if {[dict exists $limits ${axis}max] && $value > [dict get $limits ${axis}max] + 1e-9} {
                    error "$primitive: key '$key' = $value is above the kit maximum [dict get $limits ${axis}max] for [dict get $params device]"
                }
            }
            count {
                if {![string is integer -strict $value] || $value < 1} {
                    error "$primitive: key '$key' must be a whole number of 1 or more, not '$value'"
                }
            }
            pattern {
                set ends [expr {[dict exists $rule ends] ? [dict get $rule ends] : 0}]
                if {[catch {pattern::parse $value [dict get $rule border] $ends} message]} {
                    error "$primitive: key '$key': $message"
                }
            }
            ring {
                if {![dict exists $rings $value]} {
                    error "$primitive: key '$key': '$value' is not a ring kind (one of [join [dict keys $rings] {, }])"
                }
                set tap [dict get $rings $value tap]
                if {[dict exists $rule taps] && $tap ni [dict get $rule taps]} {
                    error "$primitive: key '$key': $primitive needs a [join [dict get $rule taps] { or }] ring, not $value"
                }
            }
            box {
                if {[llength $value] != 4} {
                    error "$primitive: key '$key' takes four numbers, x0 y0 x1 y1 in um, not '$value'"
                }
                foreach number $value {
                    if {![string is double -strict $number] || ![on_grid $number]} {
                        error "$primitive: key '$key': '$number' is not a number on the 5 nm grid"
                    }
                }
                lassign $value x0 y0 x1 y1
                if {$x1 <= $x0 || $y1 <= $y0} {
                    error "$primitive: key '$key' needs x1 above x0 and y1 above y0, not '$value'"
                }
            }
            default {
                error "$primitive: rule for key '$key' has an unknown kind"
            }
        }
    }
    return $params
}
