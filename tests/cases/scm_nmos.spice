* scm_nmos: self-cascode pair of sky130_fd_pr__nfet_01v8, two units of 2 bottom fingers (w=1 l=8) around 6 top fingers (w=1 l=2), between dummy units
.subckt scm_nmos G D M S B
XA_0_B0 M G S B sky130_fd_pr__nfet_01v8 w=1 l=8
XA_0_T0 D G M B sky130_fd_pr__nfet_01v8 w=1 l=2
XA_0_T1 D G M B sky130_fd_pr__nfet_01v8 w=1 l=2
XA_0_T2 D G M B sky130_fd_pr__nfet_01v8 w=1 l=2
XA_0_T3 D G M B sky130_fd_pr__nfet_01v8 w=1 l=2
XA_0_T4 D G M B sky130_fd_pr__nfet_01v8 w=1 l=2
XA_0_T5 D G M B sky130_fd_pr__nfet_01v8 w=1 l=2
XA_0_B1 M G S B sky130_fd_pr__nfet_01v8 w=1 l=8
XA_1_B0 M G S B sky130_fd_pr__nfet_01v8 w=1 l=8
XA_1_T0 D G M B sky130_fd_pr__nfet_01v8 w=1 l=2
XA_1_T1 D G M B sky130_fd_pr__nfet_01v8 w=1 l=2
XA_1_T2 D G M B sky130_fd_pr__nfet_01v8 w=1 l=2
XA_1_T3 D G M B sky130_fd_pr__nfet_01v8 w=1 l=2
XA_1_T4 D G M B sky130_fd_pr__nfet_01v8 w=1 l=2
XA_1_T5 D G M B sky130_fd_pr__nfet_01v8 w=1 l=2
XA_1_B1 M G S B sky130_fd_pr__nfet_01v8 w=1 l=8
XD_0_B0 S S S B sky130_fd_pr__nfet_01v8 w=1 l=8
XD_0_T0 S S S B sky130_fd_pr__nfet_01v8 w=1 l=2
XD_0_T1 S S S B sky130_fd_pr__nfet_01v8 w=1 l=2
XD_0_T2 S S S B sky130_fd_pr__nfet_01v8 w=1 l=2
XD_0_T3 S S S B sky130_fd_pr__nfet_01v8 w=1 l=2
XD_0_T4 S S S B sky130_fd_pr__nfet_01v8 w=1 l=2
XD_0_T5 S S S B sky130_fd_pr__nfet_01v8 w=1 l=2
XD_0_B1 S S S B sky130_fd_pr__nfet_01v8 w=1 l=8
XD_1_B0 S S S B sky130_fd_pr__nfet_01v8 w=1 l=8
XD_1_T0 S S S B sky130_fd_pr__nfet_01v8 w=1 l=2
XD_1_T1 S S S B sky130_fd_pr__nfet_01v8 w=1 l=2
XD_1_T2 S S S B sky130_fd_pr__nfet_01v8 w=1 l=2
XD_1_T3 S S S B sky130_fd_pr__nfet_01v8 w=1 l=2
XD_1_T4 S S S B sky130_fd_pr__nfet_01v8 w=1 l=2
XD_1_T5 S S S B sky130_fd_pr__nfet_01v8 w=1 l=2
XD_1_B1 S S S B sky130_fd_pr__nfet_01v8 w=1 l=8
.ends
