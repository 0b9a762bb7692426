* mirror_1to4: two-row common-centroid 1:4 nfet_01v8_lvt mirror, A diode-connected, 4 dummies
.subckt mirror_1to4 DA DB S B
XA_0_0 DA DA S B sky130_fd_pr__nfet_01v8_lvt w=2 l=4
XA_0_1 DA DA S B sky130_fd_pr__nfet_01v8_lvt w=2 l=4
XA_1_0 DA DA S B sky130_fd_pr__nfet_01v8_lvt w=2 l=4
XA_1_1 DA DA S B sky130_fd_pr__nfet_01v8_lvt w=2 l=4
XB_0_0 DB DA S B sky130_fd_pr__nfet_01v8_lvt w=2 l=4
XB_0_1 DB DA S B sky130_fd_pr__nfet_01v8_lvt w=2 l=4
XB_1_0 DB DA S B sky130_fd_pr__nfet_01v8_lvt w=2 l=4
XB_1_1 DB DA S B sky130_fd_pr__nfet_01v8_lvt w=2 l=4
XB_2_0 DB DA S B sky130_fd_pr__nfet_01v8_lvt w=2 l=4
XB_2_1 DB DA S B sky130_fd_pr__nfet_01v8_lvt w=2 l=4
XB_3_0 DB DA S B sky130_fd_pr__nfet_01v8_lvt w=2 l=4
XB_3_1 DB DA S B sky130_fd_pr__nfet_01v8_lvt w=2 l=4
XB_4_0 DB DA S B sky130_fd_pr__nfet_01v8_lvt w=2 l=4
XB_4_1 DB DA S B sky130_fd_pr__nfet_01v8_lvt w=2 l=4
XB_5_0 DB DA S B sky130_fd_pr__nfet_01v8_lvt w=2 l=4
XB_5_1 DB DA S B sky130_fd_pr__nfet_01v8_lvt w=2 l=4
XB_6_0 DB DA S B sky130_fd_pr__nfet_01v8_lvt w=2 l=4
XB_6_1 DB DA S B sky130_fd_pr__nfet_01v8_lvt w=2 l=4
XB_7_0 DB DA S B sky130_fd_pr__nfet_01v8_lvt w=2 l=4
XB_7_1 DB DA S B sky130_fd_pr__nfet_01v8_lvt w=2 l=4
XD_0_0 S S S B sky130_fd_pr__nfet_01v8_lvt w=2 l=4
XD_0_1 S S S B sky130_fd_pr__nfet_01v8_lvt w=2 l=4
XD_1_0 S S S B sky130_fd_pr__nfet_01v8_lvt w=2 l=4
XD_1_1 S S S B sky130_fd_pr__nfet_01v8_lvt w=2 l=4
XD_2_0 S S S B sky130_fd_pr__nfet_01v8_lvt w=2 l=4
XD_2_1 S S S B sky130_fd_pr__nfet_01v8_lvt w=2 l=4
XD_3_0 S S S B sky130_fd_pr__nfet_01v8_lvt w=2 l=4
XD_3_1 S S S B sky130_fd_pr__nfet_01v8_lvt w=2 l=4
.ends
