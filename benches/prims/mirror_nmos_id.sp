mirror_nmos_id: 1:1 nfet_01v8 mirror at 5 uA
* A takes 5 uA from the supply, and B's drain is held at A's drain voltage.

Xdut da db 0 0 mirror_nmos_id
Vdd vdd 0 {vdd}
Iin vdd da 5u
Eb hb 0 da 0 1
Vb hb db 0

.control
op
let ratio_err_pct = (i(vb) / @iin[dc] - 1) * 100
print ratio_err_pct
.endc
.end
