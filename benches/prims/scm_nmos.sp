scm_nmos: output resistance of the nfet_01v8 self-cascode pair against one device of the summed length
* The pair and one nfet_01v8 of the bottom's width (4 um) and 10 um length
* each carry 1 uA with 0.9 V on the drain. Each gate is found by a sweep,
* then a 1 V AC source on each drain gives the output conductance.

Xdut g d m 0 0 scm_nmos
Vg g 0 0.6
Vd d 0 dc 0.9 ac 1
Xone done gone 0 0 sky130_fd_pr__nfet_01v8 w=4 l=10
Vgone gone 0 0.6
Vdone done 0 dc 0.9 ac 1
Vdd vdd 0 {vdd}

.control
dc vg 0 1.8 1m
meas dc vg_pair find v(g) when i(vd)=-1u
alter vg dc = vg_pair
dc vgone 0 1.8 1m
meas dc vg_one find v(gone) when i(vdone)=-1u
alter vgone dc = vg_one
op
let id_pair_ua = -i(vd) * 1e6
let id_one_ua = -i(vdone) * 1e6
let vm_mv = v(m) * 1000
print id_pair_ua id_one_ua vm_mv
ac lin 1 1 1
let rout_pair_mohm = 1 / mag(i(vd)) / 1e6
let rout_one_mohm = 1 / mag(i(vdone)) / 1e6
let rout_ratio = rout_pair_mohm / rout_one_mohm
print rout_pair_mohm rout_one_mohm rout_ratio
.endc
.end
