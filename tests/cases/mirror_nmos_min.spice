* mirror_nmos_min: interdigitated 1:1 nfet_01v8 mirror at the kit's minimum size, A diode-connected, each unit on its own island
.subckt mirror_nmos_min DA DB S B
XA_0_0 DA DA S B sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XA_0_1 DA DA S B sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XA_1_0 DA DA S B sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XA_1_1 DA DA S B sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XB_0_0 DB DA S B sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XB_0_1 DB DA S B sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XB_1_0 DB DA S B sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XB_1_1 DB DA S B sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XD_0_0 S S S B sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XD_0_1 S S S B sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XD_1_0 S S S B sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XD_1_1 S S S B sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
