# The start-up bench's parts: its copies of the filter and of the branch's
# pull-down held to the schematic, its settling figures on made-up
# waveforms, and the planted copies of review cases O5, 8.4 and 9.4.

source [file join [file dirname [info script]] helpers.tcl]

namespace eval startup {
    variable folder [file join [tcltest::temporaryDirectory] nanoref_startup]
    variable benches benches/nanoref
}
file delete -force $startup::folder
file mkdir $startup::folder

# Copies typed by hand in the benches, against the schematic

test startup-copy-1 {the bench's filter copy is RF's length and CF's twelve 30 x 30 um units, as in the schematic} -body {
    set schematic [read_text blocks/nanoref/nanoref.spice]
    set copy [read_text benches/nanoref/filter_copy.inc]
    regexp -line {^XRF vr VREF VSS sky130_fd_pr__res_xhigh_po_0p35 l=(\S+)$} $schematic -> rf
    regexp -line {^XRFcopy fa fb 0 sky130_fd_pr__res_xhigh_po_0p35 l=\{0\.0592\+\((\S+)-0\.0592\)\*filter_drift\}$} $copy -> rf_copy
    list [expr {$rf == $rf_copy}] \
        [llength [regexp -all -inline -line {^XCF_\d+ VREF VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30$} $schematic]] \
        [llength [regexp -all -inline -line {^XCFcopy_\d+ fb 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30$} $copy]]
} -result {1 12 12}

test startup-copy-2 {the bench's copy of the pull-down is MS1's device and size} -body {
    set schematic [read_text blocks/nanoref/nanoref.spice]
    set probes [read_text benches/nanoref/probes.inc]
    regexp -line {^XMS1 pg sg sp VSS (\S+ w=\S+ l=\S+)$} $schematic -> device
    regexp -line {^Xsu_copy su_di su_g 0 su_b (\S+ w=\S+ l=\S+)$} $probes -> copy
    expr {$device eq $copy}
} -result 1

# settle.inc on made-up waveforms: VREF and VR as sources of their own

proc startup::settle_case {name ramp points {vref_ref 0.35} {vr_ref 0.35}} {
    variable benches
    set stop [lindex $points end-1]
    set deck [list "settle case $name" "Vref vref 0 pwl($points)" "Vvr xdut.vr 0 pwl($points)" ".control" \
        "tran 1u $stop" "set ramp = $ramp" "set vref_ref = $vref_ref" "set vr_ref = $vr_ref" \
        "let last = length(time) - 1" [string trimright [read_text [file join $benches settle.inc]] \n] \
        {echo "SETTLE $&err_pct $&t_ms $&core_ms"} ".endc" ".end"]
    set output [run_ngspice [file join $startup::folder settle] $name [join $deck \n] 0]
    if {![regexp -line {^SETTLE (\S+) (\S+) (\S+)$} $output -> err t core]} {
        error "no settling figures: $output"
    }
    return [list [format %.2f $err] [format %.2f $t] [format %.2f $core]]
}

test startup-settle-1 {a step into the band at 5 ms: settled 5 ms less 90 % of the ramp, no error} -body {
    startup::settle_case rise 1e-3 {0 0 4.999e-3 0 5e-3 0.35 20e-3 0.35}
} -result {0.00 4.10 5.00}

test startup-settle-2 {an end just past 1 % and just inside it, each way} -body {
    list [startup::settle_case high_out 1e-6 {0 0.35 10e-3 0.35 10.5e-3 0.35354 20e-3 0.35354}] \
        [startup::settle_case high_in 1e-6 {0 0.35 10e-3 0.35 10.5e-3 0.35346 20e-3 0.35346}] \
        [startup::settle_case low_out 1e-6 {0 0.35 10e-3 0.35 10.5e-3 0.34646 20e-3 0.34646}]
} -result {{1.01 20.00 20.00} {0.99 0.00 0.00} {1.01 20.00 20.00}}

test startup-settle-3 {an overshoot above the band that comes back: the last exit counts, not the first entry} -body {
    startup::settle_case overshoot 1e-3 {0 0 1.999e-3 0 2e-3 0.35 3e-3 0.35 3.001e-3 0.36 6e-3 0.36 6.001e-3 0.35 20e-3 0.35}
} -result {0.00 5.10 6.00}

test startup-settle-4 {a run already in the band when the supply crosses 90 %: zero, not negative} -body {
    startup::settle_case early 10e-3 {0 0.35 20e-3 0.35}
} -result {0.00 0.00 0.00}

