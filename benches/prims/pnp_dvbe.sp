pnp_dvbe: dVBE of the 1:8 pnp_05v5 array at 100 nA per side
* Q1 (A) and the eight Q2 units (B) each take 100 nA from the supply.
* dvbe_mv is read at the corner's temperature, slope_uv_per_k over -40 to 125 C.

Xdut ea eb 0 pnp_array
Vdd vdd 0 {vdd}
Ia vdd ea 100n
Ib vdd eb 100n

.include pnp_dvbe.control
.end
