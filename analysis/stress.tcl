#!/usr/bin/env tclsh
# The stress study (make stress). Magic's extraction writes no sa or sb, so
# signoff's figures see no layout-dependent stress. For each mirror and
# self-cascode case with a bench, this script reads every finger's sa and sb
# from the drawn cell (build/mag, drawn by make), writes a copy of the case's
# schematic annotated with them, and runs the case's bench through signoff
# sim on the schematic, plain and annotated, at tt and -40, 27 and 125 C.
# Each run loads the models once and runs one thread; everything it writes
# is under build/stress. It prints one table line per case and figure, and
# writes the table to build/stress/stress.md.
#
# The self-cascode pairs also run a bench of this script's own: the pair's
# gate swept until its middle node sits where it sat without stress, and the
# current there against the plain pair's.

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require gossamer

namespace eval stress {
    variable root $::root
    # where it writes (relative to the root) and where the drawn cells are
    variable folder build/stress
    variable mags build/mag
    variable temperatures {-40 27 125}

    # Each study entry: its cell, the bench deck it copies (from
    # benches/prims), the figures it reports, the cell the deck was written
    # for when another cell stands in it, the input current when the copy
    # changes it, and for a self-cascode pair its polarity, which also runs
    # the pair at a fixed middle node. A mirror case without a bench of its
    # own takes this script's generic bench (generic 1). mirror_gate_common
    # has one letter, so no ratio, and is left out.
    variable entries {
        mirror_nmos_id      {cell mirror_nmos_id deck mirror_nmos_id figures ratio_err_pct}
        mirror_nmos_id_20n  {cell mirror_nmos_id deck mirror_nmos_id figures ratio_err_pct current 20n}
        mirror_nmos_island  {cell mirror_nmos_island deck mirror_nmos_id figures ratio_err_pct}
        mirror_nmos_island_20n {cell mirror_nmos_island deck mirror_nmos_id figures ratio_err_pct current 20n}
        mirror_pmos_cc      {cell mirror_pmos_cc deck mirror_pmos_cc figures ratio_err_pct}
        mirror_pmos_island  {cell mirror_pmos_island deck mirror_pmos_cc figures ratio_err_pct}
        mirror_1to4         {cell mirror_1to4 deck mirror_1to4 figures ratio_err_pct}
        mirror_two_gates    {cell mirror_two_gates deck mirror_two_gates figures {ratio_err_pct source_err_pct}}
        scm_sources         {cell scm_sources deck scm_sources figures {ab_err_pct ac_err_pct load_err_pct vm_mv}}
        scm_sources_island  {cell scm_sources_island deck scm_sources figures {ab_err_pct ac_err_pct load_err_pct vm_mv}}
        mirror_dummy_rows   {cell mirror_dummy_rows generic 1}
        mirror_nmos_min     {cell mirror_nmos_min generic 1}
        mirror_pair_hvt_min {cell mirror_pair_hvt_min generic 1}
        mirror_gate_group   {cell mirror_gate_group generic 1}
        scm_pfet_five_rows  {cell scm_pfet_five_rows generic 1}
        scm_lvt_ptap2       {cell scm_lvt_ptap2 generic 1}
        clamp_four_rows     {cell clamp_four_rows generic 1}
        scm_nmos            {cell scm_nmos deck scm_nmos figures {vm_mv} fixed_middle n}
        scm_pmos            {cell scm_pmos deck scm_pmos figures {vm_mv} fixed_middle p}
    }
}

proc stress::write {path text} {
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts $handle $text
    close $handle
}

# The copy of a bench deck for one entry: the cell it stands for renamed,
# and the input source's current changed when the entry asks.
proc stress::bench_text {name entry} {
    variable root
    set deck [dict get $entry deck]
    set text [gossamer::read_text [file join $root benches prims $deck.sp]]
    set cell [dict get $entry cell]
    if {$cell ne $deck} {
        if {![regsub -line -- "^(Xdut .*) $deck\$" $text "\\1 $cell" text]} {
            error "$name: no Xdut line for $deck in its bench"
        }
    }
    if {[dict exists $entry current]} {
        if {![regsub -line -- {^(Iin \S+ \S+) \S+$} $text "\\1 [dict get $entry current]" text]} {
            error "$name: no input source Iin in its bench"
        }
    }
    return $text
}

