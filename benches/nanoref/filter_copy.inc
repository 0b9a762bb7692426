* A copy of the output filter, for its time constant at the corner: RF and
* CF as blocks/nanoref/netlist.tcl types them from the sizing (one
* res_xhigh_po_0p35 strip of 39092 um, twelve cap_mim_m3_1 of 30 x 30 um),
* and the bench's 1 pF load. RF's body length is scaled by filter_drift, the
* drift of silicon that the sign-off models leave out. Bench elements, never
* part of the block; a test holds the copy to the schematic.
.param filter_drift=1
Vfilter fa 0 dc 0 ac 1
XRFcopy fa fb 0 sky130_fd_pr__res_xhigh_po_0p35 l={0.0592+(39092-0.0592)*filter_drift}
XCFcopy_1 fb 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCFcopy_2 fb 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCFcopy_3 fb 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCFcopy_4 fb 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCFcopy_5 fb 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCFcopy_6 fb 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCFcopy_7 fb 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCFcopy_8 fb 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCFcopy_9 fb 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCFcopy_10 fb 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCFcopy_11 fb 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCFcopy_12 fb 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Cfilter_load fb 0 1p
