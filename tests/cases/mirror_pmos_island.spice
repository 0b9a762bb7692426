* mirror_pmos_island: mirror_pmos_cc with each unit on its own diffusion island
.subckt mirror_pmos_island DA DB S B
XA_0_0 DA DA S B sky130_fd_pr__pfet_01v8 w=2 l=4
XA_0_1 DA DA S B sky130_fd_pr__pfet_01v8 w=2 l=4
XA_1_0 DA DA S B sky130_fd_pr__pfet_01v8 w=2 l=4
XA_1_1 DA DA S B sky130_fd_pr__pfet_01v8 w=2 l=4
XA_2_0 DA DA S B sky130_fd_pr__pfet_01v8 w=2 l=4
XA_2_1 DA DA S B sky130_fd_pr__pfet_01v8 w=2 l=4
XA_3_0 DA DA S B sky130_fd_pr__pfet_01v8 w=2 l=4
XA_3_1 DA DA S B sky130_fd_pr__pfet_01v8 w=2 l=4
XB_0_0 DB DA S B sky130_fd_pr__pfet_01v8 w=2 l=4
XB_0_1 DB DA S B sky130_fd_pr__pfet_01v8 w=2 l=4
XB_1_0 DB DA S B sky130_fd_pr__pfet_01v8 w=2 l=4
XB_1_1 DB DA S B sky130_fd_pr__pfet_01v8 w=2 l=4
XB_2_0 DB DA S B sky130_fd_pr__pfet_01v8 w=2 l=4
XB_2_1 DB DA S B sky130_fd_pr__pfet_01v8 w=2 l=4
XB_3_0 DB DA S B sky130_fd_pr__pfet_01v8 w=2 l=4
XB_3_1 DB DA S B sky130_fd_pr__pfet_01v8 w=2 l=4
XD_0_0 S S S B sky130_fd_pr__pfet_01v8 w=2 l=4
XD_0_1 S S S B sky130_fd_pr__pfet_01v8 w=2 l=4
XD_1_0 S S S B sky130_fd_pr__pfet_01v8 w=2 l=4
XD_1_1 S S S B sky130_fd_pr__pfet_01v8 w=2 l=4
XD_2_0 S S S B sky130_fd_pr__pfet_01v8 w=2 l=4
XD_2_1 S S S B sky130_fd_pr__pfet_01v8 w=2 l=4
XD_3_0 S S S B sky130_fd_pr__pfet_01v8 w=2 l=4
XD_3_1 S S S B sky130_fd_pr__pfet_01v8 w=2 l=4
.ends
