# The guard rings' net check, which stands in for LVS of a ring alone
# (signoff's lvs refuses a schematic with no device; see signoff/pending)

package require gossamer

source [file join [file dirname [info script]] helpers.tcl]

set folder [file join [tcltest::temporaryDirectory] ring]

# every ring case, its port taken from its tap
foreach path [lsort [glob tests/cases/ring_*.dict]] {
    set case [file rootname [file tail $path]]
    set handle [open $path]
    set kind [dict get [dict get [read $handle] params] ring]
    close $handle
    set port [expr {[dict get $gossamer::rings $kind tap] eq "ntap" ? "VDD" : "VSS"}]
    set other [expr {$port eq "VSS" ? "VDD" : "VSS"}]
    # the ntap ring is a labelled net of its own; a ptap ring joins the substrate
    set stray [expr {$port eq "VDD" ? [list "net 'VDD' is on no expected port (a split ring or a stray net)"] : {}}]

    set run [file join $folder $case]
    test ring-net-$case-1 "$case extracts to one net on its port and no device" -body {
        lassign [draw_case $path $run] status output
        if {$status} { error $output }
        gossamer::ring_net_problems [extract_cell $run/mag $case] $port
    } -result {}

    test ring-net-$case-2 "$case is refused against the other ring's port" -body {
        gossamer::ring_net_problems $run/mag/$case.ext $other
    } -result [concat [list "port '$other' is missing" "port '$port' is not expected"] $stray]
}

# a strip cut across both sides of the ntap ring and its nwell leaves two halves
test ring-net-split-1 {an ntap ring cut in two is refused as split} -body {
    set run [file join $folder ring_ntap2]
    gossamer::ring_net_problems [extract_cell $run/mag ring_ntap2 {{-300 300 1200 340}}] VDD
} -match glob -result {{net '*' is on no expected port (a split ring or a stray net)}}

test ring-net-device-1 {a ring with a device in its extraction is refused} -body {
    gossamer::ring_net_problems tests/fixtures/ring_device.ext VSS
} -result {{1 device(s) where a ring has none} {net 'a_10_20#' is on no expected port (a split ring or a stray net)}}

test ring-net-missing-1 {a missing extraction is an error} -body {
    gossamer::ring_net_problems [file join $folder none.ext] VSS
} -returnCodes error -match glob -result {ring net: no extraction file*}

test ring-net-garbled-1 {a line of an unknown kind is an error} -body {
    gossamer::ring_net_problems tests/fixtures/ring_garbled.ext VSS
} -returnCodes error -result {ring net: tests/fixtures/ring_garbled.ext line 8 has the unknown kind 'ndoe'}

test ring-net-empty-1 {a file that is not an extraction is an error} -body {
    set path [file join $folder empty.ext]
    close [open $path w]
    gossamer::ring_net_problems $path VSS
} -returnCodes error -match glob -result {ring net: * is not a Magic extraction}
