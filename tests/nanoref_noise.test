# The noise twins (benches/twins.tcl) and the reference's noise command
# (benches/nanoref/noise.tcl): kT/C of one kit resistor with and without
# twins, refusals, and the pieces that read and integrate ngspice's output.

source [file join [file dirname [info script]] helpers.tcl]
source [file join [file dirname [file dirname [file normalize [info script]]]] analysis nanoref_sizing.tcl]
source [file join [file dirname [file dirname [file normalize [info script]]]] benches twins.tcl]

set noise_folder [file join [tcltest::temporaryDirectory] nanoref_noise]
file delete -force $noise_folder
file mkdir $noise_folder

# signoff's header at tt, 1.8 V and 27 C (or another temperature), as the
# noise command receives it
proc noise_header {{celsius 27}} {
    set path [file join $::noise_folder header_$celsius.spice]
    if {![file exists $path]} {
        set corner [dict create name tt process tt vdd 1.8 temp $celsius res typical cap typical]
        set handle [open $path w]
        puts $handle [join [list [sizing::model_header $corner] ".temp $celsius" ".param vdd=1.8"] \n]
        close $handle
    }
    return $path
}

# The one-resistor fixture through the twins, in a folder of its own.
proc kt_case {name with_twins} {
    set folder [file join $::noise_folder $name]
    file mkdir $folder
    return [twins::measure $folder [noise_header] tests/fixtures/twins_one_resistor.spice kt_one xdut \
        [list "Xdut vin vout 0 kt_one" "Vin vin 0 dc 0 ac 1"] [list op] [list op] vout vin $with_twins]
}

# The noise command run as signoff runs it, on a netlist; returns
# {status output}.
proc noise_command {name netlist} {
    set folder [file join $::noise_folder $name]
    file mkdir $folder
    set status [catch {exec env SIGNOFF_DIR=[file normalize $folder] SIGNOFF_HEADER=[noise_header] \
        SIGNOFF_NETLIST=[file normalize $netlist] tclsh benches/nanoref/noise.tcl 2>@1} output]
    return [list $status $output]
}

# kT/C at 27 C in uVrms for 20 pF: 14.39
set kt_c_uv [expr {sqrt(1.380649e-23 * 300.15 / 20e-12) * 1e6}]

test twins-kt-1 {one kit resistor into 20 pF reads kT/C (14.4 uVrms) within 5 % with its twin} -body {
    set result [kt_case kt_twins 1]
    puts [format "one kit resistor into 20 pF with its twin: %.3f uVrms (kT/C %.3f)" [expr {[dict get $result integral] * 1e6}] $::kt_c_uv]
    set ratio [expr {[dict get $result integral] * 1e6 / $::kt_c_uv}]
    expr {abs($ratio - 1) < 0.05 ? "ok" : "reads [expr {[dict get $result integral] * 1e6}] uVrms against $::kt_c_uv"}
} -result ok

test twins-kt-2 {the same resistor without its twin reads near zero (under 1 uVrms)} -body {
    set result [kt_case kt_bare 0]
    puts [format "one kit resistor into 20 pF without its twin: %.3f uVrms" [expr {[dict get $result integral] * 1e6}]]
    expr {[dict get $result integral] * 1e6 < 1.0 ? "ok" : "reads [expr {[dict get $result integral] * 1e6}] uVrms"}
} -result ok

test twins-kt-3 {the twin's resistance is 2170 um of strip at about 7.37 kOhm/um (the plan's figure) within 2 %} -body {
    set result [kt_case kt_value 1]
    set ohms [dict get $result twins 1]
    expr {abs($ohms / (2170 * 7370.0) - 1) < 0.02 ? "ok" : "twin of $ohms ohm"}
} -result ok

test twins-kt-5 {at -40 C, with a DC current, the twin is the strip's DC resistance V/I within 0.1 %} -body {
    set folder [file join $::noise_folder kt_cold]
    file mkdir $folder
    set result [twins::measure $folder [noise_header -40] tests/fixtures/twins_one_resistor.spice kt_one xdut \
        [list "Xdut vin vout 0 kt_one" "Vin vin 0 dc 1 ac 1" "Rload vout 0 1meg"] \
        [list op "let rdc = (v(vin) - v(vout)) / (v(vout) / 1e6)" "echo \"RDC \$&rdc\""] [list op] vout vin 1]
    regexp -line {^RDC (\S+)$} [twins::read_file [file join $folder noise.log]] -> dc
    set ratio [expr {[dict get $result twins 1] / $dc}]
    expr {abs($ratio - 1) < 0.001 ? "ok" : "twin [dict get $result twins 1] against $dc"}
} -result ok

