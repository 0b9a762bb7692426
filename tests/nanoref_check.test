# make schematic and make mc: the pieces that judge the schematic's figures
# and the samples' statistics, on made-up figures, and one run of each
# against signoff's own figures

source [file join [file dirname [info script]] helpers.tcl]
source [file join [file dirname [file dirname [file normalize [info script]]]] analysis nanoref_mc.tcl]

set check_folder [file join [tcltest::temporaryDirectory] nanoref_check]
file delete -force $check_folder
file mkdir $check_folder

set max_row {name noise figure noise.vn_uvrms max 100 stretch 0}
set min_row {name gain figure ac.gain_db min 50 stretch 0}

test check-judge-1 {a figure at a max limit is met, and one just past it missed} -body {
    list [lindex [check::judge $max_row {tt 100.0}] 0] [lindex [check::judge $max_row {tt 100.001}] 0]
} -result {met missed}

test check-judge-2 {a figure at a min limit is met, and one just under it missed} -body {
    list [lindex [check::judge $min_row {tt 50.0}] 0] [lindex [check::judge $min_row {tt 49.999}] 0]
} -result {met missed}

test check-judge-3 {the worst corner is found with unequal figures in either order} -body {
    list [lrange [check::judge $max_row {tt 80 ff_hot 90}] 0 2] [lrange [check::judge $max_row {ff_hot 90 tt 80}] 0 2] \
        [lrange [check::judge $min_row {tt 60 ss_cold 55}] 0 2] [lrange [check::judge $min_row {ss_cold 55 tt 60}] 0 2]
} -result {{met ff_hot 90} {met ff_hot 90} {met ss_cold 55} {met ss_cold 55}}

test check-judge-4 {no figure to judge is an error} -body {
    check::judge $max_row {}
} -returnCodes error -result {row noise: no figure to judge}

test check-figures-1 {a missing figure is an error} -body {
    drift::read_figures "noise tt: vn_ngspice_uvrms=55.2" noise {tt} {vn_uvrms}
} -returnCodes error -result {noise at tt: no vn_uvrms}

test check-figures-2 {a garbled figure line is an error} -body {
    drift::read_figures "noise tt: vn_uvrms=55.2x" noise {tt} {vn_uvrms}
} -returnCodes error -match glob -result {noise at tt: a garbled figure line*}

test check-figures-3 {a run that printed nothing is an error} -body {
    drift::read_figures "" noise {tt ff_hot} {vn_uvrms}
} -returnCodes error -result {noise: no figures for corner tt}

test check-figures-4 {a corner missing from a run is an error} -body {
    drift::read_figures "noise tt: vn_uvrms=55.2" noise {tt ff_hot} {vn_uvrms}
} -returnCodes error -result {noise: no figures for corner ff_hot}

test check-statistic-1 {sigma/mean of 1, 2 and 3 is 0.5 by hand (sigma over n - 1), and the other statistics} -body {
    lmap statistic {mean sigma sigma/mean 3sigma} {check::statistic {1 2 3} $statistic}
} -result {2.0 1.0 0.5 3.0}

test check-statistic-2 {one sample and an unknown statistic are errors} -body {
    list [catch {check::statistic {1} sigma}] [catch {check::statistic {1 2} median}]
} -result {1 1}

test check-samples-1 {a sample whose log has an error or no figure is voided and named, the rest are read in order} -body {
    set out [file join $check_folder samples]
    foreach {k text} {1 "vref_v = 0.35\n" 2 "Error: nanoref state check at 27 C: R1 drop 0.01 V is 0.2 of expected\n" 3 "idd_ua = 0.4\n" 4 "vref_v = 0.36\n"} {
        file mkdir [file join $out spec op tt_sample_$k]
        write_text [file join $out spec op tt_sample_$k run.log] $text
    }
    check::sample_values $out op tt vref_v 5
} -result {{0.35 0.36} {{sample 2: nanoref state check at 27 C: R1 drop 0.01 V is 0.2 of expected} {sample 3: no vref_v} {sample 5: no log}}}

test check-pending-1 {the pending list's keys are read, blank lines left out} -body {
    check::pending_keys "nanoref:spec:settled_fast  the start-up bench\n\nlayout:nanoref   not drawn"
} -result {nanoref:spec:settled_fast layout:nanoref}

test mc-summary-1 {the summary of 1, 2 and 3: sigma/mean 0.5 and its interval 0.5 (1 +- 1.96 / 2) by hand} -body {
    set stats [mc::summary {1 2 3}]
    list [dict get $stats ratio] [format %.4f [dict get $stats low]] [format %.4f [dict get $stats high]]
} -result {0.5 0.0100 0.9900}

test mc-bins-1 {values fall in equal bins from the least to the greatest} -body {
    lindex [mc::bins {0 1 2 3 4 10} 5] 2
} -result {2 2 1 0 1}

test mc-png-1 {the histogram is a PNG of the asked size} -body {
    set path [file join $check_folder bars.png]
    mc::png $path {1 3 2} 60 40
    set handle [open $path rb]
    set data [read $handle]
    close $handle
    binary scan [string range $data 16 23] II width height
    list [string range $data 1 3] $width $height
} -result {PNG 60 40}

# One run of the op bench on the schematic with 40 mismatch samples: the
# samples' statistic from their logs is signoff's own mismatch figure of
# the same run, and the nominal figure read from the printed line is the
# one in the run's ngspice log
test check-run-1 {40 samples' sigma/mean from the logs equals signoff's mismatch figure within 0.1 %, and the printed vref_v equals its log} -body {
    set out [file join $check_folder op40]
    lassign [check::run signoff/nanoref.toml op --schematic --corner tt --samples 40 --out $out] ran output
    if {![regexp -line {^row mismatch, \S+ on the schematic: (\S+) } $output -> theirs]} {
        error "no mismatch row in: $output"
    }
    lassign [check::sample_values $out op tt vref_v 40] values voided
    set ours [check::statistic $values sigma/mean]
    set printed [dict get [drift::read_figures [join [lsearch -all -inline -regexp [split $output \n] {^op tt: }] \n] op {tt} {vref_v}] tt vref_v]
    regexp -line {^vref_v\s*=\s*(\S+)$} [read_text [file join $out spec op tt run.log]] -> logged
    list [llength $voided] [expr {abs($ours / $theirs - 1) < 0.001}] [expr {abs($printed / $logged - 1) < 1e-4}]
} -result {0 1 1}
