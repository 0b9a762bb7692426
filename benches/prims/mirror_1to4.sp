mirror_1to4: 1:4 nfet_01v8_lvt mirror at 1 uA in
* A (2 units) takes 1 uA from the supply, and B (8 units) has its drain held
* at A's drain voltage.

Xdut da db 0 0 mirror_1to4
Vdd vdd 0 {vdd}
Iin vdd da 1u
Eb hb 0 da 0 1
Vb hb db 0

.control
op
let ratio_err_pct = (i(vb) / @iin[dc] * 2 / 8 - 1) * 100
print ratio_err_pct
.endc
.end