foreach {name header fragment} {
    none {.param vdd=1.8} {one .temp line, not 0}
    two ".temp 27\n.temp 30" {one .temp line, not 2}
    word {.temp hot} {not a number}
} {
    test twins-temperature-$name "a header with $name temperature is refused" -body {
        list [catch {twins::temperature [subst -nocommands -novariables $header]} message] [string match "*$fragment*" $message]
    } -result {1 1}
}

test twins-kt-4 {the twins leave DC alone: the one-resistor case's twin sits between VIN and VOUT with its negative conductance} -body {
    set text [twins::copy [twins::read_file tests/fixtures/twins_one_resistor.spice] \
        [twins::find [twins::subckts [twins::read_file tests/fixtures/twins_one_resistor.spice]] kt_one xdut] 1]
    list [regexp -line {^Rtw_1 VIN VOUT \{tw_r_1\}$} $text] [regexp -line {^Gtw_1 VIN VOUT VIN VOUT \{-1/tw_r_1\}$} $text] \
        [regexp -line {^XR1 tw_1_a tw_1_b VSS sky130_fd_pr__res_xhigh_po_0p35 l=2170$} $text]
} -result {1 1 1}

test twins-refuse-1 {the noise command fails on a netlist with no kit resistor} -body {
    lassign [noise_command no_resistor tests/fixtures/twins_no_resistor.spice] status output
    list $status [string match "*no res_xhigh_po instance under nanoref*" $output]
} -result {1 1}

test twins-refuse-2 {the noise command fails on a kit resistor line without its substrate terminal} -body {
    lassign [noise_command garbled tests/fixtures/twins_garbled.spice] status output
    list $status [string match "*needs three nodes*" $output]
} -result {1 1}

test twins-refuse-3 {the noise command fails when the operating point cannot be solved} -body {
    lassign [noise_command failed_op tests/fixtures/twins_failed_op.spice] status output
    list $status [string match "*ngspice*" $output]
} -result {1 1}

test twins-refuse-4 {a subcircuit with a kit resistor placed twice is refused} -body {
    set text [twins::read_file tests/fixtures/twins_placed_twice.spice]
    list [catch {twins::find [twins::subckts $text] nanoref xdut} message] [string match "*placed 2 times*" $message]
} -result {1 1}

test twins-refuse-5 {the noise command fails outside signoff, with no run folder named} -body {
    list [catch {exec env -u SIGNOFF_DIR tclsh benches/nanoref/noise.tcl 2>@1} output] [string match "*SIGNOFF_DIR is not set*" $output]
} -result {1 1}

foreach {name line fragment} {
    value-garbled {XR1 a b c sky130_fd_pr__res_xhigh_po_0p35 l=21x70} {garbled value}
    value-empty {XR1 a b c sky130_fd_pr__res_xhigh_po_0p35 l=} {garbled parameter}
    no-length {XR1 a b c sky130_fd_pr__res_xhigh_po_0p35 w=0.35} {without l}
    generic-no-width {XR1 a b c sky130_fd_pr__res_xhigh_po l=100} {without w}
    four-nodes {XR1 a b c d sky130_fd_pr__res_xhigh_po_0p35 l=100} {needs three nodes}
    misspelt-model {XR1 a b c sky130_fd_pr__res_xhigh_po_0p3x l=100} {garbled kit resistor}
    word-after-params {XR1 a b c sky130_fd_pr__res_xhigh_po_0p35 l=100 c} {after the parameters}
} {
    test twins-garbled-$name "a garbled kit resistor line ($name) is refused" -body {
        set text ".subckt nanoref a b c\n$line\n.ends nanoref"
        list [catch {twins::find [twins::subckts $text] nanoref xdut} message] [string match "*$fragment*" $message]
    } -result {1 1}
}

test twins-find-1 {a resistor in a subcircuit placed once, a continuation line and the generic model are all found} -body {
    set text ".subckt arr a b s\nXR2 a b s sky130_fd_pr__res_xhigh_po w=0.69\n+ l=50\n.ends arr\n.subckt nanoref a b s\nXA a b s arr\nXR1 a b s SKY130_FD_PR__RES_XHIGH_PO_1P41 l = 10\n.ends nanoref"
    lmap resistor [twins::find [twins::subckts $text] nanoref xdut] {list [dict get $resistor path] [dict get $resistor inner]}
} -result {{xdut.xr1 xdut.xr1.x0} {xdut.xa.xr2 xdut.xa.xr2}}

