* mirror_pair_hvt_min: two-row common-centroid pfet_01v8_hvt pair at the kit's minimum size, four fingers a unit, gates apart
.subckt mirror_pair_hvt_min DA DB GA GB S B
XA_0_0 DA GA S B sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XA_0_1 DA GA S B sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XA_0_2 DA GA S B sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XA_0_3 DA GA S B sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XA_1_0 DA GA S B sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XA_1_1 DA GA S B sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XA_1_2 DA GA S B sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XA_1_3 DA GA S B sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XA_2_0 DA GA S B sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XA_2_1 DA GA S B sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XA_2_2 DA GA S B sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XA_2_3 DA GA S B sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XA_3_0 DA GA S B sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XA_3_1 DA GA S B sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XA_3_2 DA GA S B sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XA_3_3 DA GA S B sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XB_0_0 DB GB S B sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XB_0_1 DB GB S B sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XB_0_2 DB GB S B sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XB_0_3 DB GB S B sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XB_1_0 DB GB S B sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XB_1_1 DB GB S B sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XB_1_2 DB GB S B sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XB_1_3 DB GB S B sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XB_2_0 DB GB S B sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XB_2_1 DB GB S B sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XB_2_2 DB GB S B sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XB_2_3 DB GB S B sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XB_3_0 DB GB S B sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XB_3_1 DB GB S B sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XB_3_2 DB GB S B sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XB_3_3 DB GB S B sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XD_0_0 S S S B sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XD_0_1 S S S B sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XD_0_2 S S S B sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XD_0_3 S S S B sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XD_1_0 S S S B sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XD_1_1 S S S B sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XD_1_2 S S S B sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XD_1_3 S S S B sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XD_2_0 S S S B sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XD_2_1 S S S B sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XD_2_2 S S S B sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XD_2_3 S S S B sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XD_3_0 S S S B sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XD_3_1 S S S B sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XD_3_2 S S S B sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XD_3_3 S S S B sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
.ends
