* mirror_gate_common: one nfet_01v8_lvt letter of two units on gate common, whose gate port is G
.subckt mirror_gate_common DA G S B
XA_0_0 DA G S B sky130_fd_pr__nfet_01v8_lvt w=1 l=1
XA_0_1 DA G S B sky130_fd_pr__nfet_01v8_lvt w=1 l=1
XA_1_0 DA G S B sky130_fd_pr__nfet_01v8_lvt w=1 l=1
XA_1_1 DA G S B sky130_fd_pr__nfet_01v8_lvt w=1 l=1
XD_0_0 S S S B sky130_fd_pr__nfet_01v8_lvt w=1 l=1
XD_0_1 S S S B sky130_fd_pr__nfet_01v8_lvt w=1 l=1
XD_1_0 S S S B sky130_fd_pr__nfet_01v8_lvt w=1 l=1
XD_1_1 S S S B sky130_fd_pr__nfet_01v8_lvt w=1 l=1
.ends
