# gossamer: matched analog layout primitives for sky130A in Magic

namespace eval gossamer {
    variable home [file dirname [file normalize [info script]]]
}

foreach part {rules params pattern draw ring pnp_array mirror scm extnet extract check stress} {
    source [file join $gossamer::home $part.tcl]
}
unset part

package provide gossamer 0.1
