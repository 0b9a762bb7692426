mirror_two_gates: pfet_01v8_lvt group on two gates at 100 nA
* E delivers 100 nA to ground, GA is tied to E's drain, and the drains of A,
* B, C and F are each held at E's drain voltage.

Xdut da db dc de df de vdd vdd mirror_two_gates
Vdd vdd 0 {vdd}
Iin de 0 100n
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
let ratio_err_pct = (i(vf) / @iin[dc] - 1) * 100
let source_err_pct = (i(vb) / i(va) - 1) * 100
print ratio_err_pct source_err_pct
.endc
.end