# The generic ratio bench of a mirror case: every gate net on one node g,
# each letter's drain held 0.9 V from the source rail through a 0 V source
# (a diode letter's drain is g itself), middle nodes left to the units, g
# found where letter A carries 1 uA per unit, and each other letter's
# current per unit against A's. Figures <letter>_err_pct, in %.
proc stress::generic_text {cell} {
    variable root
    set dict [gossamer::read_text [file join $root tests cases $cell.dict]]
    set params [dict get $dict params]
    set device [dict get $params device]
    set pmos [string match *pfet* $device]
    set layout [gossamer::pattern::parse [dict get $params pattern] 0 1]
    set letters [dict get $layout letters]
    set counts [dict get $layout counts]
    set diode [expr {[dict exists $params diode] ? [dict get $params diode] : {}}]
    set gate [expr {[dict exists $params gate] ? [dict get $params gate] : "separate"}]
    set nets [gossamer::mirror_nets $letters $diode $gate]
    if {[llength $letters] < 2} {
        error "$cell: one letter has no ratio"
    }
    if {![regexp -line {^\.subckt \S+ (.*)$} [gossamer::read_text [file join $root tests cases $cell.spice]] -> ports]} {
        error "$cell: no .subckt line in its schematic"
    }
    set rail [expr {$pmos ? "vdd" : "0"}]
    set nodes {}
    foreach port $ports {
        if {$port in {S B}} {
            lappend nodes $rail
        } elseif {[regexp {^D([A-HJ-Z])$} $port -> letter] && $letter in $letters} {
            lappend nodes d$letter
        } elseif {[regexp {^M([A-HJ-Z])$} $port]} {
            lappend nodes [string tolower $port]
        } else {
            lappend nodes g
        }
    }
    set lines [list "$cell: generic ratio bench of the stress study" "Xdut [join $nodes] $cell" "Vdd vdd 0 {vdd}" \
        "Vg g 0 [expr {$pmos ? 1.0 : 0.8}]" "Vhold hold 0 [expr {$pmos ? "{vdd - 0.9}" : 0.9}]"]
    foreach letter $letters {
        set tied [expr {$letter in $diode ? "g" : "hold"}]
        lappend lines "V$letter d$letter $tied 0"
    }
    set target [expr {[dict get $counts A] * 1e-6}]
    lappend lines ".control" [expr {$pmos ? "dc vg 1.8 0 -1m" : "dc vg 0 1.8 1m"}] "let ia = abs(i(va))" \
        "meas dc vg_at find v(g) when ia=$target" "alter vg dc = vg_at" "op"
    set figures {}
    foreach letter [lrange $letters 1 end] {
        set name [string tolower $letter]_err_pct
        lappend lines "let $name = (abs(i(v$letter)) / [dict get $counts $letter]) / (abs(i(va)) / [dict get $counts A]) * 100 - 100"
        lappend figures $name
    }
    lappend lines "print [join $figures]" ".endc" ".end"
    return [list [join $lines \n] $figures]
}

# A configuration of one cell's schematic and one bench at tt.
proc stress::config_text {cell schematic bench deck} {
    return [join [list "# written by analysis/stress.tcl" {kind = "analog"} {kit = "sky130"} "" \
        {[[corner]]} {name = "tt"} {process = "tt"} {vdd = 1.8} {temp = 27} "" \
        {[library]} "cells = \[\"$cell\"\]" {layout = ""} "schematic = \"$schematic\"" "" \
        {[[bench]]} "name = \"$bench\"" "deck = \"$deck\""] \n]
}

# Runs a bench through signoff sim at the study's temperatures and returns
# each temperature's printed figures as a dict.
proc stress::simulate {config bench out} {
    variable root
    variable temperatures
    set here [pwd]
    cd $root
    try {
        set status [catch {exec signoff sim $config $bench --schematic --at temp=[join $temperatures ,] --out $out 2>@1} output]
    } finally {
        cd $here
    }
    if {$status} {
        error "signoff sim $config $bench failed: $output"
    }
    set figures [dict create]
    foreach celsius $temperatures {
        if {![regexp -line "^$bench tt temp=[format %.1f $celsius]: (.*)$" $output -> line]} {
            error "no figures of $bench at $celsius C: $output"
        }
        foreach item [split $line ,] {
            if {![regexp {^\s*(\w+)=(\S+)$} $item -> key value] || ![string is double -strict $value]} {
                error "a garbled figure of $bench at $celsius C: $item"
            }
            dict set figures $celsius $key $value
        }
    }
    return $figures
}

# One entry, plain and annotated: {plain {T {figure value}} stressed {...}}.
proc stress::run_entry {name entry} {
    variable root
    variable folder
    set cell [dict get $entry cell]
    variable mags
    set mag [file join $root $mags $cell.mag]
    set fingers [gossamer::finger_stress $mag]
    set schematic [gossamer::read_text [file join $root tests cases $cell.spice]]
    set annotated [file join $folder schematics $cell.spice]
    write [file join $root $annotated] [gossamer::stress_schematic $schematic $fingers]
    set deck [file join $folder benches $name.sp]
    if {[dict exists $entry generic]} {
        lassign [generic_text $cell] text figures
        write [file join $root $deck] $text
    } else {
        write [file join $root $deck] [bench_text $name $entry]
    }
    return [plain_and_stressed $name $cell $deck]
}

# A bench on the cell's plain schematic and on its annotated copy:
# {plain figures stressed figures}.
proc stress::plain_and_stressed {name cell deck} {
    variable root
    variable folder
    set result [dict create]
    foreach {kind schematic_path} [list plain "tests/cases/{cell}.spice" stressed "$folder/schematics/{cell}.spice"] {
        set config [file join $folder configs ${name}_$kind.toml]
        write [file join $root $config] [config_text $cell $schematic_path $name $deck]
        dict set result $kind [simulate $config $name [file join $folder runs ${name}_$kind]]
    }
    return $result
}

