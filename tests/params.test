# Parameter checking of the primitives

package require gossamer

set mos_rules {
    device {kind device families mos}
    w      {kind size axis w}
    l      {kind size axis l}
    fingers {kind count default 1}
}

test params-device-1 {a device the kit does not have is refused by key} -body {
    gossamer::check_params mirror {device nokit w 1 l 1} $mos_rules
} -returnCodes error -match glob -result {*key 'device': 'nokit' is not a device of the sky130A kit}

test params-device-2 {a kit device of the wrong family is refused} -body {
    gossamer::check_params mirror {device sky130_fd_pr__pnp_05v5_W0p68L0p68 w 1 l 1} $mos_rules
} -returnCodes error -match glob -result {*key 'device': *is a pnp device*}

test params-device-3 {a kit device that no primitive draws is refused} -body {
    gossamer::check_params mirror {device sky130_fd_pr__nfet_g5v0d10v5 w 1 l 1} $mos_rules
} -returnCodes error -match glob -result {*key 'device': *in the kit but not drawn*}

test params-key-1 {an unknown key is refused by name} -body {
    gossamer::check_params mirror {device sky130_fd_pr__nfet_01v8 w 1 l 1 width 2} $mos_rules
} -returnCodes error -match glob -result {*unknown key 'width'*}

test params-key-2 {a missing key is refused by name} -body {
    gossamer::check_params mirror {device sky130_fd_pr__nfet_01v8 w 1} $mos_rules
} -returnCodes error -result {mirror: missing key 'l'}

test params-key-3 {a value that is no dict is refused} -body {
    gossamer::check_params mirror {device sky130_fd_pr__nfet_01v8 w} $mos_rules
} -returnCodes error -match glob -result {*not a dict*}

test params-key-4 {defaults are filled in} -body {
    dict get [gossamer::check_params mirror {device sky130_fd_pr__nfet_01v8 w 1 l 1} $mos_rules] fingers
} -result 1

test params-size-1 {a width 5 nm under the kit minimum is refused} -body {
    gossamer::check_params mirror {device sky130_fd_pr__nfet_01v8 w 0.415 l 0.15} $mos_rules
} -returnCodes error -match glob -result {*key 'w' = 0.415 is below the kit minimum 0.42*}

test params-size-2 {the kit minimum itself is taken} -body {
    dict get [gossamer::check_params mirror {device sky130_fd_pr__nfet_01v8 w 0.42 l 0.15} $mos_rules] w
} -result 0.42

test params-size-3 {an lvt PMOS length 5 nm under its own minimum is refused} -body {
    gossamer::check_params mirror {device sky130_fd_pr__pfet_01v8_lvt w 1 l 0.345} $mos_rules
} -returnCodes error -match glob -result {*key 'l' = 0.345 is below the kit minimum 0.35*}

test params-size-4 {a size off the 5 nm grid is refused} -body {
    gossamer::check_params mirror {device sky130_fd_pr__nfet_01v8 w 1.002 l 1} $mos_rules
} -returnCodes error -match glob -result {*key 'w' = 1.002 is off the 5 nm grid}

test params-size-5 {a negative size is refused} -body {
    gossamer::check_params mirror {device sky130_fd_pr__nfet_01v8 w -1 l 1} $mos_rules
} -returnCodes error -match glob -result {*key 'w' must be positive*}

test params-size-6 {a size that is no number is refused} -body {
    gossamer::check_params mirror {device sky130_fd_pr__nfet_01v8 w 1u l 1} $mos_rules
} -returnCodes error -match glob -result {*key 'w' must be a number in um*}

test params-size-7 {a fixed-width resistor 5 nm over its width is refused} -body {
    gossamer::check_params res_array {device sky130_fd_pr__res_xhigh_po_0p35 w 0.355 l 1} {
        device {kind device families res}
        w {kind size axis w}
        l {kind size axis l}
    }
} -returnCodes error -match glob -result {*key 'w' = 0.355 is above the kit maximum 0.35*}

test params-count-1 {a count of zero is refused} -body {
    gossamer::check_params mirror {device sky130_fd_pr__nfet_01v8 w 1 l 1 fingers 0} $mos_rules
} -returnCodes error -match glob -result {*key 'fingers' must be a whole number*}

test params-ring-1 {the PNP array refuses an ntap ring} -body {
    gossamer::pnp_array unused {ring ntap}
} -returnCodes error -match glob -result {*key 'ring': pnp_array needs a ptap ring, not ntap}

