* mirror_two_gates: common-centroid pfet_01v8_lvt group on two gate nets: A, B, C on GA; E and F on E's drain
.subckt mirror_two_gates DA DB DC DE DF GA S B
XA_0_0 DA GA S B sky130_fd_pr__pfet_01v8_lvt w=4 l=8
XA_0_1 DA GA S B sky130_fd_pr__pfet_01v8_lvt w=4 l=8
XA_1_0 DA GA S B sky130_fd_pr__pfet_01v8_lvt w=4 l=8
XA_1_1 DA GA S B sky130_fd_pr__pfet_01v8_lvt w=4 l=8
XB_0_0 DB GA S B sky130_fd_pr__pfet_01v8_lvt w=4 l=8
XB_0_1 DB GA S B sky130_fd_pr__pfet_01v8_lvt w=4 l=8
XB_1_0 DB GA S B sky130_fd_pr__pfet_01v8_lvt w=4 l=8
XB_1_1 DB GA S B sky130_fd_pr__pfet_01v8_lvt w=4 l=8
XC_0_0 DC GA S B sky130_fd_pr__pfet_01v8_lvt w=4 l=8
XC_0_1 DC GA S B sky130_fd_pr__pfet_01v8_lvt w=4 l=8
XC_1_0 DC GA S B sky130_fd_pr__pfet_01v8_lvt w=4 l=8
XC_1_1 DC GA S B sky130_fd_pr__pfet_01v8_lvt w=4 l=8
XE_0_0 DE DE S B sky130_fd_pr__pfet_01v8_lvt w=4 l=8
XE_0_1 DE DE S B sky130_fd_pr__pfet_01v8_lvt w=4 l=8
XE_1_0 DE DE S B sky130_fd_pr__pfet_01v8_lvt w=4 l=8
XE_1_1 DE DE S B sky130_fd_pr__pfet_01v8_lvt w=4 l=8
XF_0_0 DF DE S B sky130_fd_pr__pfet_01v8_lvt w=4 l=8
XF_0_1 DF DE S B sky130_fd_pr__pfet_01v8_lvt w=4 l=8
XF_1_0 DF DE S B sky130_fd_pr__pfet_01v8_lvt w=4 l=8
XF_1_1 DF DE S B sky130_fd_pr__pfet_01v8_lvt w=4 l=8
XD_0_0 S S S B sky130_fd_pr__pfet_01v8_lvt w=4 l=8
XD_0_1 S S S B sky130_fd_pr__pfet_01v8_lvt w=4 l=8
XD_1_0 S S S B sky130_fd_pr__pfet_01v8_lvt w=4 l=8
XD_1_1 S S S B sky130_fd_pr__pfet_01v8_lvt w=4 l=8
XD_2_0 S S S B sky130_fd_pr__pfet_01v8_lvt w=4 l=8
XD_2_1 S S S B sky130_fd_pr__pfet_01v8_lvt w=4 l=8
XD_3_0 S S S B sky130_fd_pr__pfet_01v8_lvt w=4 l=8
XD_3_1 S S S B sky130_fd_pr__pfet_01v8_lvt w=4 l=8
.ends