# The self-cascode pairs' own bench: the gate swept, and the drain current
# where the middle node sits at its plain value at the run's temperature
# (targets by temperature, in V from the source rail), with the drain held
# 0.9 V from the source. NMOS pairs have their source on ground, PMOS pairs
# on the supply.
proc stress::fixed_middle_text {cell polarity targets} {
    variable temperatures
    if {$polarity eq "n"} {
        set lines [list "$cell at a fixed middle node: current where V(m) sits at its plain value" \
            "Xdut g d m 0 0 $cell" "Vg g 0 0.6" "Vd d 0 0.9" "Vdd vdd 0 {vdd}" "Btemp kt 0 V=temper" \
            ".control" "op" "let kt_now = v(kt)" "set celsius = \$&kt_now" "dc vg 0 1.8 1m" "let vm = v(m)" "let id = -i(vd)"]
    } else {
        set lines [list "$cell at a fixed middle node: current where V(m) sits at its plain value" \
            "Xdut g d m vdd vdd $cell" "Vg g 0 1.2" "Vd d vdd -0.9" "Vdd vdd 0 {vdd}" "Btemp kt 0 V=temper" \
            ".control" "op" "let kt_now = v(kt)" "set celsius = \$&kt_now" "dc vg 1.8 0 -1m" "let vm = v(vdd) - v(m)" "let id = i(vd)"]
    }
    lappend lines "compose temps values [join $temperatures]" "compose targets values [join $targets]" \
        "let target = -1" "let k = 0" "while k lt length(temps)" \
        "  if abs(temps\[k\] - \$celsius) lt 0.5" "    let target = targets\[k\]" "  end" "  let k = k + 1" "end" \
        "if target lt 0" "  echo \"Error: no target middle node at \$celsius C\"" "  quit 1" "end" \
        "let k = 1" "while k lt length(vm) and vm\[k\] lt target" "  let k = k + 1" "end" \
        "if k ge length(vm)" "  echo \"Error: the middle node never reaches \$&target V\"" "  quit 1" "end" \
        "let f = (target - vm\[k - 1\]) / (vm\[k\] - vm\[k - 1\])" \
        "let id_fixed_na = (id\[k - 1\] + f * (id\[k\] - id\[k - 1\])) * 1e9" \
        "print id_fixed_na" ".endc" ".end"
    return [join $lines \n]
}

# The current at the plain middle node, plain and annotated.
proc stress::run_fixed_middle {name cell polarity plain} {
    variable root
    variable folder
    variable temperatures
    set targets [lmap celsius $temperatures {expr {[dict get $plain $celsius vm_mv] / 1000.0}}]
    set deck [file join $folder benches $name.sp]
    write [file join $root $deck] [fixed_middle_text $cell $polarity $targets]
    return [plain_and_stressed $name $cell $deck]
}

# Runs every entry, prints and writes the table, and returns the figures as
# a dict: entry, figure, kind (plain or stressed), temperature.
proc stress::study {} {
    variable entries
    variable temperatures
    variable root
    variable folder
    set figures [dict create]
    set lines [list "| Entry | Figure | [join [lmap t $temperatures {string cat "$t C plain | $t C stressed"}] { | }] |" \
        "|[string repeat ---| [expr {2 + 2 * [llength $temperatures]}]]"]
    dict for {name entry} $entries {
        set result [run_entry $name $entry]
        set names [expr {[dict exists $entry figures] ? [dict get $entry figures]
            : [lsort [dict keys [dict get $result plain [lindex $temperatures 0]]]]}]
        foreach figure [lsearch -all -inline -not -exact $names vg_at] {
            set cells {}
            foreach celsius $temperatures {
                foreach kind {plain stressed} {
                    if {![dict exists $result $kind $celsius $figure]} {
                        error "$name: no $figure at $celsius C ($kind)"
                    }
                    lappend cells [format %.4g [dict get $result $kind $celsius $figure]]
                }
            }
            set line "| $name | $figure | [join $cells { | }] |"
            puts $line
            lappend lines $line
            foreach kind {plain stressed} {
                foreach celsius $temperatures {
                    dict set figures $name $figure $kind $celsius [dict get $result $kind $celsius $figure]
                }
            }
        }
        if {[dict exists $entry fixed_middle]} {
            set fixed [run_fixed_middle ${name}_fixed [dict get $entry cell] [dict get $entry fixed_middle] [dict get $result plain]]
            set cells {}
            foreach celsius $temperatures {
                foreach kind {plain stressed} {
                    lappend cells [format %.4g [dict get $fixed $kind $celsius id_fixed_na]]
                }
            }
            set line "| $name | id_fixed_na | [join $cells { | }] |"
            puts $line
            lappend lines $line
            foreach kind {plain stressed} {
                foreach celsius $temperatures {
                    dict set figures $name id_fixed_na $kind $celsius [dict get $fixed $kind $celsius id_fixed_na]
                }
            }
        }
    }
    write [file join $root $folder stress.md] [join $lines \n]
    return $figures
}

proc stress::main {} {
    study
    return 0
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {stress::main} message]} {
        puts stderr "stress: $message"
        exit 1
    }
    exit 0
}
