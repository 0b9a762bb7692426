* the voltages that check.inc reads, from the last point (index last) of a
* transient run, as read.inc takes them from an operating point. The
* branch's current into PG is the channel current of the copy of its
* pull-down: in a transient run the copy's terminal current through vsu_i
* reads hundreds of pA that neither its channel nor its junctions carry
* (294 pA against 0.7 fA of channel current at sf, -40 C).
let celsius = v(kt)[last]
let na_now = v(xdut.na)[last]
let nb_now = v(xdut.nb)[last]
let e2_now = v(xdut.e2)[last]
let vr_now = v(xdut.vr)[last]
let tail_now = v(xdut.tail)[last]
let su_pg_now = abs(@m.xsu_copy.msky130_fd_pr__nfet_01v8[id][last])
