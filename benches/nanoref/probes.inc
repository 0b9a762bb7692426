* corner probes and nodesets for the state check
* The two sources read the kit's process and sheet-resistance parameters, and
* Btemp the simulation temperature, so that corner.inc can find the corner's
* own tables. The nodesets start at zero and are set with alterparam; the
* start-up branch's are its released levels (nodesets.inc) or the last
* operating point's (follow.inc).
Vprocess kp 0 {sw_nw_rs_mult}
Vsheet ks 0 {sw_sky130_fd_pr__res_xhigh_po_rs}
Btemp kt 0 V=temper
.param ns_sg=0 ns_sp=0 ns_sy=0 ns_sk=0 ns_sb=0 ns_sh=0 ns_so=0 ns_sq=0 ns_sr=0 ns_rail=0 ns_na=0 ns_nb=0 ns_e2=0 ns_vr=0 ns_vref=0 ns_pg=0 ns_d1=0 ns_tail=0 ns_ns=0 ns_x=0 ns_ng=0 ns_d8=0 ns_nt=0
.nodeset v(xdut.na)={ns_na} v(xdut.nb)={ns_nb} v(xdut.e2)={ns_e2} v(xdut.vr)={ns_vr} v(vref)={ns_vref}
.nodeset v(xdut.pg)={ns_pg} v(xdut.d1)={ns_d1} v(xdut.tail)={ns_tail} v(xdut.ns)={ns_ns} v(xdut.x)={ns_x}
.nodeset v(xdut.ng)={ns_ng} v(xdut.d8)={ns_d8} v(xdut.nt)={ns_nt}
.nodeset v(xdut.sg)={ns_sg} v(xdut.sp)={ns_sp} v(xdut.sy)={ns_sy} v(xdut.sb)={ns_sb} v(xdut.sh)={ns_sh} v(xdut.sk)={ns_sk}
.nodeset v(xdut.so)={ns_so} v(xdut.sq)={ns_sq} v(xdut.sr)={ns_sr}
* The start-up branch's current into PG, read from the labelled nets pg, sg
* and sp through a copy of its pull-down MS1 (the same device and size as in
* blocks/nanoref/netlist.tcl), whose terminals follow the block's through
* controlled sources. These are bench elements, never part of the block.
Esu_d su_d 0 xdut.pg xdut.sp 1
Esu_g su_g 0 xdut.sg xdut.sp 1
Esu_b su_b 0 0 xdut.sp 1
Vsu_i su_d su_di 0
Xsu_copy su_di su_g 0 su_b sky130_fd_pr__nfet_01v8 w=1 l=8