test params-ring-2 {an unknown ring kind is refused} -body {
    gossamer::ring unused {ring ptap3 box {0 0 1 1}}
} -returnCodes error -match glob -result {*key 'ring': 'ptap3' is not a ring kind*}

test params-ring-3 {a ring box off the grid is refused} -body {
    gossamer::ring unused {ring ptap box {0 0 1.0025 1}}
} -returnCodes error -match glob -result {*key 'box': '1.0025' is not a number on the 5 nm grid}

test params-ring-4 {an inverted ring box is refused} -body {
    gossamer::ring unused {ring ptap box {0 2 1 1}}
} -returnCodes error -match glob -result {*key 'box' needs x1 above x0*}

test params-pattern-1 {the PNP array refuses a pattern with no dummy border, naming the row} -body {
    gossamer::pnp_array unused {pattern {BBB BAB BBB}}
} -returnCodes error -match glob -result {*key 'pattern': pattern row 1 'BBB' is on the border*}

test params-pattern-2 {the PNP array refuses three letters in one column} -body {
    gossamer::pnp_array unused {pattern {DDDDD DABCD DBCAD DCABD DDDDD}}
} -returnCodes error -match glob -result {*pattern column 2 holds A, B, C*}

test params-pattern-3 {the PNP array refuses an off-centre single unit, naming the key} -body {
    gossamer::pnp_array unused {pattern {DDDDD DABBD DBBBD DBBBD DDDDD}}
} -returnCodes error -result {pnp_array: key 'pattern': pattern letters do not share one centroid: A at column 1, row 1, B at column 2.12, row 2.12}

test params-pattern-4 {the PNP array refuses a 1:7 core with a dummy beside the single unit} -body {
    gossamer::pnp_array unused {pattern {DDDDD DBBBD DBADD DBBBD DDDDD}}
} -returnCodes error -match glob -result {pnp_array: key 'pattern': pattern letters do not share one centroid: *}

test params-pattern-5 {a centroid off in x alone is refused} -body {
    gossamer::pattern::parse {ABBA ABAB}
} -returnCodes error -result {pattern letters do not share one centroid: A at column 1.25, row 0.5, B at column 1.75, row 0.5}

test params-pattern-6 {a centroid off in y alone is refused} -body {
    gossamer::pattern::parse {ABA BAB}
} -returnCodes error -result {pattern letters do not share one centroid: A at column 1, row 0.333, B at column 1, row 0.667}

test params-pattern-7 {letters compared in either order give the same refusal} -body {
    list [catch {gossamer::pattern::parse {DABBD DBAAD DBBAD}}] [catch {gossamer::pattern::parse {DBAAD DABBD DABBD}}]
} -result {1 1}

test params-pattern-8 {a 2:1 common-centroid pattern with unequal counts is taken} -body {
    dict get [gossamer::pattern::parse {BAB BAB}] counts
} -result {B 4 A 2}

test params-device-4 {a device name with a leading dash is refused, naming the key} -body {
    gossamer::pnp_array unused {device -nocomplain}
} -returnCodes error -result {pnp_array: key 'device': '-nocomplain' is not a plain device name (letters, digits and underscores)}

test params-device-5 {a device name with glob characters is refused, naming the key} -body {
    gossamer::check_params mirror {device sky130_fd_pr__nfet_* w 1 l 1} $mos_rules
} -returnCodes error -match glob -result {mirror: key 'device': 'sky130_fd_pr__nfet_\*' is not a plain device name*}

test params-device-6 {a device name with braces is refused, naming the key} -body {
    gossamer::check_params mirror {device {sky130_fd_pr__{nfet,pfet}_01v8} w 1 l 1} $mos_rules
} -returnCodes error -match glob -result {mirror: key 'device': * is not a plain device name*}

test params-device-7 {a device name with a bracket is refused, naming the key} -body {
    gossamer::check_params mirror {device {sky130_fd_pr__nfet_01v[8]} w 1 l 1} $mos_rules
} -returnCodes error -match glob -result {mirror: key 'device': * is not a plain device name*}

test params-pnp-1 {the PNP array refuses a MOS device} -body {
    gossamer::pnp_array unused {device sky130_fd_pr__nfet_01v8}
} -returnCodes error -match glob -result {*is a mos device, and pnp_array draws pnp}

