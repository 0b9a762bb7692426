# Verdict handling of .ci/run (only exit 0 with a last line of SIGNOFF PASS or OPEN passes), and the test runner's listed misses

source [file join [pwd] .ci verdict.tcl]
source [file join [file dirname [info script]] helpers.tcl]

proc log_of {text} {
    set path [file join [tcltest::temporaryDirectory] verdict.txt]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

set head "signoff 1.6c: prims (analog, sky130)\nPASS  drc          4 of 4 items passed\n"

test verdict-1 {SIGNOFF PASS with exit 0 passes} -body {
    lindex [verdict [log_of "${head}SIGNOFF PASS prims (signed off)\n"] 0] 0
} -result 1

test verdict-2 {SIGNOFF OPEN with exit 0 passes} -body {
    lindex [verdict [log_of "${head}SIGNOFF OPEN prims (not signed off): 1 pending\n"] 0] 0
} -result 1

test verdict-3 {SIGNOFF FAIL fails} -body {
    verdict [log_of "${head}SIGNOFF FAIL prims (not signed off): failed: lvs\n"] 0
} -match glob -result {0 {the last line is no SIGNOFF PASS*}}

test verdict-4 {SIGNOFF ERROR fails} -body {
    lindex [verdict [log_of "SIGNOFF ERROR prims: unknown key\n"] 0] 0
} -result 0

test verdict-5 {a log with no verdict line fails} -body {
    lindex [verdict [log_of "${head}Traceback (most recent call last):\n"] 0] 0
} -result 0

test verdict-6 {a non-zero exit fails even after a PASS line} -body {
    verdict [log_of "${head}SIGNOFF PASS prims (signed off)\n"] 137
} -match glob -result {0 {signoff exited with 137*}}

test verdict-7 {a PASS line that is not the last line fails} -body {
    lindex [verdict [log_of "SIGNOFF PASS prims (signed off)\nKilled\n"] 0] 0
} -result 0

test verdict-8 {SIGNOFF PARTIAL fails, since CI runs every check} -body {
    lindex [verdict [log_of "${head}SIGNOFF PARTIAL prims (not signed off)\n"] 0] 0
} -result 0

test verdict-9 {an empty log fails} -body {
    lindex [verdict [log_of ""] 0] 0
} -result 0

test verdict-10 {a missing log fails} -body {
    verdict [file join [tcltest::temporaryDirectory] no-such-log.txt] 0
} -match glob -result {0 {no log at *}}

test verdict-11 {a garbled exit status fails} -body {
    lindex [verdict [log_of "SIGNOFF PASS prims (signed off)\n"] {}] 0
} -result 0

test verdict-12 {a verdict word run on into another word fails} -body {
    lindex [verdict [log_of "SIGNOFF PASSED\n"] 0] 0
} -result 0

test verdict-13 {the command line exits 1 on a failed run} -body {
    set log [log_of "SIGNOFF FAIL prims\n"]
    catch {exec tclsh .ci/verdict.tcl $log 0 2>@1} output options
    list [dict get $options -code] [string match "*SIGNOFF FAIL prims*" $output]
} -result {1 1}

test verdict-14 {the command line exits 0 on a passed run} -body {
    set log [log_of "SIGNOFF OPEN prims (not signed off)\n"]
    catch {exec tclsh .ci/verdict.tcl $log 0 2>@1} output options
    dict get $options -code
} -result 0

test listed-miss-1 {a script that returns nothing is met} -body {
    miss_outcome {set unused ""}
} -result {met {}}

test listed-miss-2 {a script that returns a figure is a miss, with the figure} -body {
    miss_outcome {format "ratio %.2f" 2.02}
} -result {miss {ratio 2.02}}

test listed-miss-3 {a script that fails is an error, not a miss} -body {
    miss_outcome {error "no such file"}
} -result {error {no such file}}
