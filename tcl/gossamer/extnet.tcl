# Reads a flat cell's Magic .ext file: its ports, nets and devices.
# The ring net check below stands in for LVS of a guard ring alone, which
# signoff's lvs refuses because the ring's schematic holds no device (see
# signoff/pending); the layout check reads device terminals from the same file.

namespace eval gossamer {}

proc gossamer::read_text {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# Ports, nodes, substrate, device lines, other device and subcell lines and
# the scale of an extraction.
# A missing file or a line of a kind this reader does not know is an error,
# never an empty result; `who` starts every message.
proc gossamer::read_ext {path who} {
    if {![file readable $path]} {
        error "$who: no extraction file '$path'"
    }
    set text [read_text $path]
    set ports {}
    set nodes {}
    set substrate {}
    set devices {}
    set others 0
    set scale {}
    set number 0
    foreach line [split $text "\n"] {
        incr number
        if {[string trim $line] eq ""} continue
        if {[catch {lindex $line 0} keyword]} {
            error "$who: $path line $number is not readable: $line"
        }
        switch -- $keyword {
            timestamp - version - tech - style - resistclasses - parameters - cap - equiv {}
            scale {
                set scale [lrange $line 1 end]
            }
            port {
                lappend ports [lindex $line 1]
            }
            node {
                lappend nodes [lindex $line 1]
            }
            substrate {
                set substrate [lindex $line 1]
            }
            device {
                lappend devices [list $number $line]
            }
            fet - use {
                incr others
            }
            default {
                error "$who: $path line $number has the unknown kind '$keyword'"
            }
        }
    }
    if {[lsearch -exact $ports ""] >= 0 || ![string match "timestamp*" $text]} {
        error "$who: $path is not a Magic extraction"
    }
    return [dict create ports $ports nodes $nodes substrate $substrate devices $devices others $others scale $scale]
}

# Returns the problems found in a ring's extraction, an empty list when it is
# one net on each expected port with no device.
proc gossamer::ring_net_problems {path ports} {
    set extraction [read_ext $path "ring net"]
    set found_ports [dict get $extraction ports]
    set nodes [dict get $extraction nodes]
    set substrate [dict get $extraction substrate]
    set devices [expr {[llength [dict get $extraction devices]] + [dict get $extraction others]}]
    set problems {}
    if {$devices > 0} {
        lappend problems "$devices device(s) where a ring has none"
    }
    foreach port $ports {
        if {$port ni $found_ports} {
            lappend problems "port '$port' is missing"
        } elseif {$port ni $nodes && $port ne $substrate} {
            lappend problems "port '$port' holds no net"
        }
    }
    foreach port $found_ports {
        if {$port ni $ports} {
            lappend problems "port '$port' is not expected"
        }
    }
    foreach node $nodes {
        if {$node ni $ports} {
            lappend problems "net '$node' is on no expected port (a split ring or a stray net)"
        }
    }
    return $problems
}

# Model, location and terminal nets of one `device msubckt` line of an
# extraction: the location is the lower-left corner Magic gives, and the
# terminals follow the substrate in Magic's order (gate first for a MOS).
proc gossamer::ext_device {path entry} {
    lassign $entry number line
    if {[catch {llength $line} count] || $count < 8} {
        error "$path line $number is not a device line Magic writes: $line"
    }
    set kind [lindex $line 1]
    if {$kind ne "msubckt"} {
        error "$path line $number: the layout check does not read devices of kind '$kind'"
    }
    set model [lindex $line 2]
    lassign [lrange $line 3 6] x y
    foreach value [list $x $y] {
        if {![string is integer -strict $value]} {
            error "$path line $number: the location '$x $y' is not in whole units"
        }
    }
    set rest [lrange $line 7 end]
    while {[llength $rest] && [string first = [lindex $rest 0]] > 0} {
        set rest [lrange $rest 1 end]
    }
    set terminals {}
    set rest [lrange $rest 1 end]
    if {[llength $rest] == 0 || [llength $rest] % 3} {
        error "$path line $number: the terminals are not in threes of net, length and attributes: $line"
    }
    foreach {net length attributes} $rest {
        if {![string is integer -strict $length]} {
            error "$path line $number: the terminal length '$length' is not a number: $line"
        }
        lappend terminals $net
    }
    return [dict create model $model x $x y $y terminals $terminals]
}
