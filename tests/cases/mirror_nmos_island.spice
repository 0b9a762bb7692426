* mirror_nmos_island: mirror_nmos_id with each unit on its own diffusion island
.subckt mirror_nmos_island DA DB S B
XA_0_0 DA DA S B sky130_fd_pr__nfet_01v8 w=2 l=4
XA_0_1 DA DA S B sky130_fd_pr__nfet_01v8 w=2 l=4
XA_1_0 DA DA S B sky130_fd_pr__nfet_01v8 w=2 l=4
XA_1_1 DA DA S B sky130_fd_pr__nfet_01v8 w=2 l=4
XB_0_0 DB DA S B sky130_fd_pr__nfet_01v8 w=2 l=4
XB_0_1 DB DA S B sky130_fd_pr__nfet_01v8 w=2 l=4
XB_1_0 DB DA S B sky130_fd_pr__nfet_01v8 w=2 l=4
XB_1_1 DB DA S B sky130_fd_pr__nfet_01v8 w=2 l=4
XD_0_0 S S S B sky130_fd_pr__nfet_01v8 w=2 l=4
XD_0_1 S S S B sky130_fd_pr__nfet_01v8 w=2 l=4
XD_1_0 S S S B sky130_fd_pr__nfet_01v8 w=2 l=4
XD_1_1 S S S B sky130_fd_pr__nfet_01v8 w=2 l=4
.ends
