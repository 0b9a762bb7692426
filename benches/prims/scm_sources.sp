scm_sources: pfet_01v8_lvt self-cascode sources and loads at the reference's currents
* Load E delivers 20 nA to ground, GA is tied to E's drain, so each source
* carries about 100 nA, and the drains of A, B, C and F are each held at E's
* drain voltage. The middle nodes are left to the units.

Xdut da db dc de df ma mb mc me mf de vdd vdd scm_sources
Vdd vdd 0 {vdd}
Iin de 0 20n
Ea ha 0 de 0 1
Va da ha 0
Eb hb 0 de 0 1
Vb db hb 0
Ec hc 0 de 0 1
Vc dc hc 0
Ef hf 0 de 0 1
Vf df hf 0

.control
op
let source_na = i(va) * 1e9
let ab_err_pct = (i(vb) / i(va) - 1) * 100
let ac_err_pct = (i(vc) / i(va) - 1) * 100
let load_err_pct = (i(vf) / @iin[dc] - 1) * 100
let vsg_mv = (v(vdd) - v(de)) * 1000
let vm_mv = (v(vdd) - v(ma)) * 1000
print source_na vsg_mv vm_mv ab_err_pct ac_err_pct load_err_pct
.endc
.end