test params-kit-1 {with PDK_ROOT unset a device cannot be judged, which is an error} -setup {
    set saved $::env(PDK_ROOT)
    unset ::env(PDK_ROOT)
} -body {
    gossamer::check_params mirror {device sky130_fd_pr__nfet_01v8 w 1 l 1} $mos_rules
} -cleanup {
    set ::env(PDK_ROOT) $saved
} -returnCodes error -result {PDK_ROOT is not set, so the kit's devices cannot be read}

test params-kit-2 {a PDK_ROOT without the kit's device folder is an error} -setup {
    set saved $::env(PDK_ROOT)
    set ::env(PDK_ROOT) [file join [tcltest::temporaryDirectory] nokit]
} -body {
    gossamer::check_params mirror {device sky130_fd_pr__nfet_01v8 w 1 l 1} $mos_rules
} -cleanup {
    set ::env(PDK_ROOT) $saved
} -returnCodes error -match glob -result {the kit has no device folder *nokit*}

# Ring openings: the smallest each kind allows is taken, 5 nm under it is refused
foreach {kind narrow short} {
    ptap  0.27 2
    ptap2 0.27 2
    ntap  1.27 3
    ntap2 1.27 1.27
} {
    test params-opening-$kind-1 "a $kind ring takes an opening of $narrow um" -body {
        set tap [dict get $gossamer::rings $kind tap]
        list [gossamer::ring_opening_problems $tap $narrow $short] [gossamer::ring_opening_problems $tap $short $narrow]
    } -result {{} {}}

    set under [format %.3f [expr {$narrow - 0.005}]]
    test params-opening-$kind-2 "a $kind ring refuses an opening $under um wide, naming box" -body {
        gossamer::ring unused [list ring $kind box [list 0 0 $under $short]]
    } -returnCodes error -match glob -result "ring: key 'box': the opening of $under x * um is not allowed in a $kind ring: *"

    test params-opening-$kind-3 "a $kind ring refuses an opening $under um high, naming box" -body {
        gossamer::ring unused [list ring $kind box [list 10 10 [expr {10 + $short}] [expr {10 + $under}]]]
    } -returnCodes error -match glob -result "ring: key 'box': the opening of * x $under um is not allowed in a $kind ring: *"
}

test params-opening-ptap-area-1 {a ptap ring takes a square opening of 0.375 um, just over the metal1 hole area} -body {
    gossamer::ring_opening_problems ptap 0.375 0.375
} -result {}

test params-opening-ptap-area-2 {a ptap ring refuses a square opening of 0.37 um for its metal1 hole area} -body {
    gossamer::ring unused {ring ptap2 box {0 0 0.37 0.37}}
} -returnCodes error -result {ring: key 'box': the opening of 0.370 x 0.370 um is not allowed in a ptap2 ring: the metal1 hole of 0.1369 um2 is under m1.7 (0.14 um2)}

test params-opening-ptap-implant-1 {a ptap opening of 0.625 um leaves an implant gap that fails n/psdm.1, either way round} -body {
    list [gossamer::ring_opening_problems ptap 2 0.625] [gossamer::ring_opening_problems ptap 0.625 2]
} -result [lrepeat 2 {{the implant gap of 0.375 um is neither closed by Magic (up to 0.37 um) nor wide enough for n/psdm.1 (0.38 um)}}]

test params-opening-ptap-implant-3 {the ring refuses that opening, naming box} -body {
    gossamer::ring unused {ring ptap box {0 0 0.625 3}}
} -returnCodes error -match glob -result {ring: key 'box': the opening of 0.625 x 3.000 um is not allowed in a ptap ring: the implant gap*}

test params-opening-ptap-implant-2 {openings of 0.62 and 0.63 um are taken} -body {
    list [gossamer::ring_opening_problems ptap 0.62 2] [gossamer::ring_opening_problems ptap 0.63 2]
} -result {{} {}}

test params-opening-ntap-1 {an ntap opening under nwell.2a names the rule} -body {
    gossamer::ring_opening_problems ntap 0.67 10
} -result {{the nwell gap of 0.670 um is under nwell.2a (1.27 um)}}

test params-opening-ntap-2 {a 5 nm square ntap opening also fails the metal1 hole area} -body {
    gossamer::ring_opening_problems ntap 0.005 0.005
} -result {{the nwell gap of 0.005 um is under nwell.2a (1.27 um)} {the metal1 hole of 0.1332 um2 is under m1.7 (0.14 um2)}}

test params-opening-draw-1 {a ring drawn for another primitive is refused in the same way} -body {
    gossamer::draw_ring ptap {0 0 53 400}
} -returnCodes error -result {ptap ring opening {0 0 53 400} (internal units): the tap gap of 0.265 um is under difftap.3 (0.27 um)}

test params-rule-1 {a rule the primitives do not know is an error} -body {
    gossamer::rule nokit.1
} -returnCodes error -result {no kit rule 'nokit.1' is known to the primitives}
