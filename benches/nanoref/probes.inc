* corner probes and nodesets for the state check
* The two sources read the kit's process and sheet-resistance parameters, and
* Btemp the simulation temperature, so that corner.inc can find the corner's
* own tables. The nodesets start at zero and are set with alterparam; the
* start-up branch's are its released levels at the supply ns_rail.
Vprocess kp 0 {sw_nw_rs_mult}
Vsheet ks 0 {sw_sky130_fd_pr__res_xhigh_po_rs}
Btemp kt 0 V=temper
.param ns_rail=0 ns_na=0 ns_nb=0 ns_e2=0 ns_vr=0 ns_vref=0 ns_pg=0 ns_d1=0 ns_tail=0 ns_ns=0 ns_x=0 ns_ng=0 ns_d8=0 ns_nt=0
.nodeset v(xdut.na)={ns_na} v(xdut.nb)={ns_nb} v(xdut.e2)={ns_e2} v(xdut.vr)={ns_vr} v(vref)={ns_vref}
.nodeset v(xdut.pg)={ns_pg} v(xdut.d1)={ns_d1} v(xdut.tail)={ns_tail} v(xdut.ns)={ns_ns} v(xdut.x)={ns_x}
.nodeset v(xdut.ng)={ns_ng} v(xdut.d8)={ns_d8} v(xdut.nt)={ns_nt}
.nodeset v(xdut.sg)=0 v(xdut.sp)=0 v(xdut.sq)=0 v(xdut.sd)={ns_nt} v(xdut.sb)={ns_rail} v(xdut.sh)={ns_rail}
