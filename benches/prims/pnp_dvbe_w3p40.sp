pnp_dvbe_w3p40: dVBE of the 1:8 pnp_05v5 array of W3p40L3p40 units at 100 nA per side
* Same bias and figures as pnp_dvbe, on the large unit.

Xdut ea eb 0 pnp_array_w3p40
Vdd vdd 0 {vdd}
Ia vdd ea 100n
Ib vdd eb 100n

.include pnp_dvbe.control
.end