# The integral of the output density, against hand figures
proc log_grid {from to per_decade} {
    set freqs {}
    set count [expr {round(log10($to / double($from)) * $per_decade)}]
    for {set i 0} {$i <= $count} {incr i} {
        lappend freqs [expr {$from * 10 ** ($i / double($per_decade))}]
    }
    return $freqs
}

test twins-integrate-1 {a white 1 uV/sqrt(Hz) from 10 Hz to 100 kHz integrates to 316.2 uVrms within 0.5 %} -body {
    set freqs [log_grid 10 1e5 20]
    set value [twins::integrate $freqs [lmap f $freqs {expr {1e-6}}]]
    expr {abs($value / (1e-6 * sqrt(1e5 - 10)) - 1) < 0.005}
} -result 1

test twins-integrate-2 {a 1/f power density of 1e-12 V^2 over 10 Hz to 100 kHz integrates to 3.035 uVrms within 0.5 %} -body {
    set freqs [log_grid 10 1e5 20]
    set value [twins::integrate $freqs [lmap f $freqs {expr {sqrt(1e-12 / $f)}}]]
    expr {abs($value / sqrt(1e-12 * log(1e4)) - 1) < 0.005}
} -result 1

test twins-integrate-3 {a one-pole RC density integrates to the band's share of kT/C within 1 %} -body {
    set freqs [log_grid 10 1e5 20]
    set r 16e6
    set c 20e-12
    set pole [expr {1 / (2 * 3.14159265358979 * $r * $c)}]
    set densities [lmap f $freqs {expr {sqrt(4 * 1.380649e-23 * 300.15 * $r) / sqrt(1 + ($f / $pole) ** 2)}}]
    set share [expr {2 / 3.14159265358979 * (atan(1e5 / $pole) - atan(10 / $pole))}]
    set hand [expr {sqrt(1.380649e-23 * 300.15 / $c * $share)}]
    expr {abs([twins::integrate $freqs $densities] / $hand - 1) < 0.01}
} -result 1

foreach {name rows fragment} {
    word {{frequency onoise_spectrum} {10 1e-6} {20 x}} {garbled spectrum row}
    falling {{frequency onoise_spectrum} {10 1e-6} {20 1e-6} {15 1e-6}} {do not rise}
    negative {{frequency onoise_spectrum} {10 1e-6} {20 -1e-6}} {garbled spectrum row}
    one-point {{frequency onoise_spectrum} {10 1e-6}} {fewer than two points}
    three-columns {{frequency onoise_spectrum} {10 1e-6 3} {20 1e-6 3}} {garbled spectrum row}
} {
    test twins-spectrum-$name "a spectrum table with a $name row is refused" -body {
        set path [file join $::noise_folder spectrum_$name.txt]
        set handle [open $path w]
        puts $handle [join [lmap row $rows {join $row " "}] \n]
        close $handle
        list [catch {twins::read_spectrum $path} message] [string match "*$fragment*" $message]
    } -result {1 1}
}

test twins-spectrum-missing {a missing spectrum file is refused} -body {
    list [catch {twins::read_spectrum [file join $::noise_folder none.txt]} message] [string match "*no noise spectrum*" $message]
} -result {1 1}

test twins-agree-1 {the integral agrees with ngspice's total just inside 2 %, in both orders} -body {
    list [twins::agree 1.0195 1.0] [twins::agree 1.0 1.0195]
} -result {1 1}

test twins-agree-2 {and not just past 2 %, in both orders} -body {
    list [twins::agree 1.0205 1.0] [twins::agree 1.0 1.0213]
} -result {0 0}

test twins-agree-3 {a total that is zero or missing is an error} -body {
    list [catch {twins::agree 0 1.0}] [catch {twins::agree 1.0 ""}]
} -result {1 1}

test twins-read-1 {twin lines just inside the heads' and the ratio's 1e-3 are read} -body {
    twins::read_twins "TWIN 1 1.5e6 0.00099 1.00099\nTWIN 2 2e6 0 0.99901" 2
} -result {1 1.5e6 2 2e6}

