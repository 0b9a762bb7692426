# Runs every tests/*.test file in one interpreter, prints "N passed, N failed,
# N listed misses" and exits non-zero on any failure or skip, because
# tcltest's runAllTests exits 0 regardless.  A listed miss (see listed_miss in
# helpers.tcl) is printed with its figure and does not fail the run.

package require tcltest 2.5
namespace import tcltest::*

set tests_dir [file dirname [file normalize [info script]]]
set root [file dirname $tests_dir]
cd $root
lappend auto_path [file join $root tcl]

file mkdir [file join $root build test]
configure -tmpdir [file join $root build test] -verbose {body error}

# every run below must leave the kit as it found it
package require gossamer
set kit_before [gossamer::file_state $env(PDK_ROOT)]

foreach path [lsort [glob -directory $tests_dir *.test]] {
    puts "== [file tail $path]"
    if {[catch {source $path} message]} {
        puts "$path: $message"
        incr ::tcltest::numTests(Failed)
    }
}

set kit_changes [gossamer::file_changes $kit_before [gossamer::file_state $env(PDK_ROOT)]]
if {[llength $kit_changes] > 0} {
    puts "the tests changed the kit under PDK_ROOT:\n  [join $kit_changes "\n  "]"
    incr ::tcltest::numTests(Failed)
}

set passed $::tcltest::numTests(Passed)
set failed $::tcltest::numTests(Failed)
set skipped $::tcltest::numTests(Skipped)
if {$skipped > 0} {
    puts "skipped tests count as failures: [array get ::tcltest::skippedBecause]"
    incr failed $skipped
}
if {[info exists ::listed_misses] && [llength $::listed_misses]} {
    puts "listed misses, which do not fail the run:\n  [join $::listed_misses "\n  "]"
}
puts "$passed passed, $failed failed, [expr {[info exists ::listed_misses] ? [llength $::listed_misses] : 0}] listed misses"
exit [expr {$failed > 0}]
