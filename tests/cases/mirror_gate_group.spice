* mirror_gate_group: three pfet_01v8_hvt letters in one written gate group BCA, whose gate port is GB
.subckt mirror_gate_group DA DB DC GB S B
XA_0_0 DA GB S B sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XA_0_1 DA GB S B sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XA_1_0 DA GB S B sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XA_1_1 DA GB S B sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XB_0_0 DB GB S B sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XB_0_1 DB GB S B sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XB_1_0 DB GB S B sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XB_1_1 DB GB S B sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XC_0_0 DC GB S B sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XC_0_1 DC GB S B sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XC_1_0 DC GB S B sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XC_1_1 DC GB S B sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XD_0_0 S S S B sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XD_0_1 S S S B sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XD_1_0 S S S B sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XD_1_1 S S S B sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
.ends