foreach {name output fragment} {
    heads-above {TWIN 1 1.5e6 0 1.0011} {different currents}
    heads-below {TWIN 1 1.5e6 0 0.9989} {different currents}
    imaginary {TWIN 1 1.5e6 0.0011 1} {not real}
    negative {TWIN 1 -1.5e6 0 1} {not positive}
    garbled {TWIN 1 1.5e6x 0 1} {garbled twin line}
    missing {TWIN 2 1.5e6 0 1} {twin 1: no resistance}
} {
    test twins-read-$name "a twin line with $name is refused" -body {
        list [catch {twins::read_twins $output [expr {$name eq "missing" ? 2 : 1}]} message] [string match "*$fragment*" $message]
    } -result {1 1}
}

test twins-totals-1 {the devices' parts are left out of the terms, and the twin counts under its resistor} -body {
    set resistors [list [dict create path xdut.xrf]]
    set devices [dict create r.xdut.rtw_1 3e-6 r.xdut.rtw_1_thermal 3e-6 m.xdut.xmn1_2.msky130_fd_pr__nfet_01v8_lvt 4e-6 \
        m.xdut.xmn1_2.msky130_fd_pr__nfet_01v8_lvt.id 3e-6 m.xdut.xmn1_2.msky130_fd_pr__nfet_01v8_lvt.1overf 2.6e-6]
    set terms [twins::terms 5e-6 $devices $resistors xdut]
    lmap {key value} $terms {list $key [format %.2f $value]}
} -result {{rf 3.00} {mn1 4.00}}

test twins-totals-2 {terms that do not add up to ngspice's total are an error} -body {
    list [catch {twins::terms 6e-6 [dict create r.xdut.rtw_1 3e-6 m.xdut.xq1.q 4e-6] [list [dict create path xdut.xrf]] xdut} message] \
        [string match "*adds up to*" $message]
} -result {1 1}

test twins-totals-3 {output with no total is an error, and a garbled total too} -body {
    list [catch {twins::read_totals "onoise_total_r.x = 1e-6"}] [catch {twins::read_totals "onoise_total = 1e-6x"}]
} -result {1 1}

# The reference itself at tt, with and without twins: the twins add the
# resistors' thermal noise and nothing else, so the difference in quadrature
# is the resistors' terms that the twinned run reports.

proc nanoref_case {name with_twins} {
    set folder [file join $::noise_folder $name]
    file mkdir $folder
    source benches/nanoref/noise.tcl
    lassign [nanoref_noise::bench [file normalize benches/nanoref]] bench before after
    return [twins::measure $folder [noise_header] blocks/nanoref/nanoref.spice nanoref xdut \
        $bench $before $after vref vdd $with_twins]
}

test twins-nanoref-1 {at tt the twins add the resistors' terms in quadrature and nothing else, within 5 %} -body {
    set with [nanoref_case nanoref_twins 1]
    set without [nanoref_case nanoref_bare 0]
    set resistors 0.0
    foreach group {rf r1 r2a r2b r3} {
        set resistors [expr {$resistors + [dict get $with terms $group] ** 2}]
    }
    set added [expr {sqrt(([dict get $with integral] ** 2 - [dict get $without integral] ** 2)) * 1e6}]
    puts [format "nanoref at tt: %.2f uVrms with twins, %.2f without, resistor terms %.2f in quadrature, added %.2f" \
        [expr {[dict get $with integral] * 1e6}] [expr {[dict get $without integral] * 1e6}] [expr {sqrt($resistors)}] $added]
    expr {abs($added / sqrt($resistors) - 1) < 0.05}
} -result 1

test twins-nanoref-2 {at tt each twin's resistance is its resistor's value in the sizing dict within 0.5 %} -body {
    set result [nanoref_case nanoref_values 1]
    set ohms [dict get [source blocks/nanoref/sizing.tcl] corners tt ohms]
    set off {}
    foreach resistor [dict get $result resistors] k [dict keys [dict get $result twins]] {
        set key [string range [lindex [split [dict get $resistor path] .] end] 1 end]
        if {$key eq "rs"} {
            # the start-up branch's kick resistor is netlist.tcl's, not the
            # sizing's: the same strip as RF, so RF's value scaled by the
            # ratio of the body lengths in the schematic
            set text [read_text blocks/nanoref/nanoref.spice]
            regexp -line {^XRS \S+ \S+ \S+ \S+ l=(\S+)$} $text -> rs_length
            regexp -line {^XRF \S+ \S+ \S+ \S+ l=(\S+)$} $text -> rf_length
            set expected [expr {[dict get $ohms rf] * ($rs_length - 0.0592) / ($rf_length - 0.0592)}]
        } else {
            set expected [dict get $ohms $key]
        }
        set ratio [expr {[dict get $result twins $k] / $expected}]
        if {abs($ratio - 1) > 0.005} {
            lappend off "$key $ratio"
        }
    }
    set off
} -result {}

