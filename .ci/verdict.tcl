# Passes a signoff run only when it exited 0 and its last line is SIGNOFF PASS or SIGNOFF OPEN.
# Usage: tclsh .ci/verdict.tcl LOG EXIT_STATUS

proc verdict {log status} {
    if {![string is integer -strict $status]} {
        return [list 0 "exit status '$status' is not a number"]
    }
    if {![file isfile $log]} {
        return [list 0 "no log at $log"]
    }
    set handle [open $log]
    set text [read $handle]
    close $handle
    set lines [split [string trimright $text "\n"] "\n"]
    set last [string trimright [lindex $lines end] "\r"]
    if {$status != 0} {
        return [list 0 "signoff exited with $status, last line: $last"]
    }
    if {![regexp {^SIGNOFF (PASS|OPEN)( |$)} $last]} {
        return [list 0 "the last line is no SIGNOFF PASS or SIGNOFF OPEN verdict: $last"]
    }
    return [list 1 $last]
}

if {[info exists argv0] && [file tail $argv0] eq "verdict.tcl"} {
    if {$argc != 2} {
        puts stderr "usage: tclsh .ci/verdict.tcl LOG EXIT_STATUS"
        exit 2
    }
    lassign [verdict {*}$argv] passed message
    if {!$passed} {
        puts stderr "verdict: [lindex $argv 0]: $message"
        exit 1
    }
    puts "verdict: [lindex $argv 0]: $message"
}
