scm_pmos: output resistance of the pfet_01v8 self-cascode pair against one device of the summed length
* The pair and one pfet_01v8 of the bottom's width (8 um) and 10 um length
* each carry 200 nA with 0.9 V from source to drain. Each gate is found by a sweep,
* then a 1 V AC source on each drain gives the output conductance.

Xdut g d m vdd vdd scm_pmos
Vg g 0 1.2
Vd d vdd dc -0.9 ac 1
Xone done gone vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=10
Vgone gone 0 1.2
Vdone done vdd dc -0.9 ac 1
Vdd vdd 0 {vdd}

.control
dc vg 0 1.8 1m
meas dc vg_pair find v(g) when i(vd)=200n
alter vg dc = vg_pair
dc vgone 0 1.8 1m
meas dc vg_one find v(gone) when i(vdone)=200n
alter vgone dc = vg_one
op
let id_pair_na = i(vd) * 1e9
let id_one_na = i(vdone) * 1e9
let vm_mv = (v(vdd) - v(m)) * 1000
print id_pair_na id_one_na vm_mv
ac lin 1 1 1
let rout_pair_mohm = 1 / mag(i(vd)) / 1e6
let rout_one_mohm = 1 / mag(i(vdone)) / 1e6
let rout_ratio = rout_pair_mohm / rout_one_mohm
print rout_pair_mohm rout_one_mohm rout_ratio
.endc
.end