# The fault filter_cap_deleted before the layout exists: the schematic with
# CF deleted (a patch on a copy), its noise with twins and its psrr at every
# corner. A leg under its row at every corner cannot fail and is a listed
# miss with its figures.

proc cf_deleted {} {
    if {[info exists ::cf_deleted]} {
        return $::cf_deleted
    }
    set copy [file join $::noise_folder cf_deleted]
    file delete -force $copy
    file mkdir [file join $copy blocks]
    file copy signoff [file join $copy signoff]
    file copy blocks/nanoref [file join $copy blocks nanoref]
    file copy benches [file join $copy benches]
    file copy tcl [file join $copy tcl]
    set here [pwd]
    cd $copy
    try {
        exec patch -p1 --quiet --fuzz=0 < [file join $here tests/faults/nanoref_filter_cap_deleted.patch]
        set figures [dict create]
        foreach {bench name} {noise vn_uvrms psrr psrr_1k_db} {
            catch {exec signoff sim signoff/nanoref.toml $bench --schematic --samples 0 2>@1} output
            foreach corner {tt ss_cold ss_hot ff_cold ff_hot sf_cold sf_hot fs_cold fs_hot} {
                if {![regexp -line "^$bench $corner: .*\\m$name=(\\S+?),?(\\s|$)" $output -> value]
                        || ![string is double -strict $value]} {
                    error "no $name at $corner in the CF-deleted copy: $output"
                }
                dict set figures $bench $corner $value
            }
        }
    } finally {
        cd $here
    }
    set ::cf_deleted $figures
    puts "filter_cap_deleted on the schematic: [dict get $figures noise] (uVrms); [dict get $figures psrr] (dB)"
    return $figures
}

proc cf_leg {bench limit unit} {
    set sorted [lsort -stride 2 -index 1 -real -decreasing [dict get [cf_deleted] $bench]]
    lassign $sorted corner worst
    if {$worst > $limit} {
        return ""
    }
    return "without CF the $bench row still holds at every corner, worst $worst $unit at $corner (limit $limit), so the leg spec:$bench of filter_cap_deleted passes"
}

test twins-cf-1 {the CF-deleted copy is noisier than the reference at every corner} -body {
    catch {exec signoff sim signoff/nanoref.toml noise --schematic --samples 0 2>@1} output
    set quieter {}
    dict for {corner value} [dict get [cf_deleted] noise] {
        if {![regexp -line "^noise $corner: .*\\mvn_uvrms=(\\S+?),?(\\s|$)" $output -> reference]} {
            error "no noise figure of the reference at $corner: $output"
        }
        if {$value <= $reference} {
            lappend quieter "$corner $value against $reference"
        }
    }
    set quieter
} -result {}

test twins-cf-2 {the worst corner of a leg is found in either order of unequal figures} -body {
    set saved [cf_deleted]
    set ::cf_deleted [dict create psrr [dict create tt -50 ff_hot -45]]
    set first [cf_leg psrr -40 dB]
    set ::cf_deleted [dict create psrr [dict create ff_hot -45 tt -50]]
    set second [cf_leg psrr -40 dB]
    set ::cf_deleted [dict create psrr [dict create ff_hot -39.9 tt -50]]
    set third [cf_leg psrr -40 dB]
    set ::cf_deleted $saved
    list [string match "*worst -45 dB at ff_hot*" $first] [string match "*worst -45 dB at ff_hot*" $second] $third
} -result {1 1 {}}

listed_miss twins-cf-noise {the CF-deleted copy fails the noise row at some corner} {cf_leg noise 100 uVrms}
listed_miss twins-cf-psrr {the CF-deleted copy fails the psrr row at some corner} {cf_leg psrr -40 dB}

test twins-pg-1 {every capacitor on PG in the schematic returns to VDD, which keeps VR's supply gain low (review finding S4)} -body {
    set found {}
    foreach line [split [read_text blocks/nanoref/nanoref.spice] \n] {
        if {[regexp {^(X\S+) (\S+) (\S+) sky130_fd_pr__cap_mim_m3_1 } $line -> name top bottom] && "pg" in [list $top $bottom]} {
            lappend found [list $name [expr {$top eq "pg" ? $bottom : $top}]]
        }
    }
    set found
} -result {{XCPG_1 VDD}}
