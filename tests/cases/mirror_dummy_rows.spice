* mirror_dummy_rows: two-row common-centroid nfet_01v8_lvt pair with a dummy row above and below, gates apart
.subckt mirror_dummy_rows DA DB GA GB S B
XA_0_0 DA GA S B sky130_fd_pr__nfet_01v8_lvt w=1 l=1
XA_0_1 DA GA S B sky130_fd_pr__nfet_01v8_lvt w=1 l=1
XA_1_0 DA GA S B sky130_fd_pr__nfet_01v8_lvt w=1 l=1
XA_1_1 DA GA S B sky130_fd_pr__nfet_01v8_lvt w=1 l=1
XA_2_0 DA GA S B sky130_fd_pr__nfet_01v8_lvt w=1 l=1
XA_2_1 DA GA S B sky130_fd_pr__nfet_01v8_lvt w=1 l=1
XA_3_0 DA GA S B sky130_fd_pr__nfet_01v8_lvt w=1 l=1
XA_3_1 DA GA S B sky130_fd_pr__nfet_01v8_lvt w=1 l=1
XB_0_0 DB GB S B sky130_fd_pr__nfet_01v8_lvt w=1 l=1
XB_0_1 DB GB S B sky130_fd_pr__nfet_01v8_lvt w=1 l=1
XB_1_0 DB GB S B sky130_fd_pr__nfet_01v8_lvt w=1 l=1
XB_1_1 DB GB S B sky130_fd_pr__nfet_01v8_lvt w=1 l=1
XB_2_0 DB GB S B sky130_fd_pr__nfet_01v8_lvt w=1 l=1
XB_2_1 DB GB S B sky130_fd_pr__nfet_01v8_lvt w=1 l=1
XB_3_0 DB GB S B sky130_fd_pr__nfet_01v8_lvt w=1 l=1
XB_3_1 DB GB S B sky130_fd_pr__nfet_01v8_lvt w=1 l=1
XD_0_0 S S S B sky130_fd_pr__nfet_01v8_lvt w=1 l=1
XD_0_1 S S S B sky130_fd_pr__nfet_01v8_lvt w=1 l=1
XD_1_0 S S S B sky130_fd_pr__nfet_01v8_lvt w=1 l=1
XD_1_1 S S S B sky130_fd_pr__nfet_01v8_lvt w=1 l=1
XD_2_0 S S S B sky130_fd_pr__nfet_01v8_lvt w=1 l=1
XD_2_1 S S S B sky130_fd_pr__nfet_01v8_lvt w=1 l=1
XD_3_0 S S S B sky130_fd_pr__nfet_01v8_lvt w=1 l=1
XD_3_1 S S S B sky130_fd_pr__nfet_01v8_lvt w=1 l=1
XD_4_0 S S S B sky130_fd_pr__nfet_01v8_lvt w=1 l=1
XD_4_1 S S S B sky130_fd_pr__nfet_01v8_lvt w=1 l=1
XD_5_0 S S S B sky130_fd_pr__nfet_01v8_lvt w=1 l=1
XD_5_1 S S S B sky130_fd_pr__nfet_01v8_lvt w=1 l=1
XD_6_0 S S S B sky130_fd_pr__nfet_01v8_lvt w=1 l=1
XD_6_1 S S S B sky130_fd_pr__nfet_01v8_lvt w=1 l=1
XD_7_0 S S S B sky130_fd_pr__nfet_01v8_lvt w=1 l=1
XD_7_1 S S S B sky130_fd_pr__nfet_01v8_lvt w=1 l=1
XD_8_0 S S S B sky130_fd_pr__nfet_01v8_lvt w=1 l=1
XD_8_1 S S S B sky130_fd_pr__nfet_01v8_lvt w=1 l=1
XD_9_0 S S S B sky130_fd_pr__nfet_01v8_lvt w=1 l=1
XD_9_1 S S S B sky130_fd_pr__nfet_01v8_lvt w=1 l=1
XD_10_0 S S S B sky130_fd_pr__nfet_01v8_lvt w=1 l=1
XD_10_1 S S S B sky130_fd_pr__nfet_01v8_lvt w=1 l=1
XD_11_0 S S S B sky130_fd_pr__nfet_01v8_lvt w=1 l=1
XD_11_1 S S S B sky130_fd_pr__nfet_01v8_lvt w=1 l=1
XD_12_0 S S S B sky130_fd_pr__nfet_01v8_lvt w=1 l=1
XD_12_1 S S S B sky130_fd_pr__nfet_01v8_lvt w=1 l=1
XD_13_0 S S S B sky130_fd_pr__nfet_01v8_lvt w=1 l=1
XD_13_1 S S S B sky130_fd_pr__nfet_01v8_lvt w=1 l=1
XD_14_0 S S S B sky130_fd_pr__nfet_01v8_lvt w=1 l=1
XD_14_1 S S S B sky130_fd_pr__nfet_01v8_lvt w=1 l=1
XD_15_0 S S S B sky130_fd_pr__nfet_01v8_lvt w=1 l=1
XD_15_1 S S S B sky130_fd_pr__nfet_01v8_lvt w=1 l=1
.ends
