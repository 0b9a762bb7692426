# The drift study's rewrites, readers and margins, without signoff

package require tcltest 2.5
namespace import -force tcltest::*

source [file join [file dirname [file dirname [file normalize [info script]]]] analysis nanoref_drift.tcl]

namespace eval drift::test {
    variable drift {tc1 -1.47e-3 tc2 2.7e-6 tnom 25}
    variable temp_deck [join {
        {nanoref temp: a short copy}
        {Xdut vdd vref 0 nanoref}
        {.control}
        {.include corner.inc}
        {foreach celsius -40 25 125}
        {  set weight = 0}
        {.include nodesets.inc}
        {  op}
        {end}
        {.endc}
        {.end}} \n]
    variable line_deck [join {
        {nanoref line: a short copy}
        {Xdut vdd vref 0 nanoref}
        {.control}
        {.include tables.inc}
        {.include corner.inc}
        {op}
        {.endc}
        {.end}} \n]
    variable corners {tt ss_cold}
    variable limits_text [join {
        {kind = "analog"}
        {[[corner]]}
        {name = "tt"}
        {}
        {[[spec]]}
        {name = "tc"}
        {figure = "temp.tc_ppm"}
        {max = 100}
        {unit = "ppm/C"}
        {about = "box method, -40 to 125 C"}
        {}
        {# stretch rows}
        {[[spec]]}
        {name = "vmin"}
        {figure = "line.vmin_v"}
        {max = 1.2}
        {stretch = true}
        {}
        {[[spec]]}
        {name = "mismatch"}
        {figure = "op.vref_v"}
        {samples = 40}
        {min = 0.2}
        {max = 0.4}} \n]
}

# Resistor lengths

test drift-length-1 {the body of a 142.70 um resistor scales with rdrift} -body {
    drift::rewrite_resistor {XR1 nb e2 VSS sky130_fd_pr__res_xhigh_po_0p35 l=142.70}
} -result {XR1 nb e2 VSS sky130_fd_pr__res_xhigh_po_0p35 l={0.0592 + 142.6408 * rdrift}}

test drift-length-2 {other parameters of the instance stay as they are} -body {
    drift::rewrite_resistor {XRF vr VREF VSS sky130_fd_pr__res_xhigh_po_0p35 mult=2 l=39092.00}
} -result {XRF vr VREF VSS sky130_fd_pr__res_xhigh_po_0p35 mult=2 l={0.0592 + 39091.9408 * rdrift}}

test drift-length-3 {a length that is not a number is refused} -body {
    drift::rewrite_resistor {XR1 nb e2 VSS sky130_fd_pr__res_xhigh_po_0p35 l=abc}
} -returnCodes error -match glob -result {a resistor line with a length of 'abc'*}

test drift-length-4 {a resistor without its length is refused} -body {
    drift::rewrite_resistor {XR1 nb e2 VSS sky130_fd_pr__res_xhigh_po_0p35 w=0.35}
} -returnCodes error -match glob -result {a resistor line without exactly one l=*}

test drift-length-5 {a resistor with a node missing is refused} -body {
    drift::rewrite_resistor {XR1 nb e2 sky130_fd_pr__res_xhigh_po_0p35 l=142.70}
} -returnCodes error -match glob -result {unparsed resistor line*}

# Netlists

test drift-netlist-1 {every resistor of the schematic is rewritten and nothing else changes} -body {
    set text [sizing::read_file blocks/nanoref/nanoref.spice]
    set rewritten [drift::rewrite_netlist $text]
    set before [split $text \n]
    set after [split $rewritten \n]
    set changed {}
    foreach old $before new $after {
        if {$old ne $new} {
            lappend changed [lindex $new 0]
        }
    }
    list [llength $before] [llength $after] $changed
} -match glob -result {* * {XR1 XR2A XR2B XR3 XRF XRS}}

test drift-netlist-2 {a netlist with no resistor is refused} -body {
    drift::rewrite_netlist ".subckt pair a b\nX1 a b 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1\n.ends pair"
} -returnCodes error -result {no sky130_fd_pr__res_xhigh_po_0p35 instance in the netlist}

test drift-netlist-3 {an unparsed resistor line fails the whole netlist} -body {
    drift::rewrite_netlist "* comments naming sky130_fd_pr__res_xhigh_po_0p35 are left alone\nXR1 nb e2 VSS sky130_fd_pr__res_xhigh_po_0p35 l=142.70\nXR2 na VSS sky130_fd_pr__res_xhigh_po_0p35"
} -returnCodes error -match glob -result {unparsed resistor line: XR2 *}

# Bench decks

test drift-control-1 {the drift factor carries the numbers, negative ones in parentheses} -body {
    drift::control_lines $drift::test::drift {$celsius}
} -result {{let drift_now = 1 + (-1.47e-3) * ($celsius - 25) + (2.7e-6) * ($celsius - 25) * ($celsius - 25)} {alterparam rdrift = $&drift_now}}

test drift-control-2 {a drift without tc2 is refused} -body {
    drift::control_lines {tc1 -1.47e-3 tnom 25} kt
} -returnCodes error -match glob -result {the drift holds no number for tc2*}

test drift-temp-1 {temp sets rdrift after the title and inside the loop before its nodesets} -body {
    set lines [split [drift::temp_deck $drift::test::temp_deck $drift::test::drift] \n]
    list [lindex $lines 1] [string trim [lindex $lines 7]] [string trim [lindex $lines 8]] [lindex $lines 9]
} -result {{.param rdrift=1} {let drift_now = 1 + (-1.47e-3) * ($celsius - 25) + (2.7e-6) * ($celsius - 25) * ($celsius - 25)} {alterparam rdrift = $&drift_now} {.include nodesets.inc}}

test drift-temp-2 {temp without its nodesets is refused} -body {
    drift::temp_deck [string map {".include nodesets.inc\n" ""} $drift::test::temp_deck] $drift::test::drift
} -returnCodes error -result {temp.sp: 0 lines match '.include nodesets.inc', where the study needs one}

test drift-temp-3 {temp with its nodesets twice is refused} -body {
    drift::temp_deck [string map {"  op\n" "  op\n.include nodesets.inc\n"} $drift::test::temp_deck] $drift::test::drift
} -returnCodes error -result {temp.sp: 2 lines match '.include nodesets.inc', where the study needs one}

test drift-temp-4 {temp without its temperature loop is refused} -body {
    drift::temp_deck [string map {"foreach celsius" "foreach point"} $drift::test::temp_deck] $drift::test::drift
} -returnCodes error -result {temp.sp: 0 lines match 'foreach celsius *', where the study needs one}

test drift-line-1 {line sets rdrift from kt right after corner.inc} -body {
    set lines [split [drift::line_deck $drift::test::line_deck $drift::test::drift] \n]
    list [lindex $lines 1] [lindex $lines 5] [lindex $lines 6] [lindex $lines 7]
} -result {{.param rdrift=1} {.include corner.inc} {let drift_now = 1 + (-1.47e-3) * (kt - 25) + (2.7e-6) * (kt - 25) * (kt - 25)} {alterparam rdrift = $&drift_now}}

test drift-line-2 {line without corner.inc is refused} -body {
    drift::line_deck [string map {".include corner.inc\n" ""} $drift::test::line_deck] $drift::test::drift
} -returnCodes error -result {line.sp: 0 lines match '.include corner.inc', where the study needs one}

test drift-line-3 {line with corner.inc twice is refused} -body {
    drift::line_deck [string map {"op\n" ".include corner.inc\nop\n"} $drift::test::line_deck] $drift::test::drift
} -returnCodes error -result {line.sp: 2 lines match '.include corner.inc', where the study needs one}

test drift-line-4 {a deck that already names rdrift is refused} -body {
    drift::line_deck [string map {"op\n" ".param rdrift=1\nop\n"} $drift::test::line_deck] $drift::test::drift
} -returnCodes error -result {line.sp: already names rdrift}

# signoff's printed lines

test drift-figures-1 {each corner's figures are read} -body {
    drift::read_figures [join {
        {temp tt: vref_25c_v=0.35039, tc_ppm=20.306}
        {temp ss_cold: vref_25c_v=0.3511, tc_ppm=31.2}
        {row tc, met on the schematic: 31.2 ppm/C (at most 100) at ss_cold}} \n] temp $drift::test::corners tc_ppm
} -result {tt {vref_25c_v 0.35039 tc_ppm 20.306} ss_cold {vref_25c_v 0.3511 tc_ppm 31.2}}

test drift-figures-2 {a failed run is refused} -body {
    drift::read_figures [join {
        {line tt: ls_pct_per_v=0.063311, vmin_v=0.99}
        {line ss_cold: ngspice: Error: nanoref line: no physical solution at 1.1 V; see run.log}} \n] \
        line $drift::test::corners {ls_pct_per_v vmin_v}
} -returnCodes error -match glob -result {line failed at ss_cold: ngspice: Error:*}

test drift-figures-3 {a garbled value is refused} -body {
    drift::read_figures "temp tt: tc_ppm=abc\ntemp ss_cold: tc_ppm=31.2" temp $drift::test::corners tc_ppm
} -returnCodes error -result {temp at tt: a garbled figure line: temp tt: tc_ppm=abc}

test drift-figures-4 {a corner missing is refused} -body {
    drift::read_figures "temp tt: tc_ppm=20.306" temp $drift::test::corners tc_ppm
} -returnCodes error -result {temp: no figures for corner ss_cold}

test drift-figures-5 {a figure missing is refused} -body {
    drift::read_figures "line tt: ls_pct_per_v=0.06, vmin_v=0.99\nline ss_cold: ls_pct_per_v=0.08" \
        line $drift::test::corners {ls_pct_per_v vmin_v}
} -returnCodes error -result {line at ss_cold: no vmin_v}

test drift-figures-6 {a corner printed twice is refused} -body {
    drift::read_figures "temp tt: tc_ppm=20.3\ntemp tt: tc_ppm=20.4\ntemp ss_cold: tc_ppm=31.2" temp $drift::test::corners tc_ppm
} -returnCodes error -result {temp: two lines for corner tt}

# Margins

test drift-margin-1 {a figure just inside a max limit has a positive margin, just past it a negative one} -body {
    set row {name tc figure temp.tc_ppm max 100 stretch 0}
    lmap value {99.9 100.1} {format %.4f [lindex [drift::row_margin $row $value] 0]}
} -result {0.1000 -0.1000}

test drift-margin-2 {a figure just inside a min limit has a positive margin, just past it a negative one} -body {
    set row {name floor figure line.vref_v min 0.3 stretch 0}
    lmap value {0.3001 0.2999} {format %.4f [lindex [drift::row_margin $row $value] 0]}
} -result {0.0001 -0.0001}

test drift-worst-1 {the corner furthest past a max limit is found when it comes first} -body {
    drift::worst_corner {name tc figure temp.tc_ppm max 100 stretch 0} {ss_cold 120.0 ff_hot 80.0}
} -result {ss_cold 120.0 -20.0}

test drift-worst-2 {the corner furthest past a max limit is found when it comes last} -body {
    drift::worst_corner {name tc figure temp.tc_ppm max 100 stretch 0} {ss_cold 80.0 ff_hot 120.0}
} -result {ff_hot 120.0 -20.0}

test drift-worst-3 {against a min limit the lowest figure is the worst, in either order} -body {
    set row {name floor figure line.vref_v min 0.3 stretch 0}
    list [lindex [drift::worst_corner $row {tt 0.35 sf_cold 0.31}] 0] [lindex [drift::worst_corner $row {tt 0.31 sf_cold 0.35}] 0]
} -result {sf_cold tt}

# Limits

test drift-limits-1 {the spec rows are read with their limits and stretch flags} -body {
    lmap row [drift::read_limits $drift::test::limits_text] {
        list [dict get $row name] [dict get $row figure] [expr {[dict exists $row max] ? [dict get $row max] : ""}] [dict get $row stretch]
    }
} -result {{tc temp.tc_ppm 100 0} {vmin line.vmin_v 1.2 1} {mismatch op.vref_v 0.4 0}}

test drift-limits-2 {the study keeps the temp and line rows and leaves mismatch rows out} -body {
    lmap row [drift::study_rows [drift::read_limits $drift::test::limits_text] {temp line}] {dict get $row name}
} -result {tc vmin}

test drift-limits-3 {a row with neither max nor min is refused} -body {
    drift::read_limits [string map {"max = 100\n" ""} $drift::test::limits_text] test.toml
} -returnCodes error -result {row tc of test.toml has neither max nor min}

test drift-limits-4 {a limit that is not a number is refused} -body {
    drift::read_limits [string map {"max = 100\n" "max = \"high\"\n"} $drift::test::limits_text] test.toml
} -returnCodes error -result {row tc of test.toml: max 'high' is not a number}

test drift-limits-5 {a line that is not a key and a value is refused} -body {
    drift::read_limits [string map {"max = 1.2\n" "max 1.2\n"} $drift::test::limits_text] test.toml
} -returnCodes error -result {test.toml line 16 is not a key and a value: max 1.2}

test drift-limits-6 {the project's limits give the study its three rows} -body {
    set rows [drift::study_rows [drift::read_limits [sizing::read_file signoff/nanoref.limits.toml]] {temp line}]
    lmap row $rows {list [dict get $row name] [dict get $row max] [dict get $row stretch]}
} -result {{tc 100 0} {line 0.5 0} {vmin 1.2 1}}

# Report

test drift-report-1 {a binding row missed is named with its worst corner, a stretch row missed is not} -body {
    set rows [drift::study_rows [drift::read_limits $drift::test::limits_text] {temp line}]
    set signed {temp {tt {tc_ppm 20} ss_cold {tc_ppm 30}} line {tt {vmin_v 1.0} ss_cold {vmin_v 1.2}}}
    set drifted {temp {tt {tc_ppm 90} ss_cold {tc_ppm 130}} line {tt {vmin_v 1.0} ss_cold {vmin_v 1.3}}}
    lindex [split [drift::report_text $drift::test::corners $rows $signed $drifted $drift::test::drift] \n] end
} -result {nanoref:study:drift tc 130 at ss_cold (limit 100)}

test drift-report-2 {with every binding row held the last line says so} -body {
    set rows [drift::study_rows [drift::read_limits $drift::test::limits_text] {temp line}]
    set figures {temp {tt {tc_ppm 20} ss_cold {tc_ppm 30}} line {tt {vmin_v 1.0} ss_cold {vmin_v 1.3}}}
    lindex [split [drift::report_text $drift::test::corners $rows $figures $figures $drift::test::drift] \n] end
} -result {drift study: every binding row holds with the drift restored}

# The rewritten strip in ngspice: its resistance follows rdrift, which the
# study sets to the drift factor, here 0.88 for 125 C

test drift-strip-1 {a rewritten kit strip scales with rdrift to within 0.2 %} -body {
    source [file join [file dirname [info script]] helpers.tcl]
    set line [drift::rewrite_resistor "XR3 vr VSS VSS sky130_fd_pr__res_xhigh_po_0p35 l=469.33"]
    set deck [join [list "* drifted strip" ".lib [kit_library] tt" ".param rdrift=1" ".subckt strip vr VSS" $line ".ends" \
        "Xs a 0 strip" "Vs a 0 0.35" ".control" "op" "let plain = -0.35 / i(vs)" "set plain = \$&plain" "alterparam rdrift = 0.88" "reset" "op" \
        "let ratio = -0.35 / i(vs) / \$plain" "print ratio" ".endc" ".end"] \n]
    set folder [file join [tcltest::temporaryDirectory] nanoref_drift]
    set ratio [printed_figure [run_ngspice $folder strip $deck] ratio strip]
    expr {abs($ratio / 0.88 - 1) < 0.002 ? "scales" : "ratio $ratio"}
} -result scales
