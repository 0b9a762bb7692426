# dVBE slope of the 1:8 array: hand values against the bench on the schematic

proc slope_uv_per_k {ratio} {
    set boltzmann 1.380649e-23
    set charge 1.602176634e-19
    return [expr {$boltzmann / $charge * log($ratio) * 1e6}]
}

test slope-hand-1 {(k/q) ln 8 is 179.2 uV/K} -body {
    format %.1f [slope_uv_per_k 8]
} -result 179.2

test slope-hand-2 {(k/q) ln 10 is 198.4 uV/K} -body {
    format %.1f [slope_uv_per_k 10]
} -result 198.4

test slope-hand-3 {a 1:7 array is 11.5 uV/K lower} -body {
    format %.1f [expr {[slope_uv_per_k 8] - [slope_uv_per_k 7]}]
} -result 11.5

# The model's emission coefficient puts the simulated slope a few percent
# above (k/q) ln 8, so 3 % separates a 1:8 array from a 1:7 one.
test slope-bench-1 {the bench's slope at tt lies within 3 % of (k/q) ln 8} -body {
    set output [exec signoff sim signoff/prims.toml pnp_dvbe --corner tt --schematic 2>@1]
    if {![regexp {pnp_dvbe tt: [^\n]*slope_uv_per_k=([0-9.eE+-]+)} $output -> simulated]} {
        error "no slope_uv_per_k in the bench's output: $output"
    }
    set hand [slope_uv_per_k 8]
    expr {abs($simulated / $hand - 1) < 0.03 ? "within" : "$simulated against $hand"}
} -result within

test slope-bench-2 {the bench's dVBE at tt lies within 5 % of (kT/q) ln 8 at 27 C} -body {
    set output [exec signoff sim signoff/prims.toml pnp_dvbe --corner tt --schematic 2>@1]
    if {![regexp {pnp_dvbe tt: dvbe_mv=([0-9.eE+-]+)} $output -> simulated]} {
        error "no dvbe_mv in the bench's output: $output"
    }
    set hand [expr {[slope_uv_per_k 8] * 300.15 / 1000}]
    expr {abs($simulated / $hand - 1) < 0.05 ? "within" : "$simulated against $hand"}
} -result within
