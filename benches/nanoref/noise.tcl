# nanoref noise: signoff's command bench for the noise row. Output noise at
# VREF from 10 Hz to 100 kHz with the 1 pF load, from the running state at
# the corner's own supply with the state check, on a copy of signoff's
# netlist with a noise twin beside every res_xhigh_po (benches/twins.tcl).
# Prints vn_uvrms, the integral of the output density, and ngspice's own
# total beside it; exits non-zero when anything fails.
#
# Runs in signoff's run folder $SIGNOFF_DIR with $SIGNOFF_HEADER and
# $SIGNOFF_NETLIST. It also prints each group's term ("term NAME uVrms") and
# each twin's resistance ("twin NAME ohms"); these lines are not figures.

set here [file dirname [file normalize [info script]]]
source [file join [file dirname $here] twins.tcl]

namespace eval nanoref_noise {}

# A bench fragment's text, to be put in the deck in place of its .include.
proc nanoref_noise::fragment {folder name} {
    return [string trimright [twins::read_file [file join $folder $name]] \n]
}

# The bench lines and the control lines before and after the twins are set.
proc nanoref_noise::bench {folder} {
    set bench [list "Xdut vdd vref 0 nanoref" "Vdd vdd 0 {vdd} ac 1" "Cload vref 0 1p" [fragment $folder probes.inc]]
    set before [list [fragment $folder tables.inc] [fragment $folder corner.inc]]
    # running.inc includes nodesets.inc, read.inc and check.inc
    set running [fragment $folder running.inc]
    foreach name {nodesets.inc read.inc check.inc} {
        set running [string map [list ".include $name" [fragment $folder $name]] $running]
    }
    lappend before $running
    set after [list "op" [fragment $folder read.inc] [fragment $folder check.inc]]
    return [list $bench $before $after]
}

proc nanoref_noise::main {folder} {
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            error "$name is not set: this command runs under signoff"
        }
    }
    lassign [bench $folder] bench before after
    set result [twins::measure $::env(SIGNOFF_DIR) $::env(SIGNOFF_HEADER) $::env(SIGNOFF_NETLIST) \
        nanoref xdut $bench $before $after vref vdd]
    foreach resistor [dict get $result resistors] k [dict keys [dict get $result twins]] {
        puts [format "twin %s %.6g" [dict get $resistor path] [dict get $result twins $k]]
    }
    set terms [dict get $result terms]
    foreach group [lsort -command [list nanoref_noise::larger $terms] [dict keys $terms]] {
        puts [format "term %s %.3f" $group [dict get $terms $group]]
    }
    puts [format "vn_ngspice_uvrms = %.4f" [expr {[dict get $result total] * 1e6}]]
    puts [format "vn_uvrms = %.4f" [expr {[dict get $result integral] * 1e6}]]
}

proc nanoref_noise::larger {terms a b} {
    return [expr {[dict get $terms $a] < [dict get $terms $b] ? 1 : ([dict get $terms $a] > [dict get $terms $b] ? -1 : 0)}]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {nanoref_noise::main $here} message]} {
        puts stderr "nanoref noise: $message"
        exit 1
    }
}
