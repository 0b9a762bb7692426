# Reads a flat cell's Magic .ext file and states what it connects.
# It stands in for LVS of a guard ring alone, which signoff's lvs refuses
# because the ring's schematic holds no device (see signoff/pending).

namespace eval gossamer {}

# Returns the problems found in a ring's extraction, an empty list when it is
# one net on each expected port with no device. A missing file or a line of a
# kind this reader does not know is an error, never a pass.
proc gossamer::ring_net_problems {path ports} {
    if {![file readable $path]} {
        error "ring net: no extraction file '$path'"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    set found_ports {}
    set nodes {}
    set substrate {}
    set devices 0
    set number 0
    foreach line [split $text "\n"] {
        incr number
        if {[string trim $line] eq ""} continue
        if {[catch {lindex $line 0} keyword]} {
            error "ring net: $path line $number is not readable: $line"
        }
        switch -- $keyword {
            timestamp - version - tech - style - scale - resistclasses - cap - equiv {}
            port {
                lappend found_ports [lindex $line 1]
            }
            node {
                lappend nodes [lindex $line 1]
            }
            substrate {
                set substrate [lindex $line 1]
            }
            device - fet - use {
                incr devices
            }
            default {
                error "ring net: $path line $number has the unknown kind '$keyword'"
            }
        }
    }
    if {[lsearch -exact $found_ports ""] >= 0 || ![string match "timestamp*" $text]} {
        error "ring net: $path is not a Magic extraction"
    }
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
