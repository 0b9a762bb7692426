mirror_pmos_cc: 1:1 pfet_01v8 common-centroid mirror at 5 uA
* A delivers 5 uA to ground, and B's drain is held at A's drain voltage.

Xdut da db vdd vdd mirror_pmos_cc
Vdd vdd 0 {vdd}
Iin da 0 5u
Eb hb 0 da 0 1
Vb db hb 0

.control
op
let ratio_err_pct = (i(vb) / @iin[dc] - 1) * 100
print ratio_err_pct
.endc
.end