test startup-settle-5 {a missing reference stops the deck} -body {
    set deck [list "settle case no_ref" "Vref vref 0 0.35" "Vvr xdut.vr 0 0.35" ".control" "tran 1u 1m" \
        "set ramp = 1e-6" "let last = length(time) - 1" [string trimright [read_text benches/nanoref/settle.inc] \n] \
        {echo "SETTLE $&err_pct $&t_ms $&core_ms"} ".endc" ".end"]
    set output [run_ngspice [file join $startup::folder settle] no_ref [join $deck \n] 0]
    regexp -line {^SETTLE \S+ \S+ \S+$} $output
} -result 0

# Planted copies: a patch on a copy of the project, one bench at one corner

proc startup::planted {patch bench corner {samples 0}} {
    variable folder
    set copy [file join $folder planted_[file rootname [file tail $patch]]_${bench}_$corner]
    file delete -force $copy
    file mkdir [file join $copy blocks] [file join $copy benches]
    file copy signoff [file join $copy signoff]
    file copy blocks/nanoref [file join $copy blocks nanoref]
    file copy benches/nanoref [file join $copy benches nanoref]
    set here [pwd]
    cd $copy
    try {
        exec patch -p1 --quiet --fuzz=0 < [file join $here $patch]
        catch {exec signoff sim signoff/nanoref.toml $bench --schematic --corner $corner --samples $samples 2>@1} output
    } finally {
        cd $here
    }
    return [list $output [file join $copy build signoff nanoref.sim.$bench spec $bench]]
}

# the worst error of the 1 us runs that the copy's start-up log printed
# (a run whose core never starts stops the deck after its own line)
proc startup::fast_error {runs corner} {
    set worst {}
    foreach line [split [read_text [file join $runs $corner run.log]] \n] {
        if {[regexp {^startup ramp 1e-6 s to \S+ V: .* error (\S+) %} $line -> error]} {
            lappend worst $error
        }
    }
    if {[llength $worst] == 0} {
        error "no 1 us run in the log at $corner"
    }
    return [tcl::mathfunc::max {*}$worst]
}

test startup-planted-1 {without the start-up branch the core stays off after the 1 us ramp, and settled_fast is not met (review case O5)} -body {
    lassign [startup::planted tests/faults/nanoref_startup_branch_deleted.patch startup sf_cold] output runs
    list [expr {[startup::fast_error $runs sf_cold] > 1}] [regexp -line {^row settled_fast, met} $output]
} -result {1 0}

# A branch that senses R1's drop alone still has its comparator's tail on the
# bias mirror, so it may start as the real one does; listed while it passes.
listed_miss startup-planted-2 {a branch that senses R1's drop alone fails the start-up over mismatch or at a hot corner (review case 8.4)} [list apply {{} {
    lassign [startup::planted tests/faults/nanoref_startup_r1_alone.patch startup_mc sf_cold 5] mc
    lassign [startup::planted tests/faults/nanoref_startup_r1_alone.patch startup fs_hot] hot
    if {![regexp -line {^startup_mc sf_cold mismatch: not_running=} $mc] || ![regexp -line {^startup fs_hot: } $hot]} {
        error "the planted copy's benches printed no figures: $mc $hot"
    }
    if {![regexp -line {^row startup_mismatch, met} $mc] || ![regexp -line {^row settled_fast, met} $hot]
            || ![regexp -line {^row settled_slow, met} $hot]} {
        return ""
    }
    regexp -line {^row settled_slow, met on the schematic: (\S+ %)} $hot -> slow
    return "the copy starts in 5 mismatch samples at sf_cold on both ramps to both supplies, and at fs_hot (settled_slow $slow)"
}}]

# An lvt PMOS pull-down held off with its gate at VDD sits below VSG = 0, so
# its leakage may stay under the check's 0.05 nA; listed while it passes.
listed_miss startup-planted-3 {a branch whose pull-down is an lvt PMOS switch draws more than 0.05 nA from PG at a hot corner (review case 9.4)} [list apply {{} {
    set figures {}
    foreach corner {fs_hot ff_hot sf_hot ss_hot} {
        lassign [startup::planted tests/faults/nanoref_startup_lvt_pulldown.patch op $corner] output
        if {![regexp -line "^op $corner: .*startup_pg_pa=(\\S+)," $output -> pa]} {
            return ""
        }
        lappend figures "$corner $pa pA"
    }
    return "the state check passes at the hot corners: [join $figures {, }]"
}}]

