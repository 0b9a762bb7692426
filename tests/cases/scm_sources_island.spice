* scm_sources_island: scm_sources with each self-cascode unit on its own diffusion island:
* sources A, B and C (ten units each) on GA, loads E and F (two units each) on E's drain
.subckt scm_sources_island DA DB DC DE DF MA MB MC ME MF GA S B
XA_0_B0 MA GA S B sky130_fd_pr__pfet_01v8_lvt w=1 l=20
XA_0_T0 DA GA MA B sky130_fd_pr__pfet_01v8_lvt w=1 l=2
XA_0_T1 DA GA MA B sky130_fd_pr__pfet_01v8_lvt w=1 l=2
XA_0_B1 MA GA S B sky130_fd_pr__pfet_01v8_lvt w=1 l=20
XA_1_B0 MA GA S B sky130_fd_pr__pfet_01v8_lvt w=1 l=20
XA_1_T0 DA GA MA B sky130_fd_pr__pfet_01v8_lvt w=1 l=2
XA_1_T1 DA GA MA B sky130_fd_pr__pfet_01v8_lvt w=1 l=2
XA_1_B1 MA GA S B sky130_fd_pr__pfet_01v8_lvt w=1 l=20
XA_2_B0 MA GA S B sky130_fd_pr__pfet_01v8_lvt w=1 l=20
XA_2_T0 DA GA MA B sky130_fd_pr__pfet_01v8_lvt w=1 l=2
XA_2_T1 DA GA MA B sky130_fd_pr__pfet_01v8_lvt w=1 l=2
XA_2_B1 MA GA S B sky130_fd_pr__pfet_01v8_lvt w=1 l=20
XA_3_B0 MA GA S B sky130_fd_pr__pfet_01v8_lvt w=1 l=20
XA_3_T0 DA GA MA B sky130_fd_pr__pfet_01v8_lvt w=1 l=2
XA_3_T1 DA GA MA B sky130_fd_pr__pfet_01v8_lvt w=1 l=2
XA_3_B1 MA GA S B sky130_fd_pr__pfet_01v8_lvt w=1 l=20
XA_4_B0 MA GA S B sky130_fd_pr__pfet_01v8_lvt w=1 l=20
XA_4_T0 DA GA MA B sky130_fd_pr__pfet_01v8_lvt w=1 l=2
XA_4_T1 DA GA MA B sky130_fd_pr__pfet_01v8_lvt w=1 l=2
XA_4_B1 MA GA S B sky130_fd_pr__pfet_01v8_lvt w=1 l=20
XA_5_B0 MA GA S B sky130_fd_pr__pfet_01v8_lvt w=1 l=20
XA_5_T0 DA GA MA B sky130_fd_pr__pfet_01v8_lvt w=1 l=2
XA_5_T1 DA GA MA B sky130_fd_pr__pfet_01v8_lvt w=1 l=2
XA_5_B1 MA GA S B sky130_fd_pr__pfet_01v8_lvt w=1 l=20
XA_6_B0 MA GA S B sky130_fd_pr__pfet_01v8_lvt w=1 l=20
XA_6_T0 DA GA MA B sky130_fd_pr__pfet_01v8_lvt w=1 l=2
XA_6_T1 DA GA MA B sky130_fd_pr__pfet_01v8_lvt w=1 l=2
XA_6_B1 MA GA S B sky130_fd_pr__pfet_01v8_lvt w=1 l=20
XA_7_B0 MA GA S B sky130_fd_pr__pfet_01v8_lvt w=1 l=20
XA_7_T0 DA GA MA B sky130_fd_pr__pfet_01v8_lvt w=1 l=2
XA_7_T1 DA GA MA B sky130_fd_pr__pfet_01v8_lvt w=1 l=2
XA_7_B1 MA GA S B sky130_fd_pr__pfet_01v8_lvt w=1 l=20
XA_8_B0 MA GA S B sky130_fd_pr__pfet_01v8_lvt w=1 l=20
XA_8_T0 DA GA MA B sky130_fd_pr__pfet_01v8_lvt w=1 l=2
XA_8_T1 DA GA MA B sky130_fd_pr__pfet_01v8_lvt w=1 l=2
XA_8_B1 MA GA S B sky130_fd_pr__pfet_01v8_lvt w=1 l=20
XA_9_B0 MA GA S B sky130_fd_pr__pfet_01v8_lvt w=1 l=20
XA_9_T0 DA GA MA B sky130_fd_pr__pfet_01v8_lvt w=1 l=2
XA_9_T1 DA GA MA B sky130_fd_pr__pfet_01v8_lvt w=1 l=2
XA_9_B1 MA GA S B sky130_fd_pr__pfet_01v8_lvt w=1 l=20
XB_0_B0 MB GA S B sky130_fd_pr__pfet_01v8_lvt w=1 l=20
XB_0_T0 DB GA MB B sky130_fd_pr__pfet_01v8_lvt w=1 l=2
XB_0_T1 DB GA MB B sky130_fd_pr__pfet_01v8_lvt w=1 l=2
XB_0_B1 MB GA S B sky130_fd_pr__pfet_01v8_lvt w=1 l=20
XB_1_B0 MB GA S B sky130_fd_pr__pfet_01v8_lvt w=1 l=20
XB_1_T0 DB GA MB B sky130_fd_pr__pfet_01v8_lvt w=1 l=2
XB_1_T1 DB GA MB B sky130_fd_pr__pfet_01v8_lvt w=1 l=2
XB_1_B1 MB GA S B sky130_fd_pr__pfet_01v8_lvt w=1 l=20
XB_2_B0 MB GA S B sky130_fd_pr__pfet_01v8_lvt w=1 l=20
XB_2_T0 DB GA MB B sky130_fd_pr__pfet_01v8_lvt w=1 l=2
XB_2_T1 DB GA MB B sky130_fd_pr__pfet_01v8_lvt w=1 l=2
XB_2_B1 MB GA S B sky130_fd_pr__pfet_01v8_lvt w=1 l=20
XB_3_B0 MB GA S B sky130_fd_pr__pfet_01v8_lvt w=1 l=20
XB_3_T0 DB GA MB B sky130_fd_pr__pfet_01v8_lvt w=1 l=2
XB_3_T1 DB GA MB B sky130_fd_pr__pfet_01v8_lvt w=1 l=2
XB_3_B1 MB GA S B sky130_fd_pr__pfet_01v8_lvt w=1 l=20
XB_4_B0 MB GA S B sky130_fd_pr__pfet_01v8_lvt w=1 l=20
XB_4_T0 DB GA MB B sky130_fd_pr__pfet_01v8_lvt w=1 l=2
XB_4_T1 DB GA MB B sky130_fd_pr__pfet_01v8_lvt w=1 l=2
XB_4_B1 MB GA S B sky130_fd_pr__pfet_01v8_lvt w=1 l=20
XB_5_B0 MB GA S B sky130_fd_pr__pfet_01v8_lvt w=1 l=20
XB_5_T0 DB GA MB B sky130_fd_pr__pfet_01v8_lvt w=1 l=2
XB_5_T1 DB GA MB B sky130_fd_pr__pfet_01v8_lvt w=1 l=2
XB_5_B1 MB GA S B sky130_fd_pr__pfet_01v8_lvt w=1 l=20
XB_6_B0 MB GA S B sky130_fd_pr__pfet_01v8_lvt w=1 l=20
XB_6_T0 DB GA MB B sky130_fd_pr__pfet_01v8_lvt w=1 l=2
XB_6_T1 DB GA MB B sky130_fd_pr__pfet_01v8_lvt w=1 l=2
XB_6_B1 MB GA S B sky130_fd_pr__pfet_01v8_lvt w=1 l=20
XB_7_B0 MB GA S B sky130_fd_pr__pfet_01v8_lvt w=1 l=20
XB_7_T0 DB GA MB B sky130_fd_pr__pfet_01v8_lvt w=1 l=2
XB_7_T1 DB GA MB B sky130_fd_pr__pfet_01v8_lvt w=1 l=2
XB_7_B1 MB GA S B sky130_fd_pr__pfet_01v8_lvt w=1 l=20
XB_8_B0 MB GA S B sky130_fd_pr__pfet_01v8_lvt w=1 l=20
XB_8_T0 DB GA MB B sky130_fd_pr__pfet_01v8_lvt w=1 l=2
XB_8_T1 DB GA MB B sky130_fd_pr__pfet_01v8_lvt w=1 l=2
XB_8_B1 MB GA S B sky130_fd_pr__pfet_01v8_lvt w=1 l=20
XB_9_B0 MB GA S B sky130_fd_pr__pfet_01v8_lvt w=1 l=20
XB_9_T0 DB GA MB B sky130_fd_pr__pfet_01v8_lvt w=1 l=2
XB_9_T1 DB GA MB B sky130_fd_pr__pfet_01v8_lvt w=1 l=2
XB_9_B1 MB GA S B sky130_fd_pr__pfet_01v8_lvt w=1 l=20
XC_0_B0 MC GA S B sky130_fd_pr__pfet_01v8_lvt w=1 l=20
XC_0_T0 DC GA MC B sky130_fd_pr__pfet_01v8_lvt w=1 l=2
XC_0_T1 DC GA MC B sky130_fd_pr__pfet_01v8_lvt w=1 l=2
XC_0_B1 MC GA S B sky130_fd_pr__pfet_01v8_lvt w=1 l=20
XC_1_B0 MC GA S B sky130_fd_pr__pfet_01v8_lvt w=1 l=20
XC_1_T0 DC GA MC B sky130_fd_pr__pfet_01v8_lvt w=1 l=2
XC_1_T1 DC GA MC B sky130_fd_pr__pfet_01v8_lvt w=1 l=2
XC_1_B1 MC GA S B sky130_fd_pr__pfet_01v8_lvt w=1 l=20
XC_2_B0 MC GA S B sky130_fd_pr__pfet_01v8_lvt w=1 l=20
XC_2_T0 DC GA MC B sky130_fd_pr__pfet_01v8_lvt w=1 l=2
XC_2_T1 DC GA MC B sky130_fd_pr__pfet_01v8_lvt w=1 l=2
XC_2_B1 MC GA S B sky130_fd_pr__pfet_01v8_lvt w=1 l=20
XC_3_B0 MC GA S B sky130_fd_pr__pfet_01v8_lvt w=1 l=20
XC_3_T0 DC GA MC B sky130_fd_pr__pfet_01v8_lvt w=1 l=2
XC_3_T1 DC GA MC B sky130_fd_pr__pfet_01v8_lvt w=1 l=2
XC_3_B1 MC GA S B sky130_fd_pr__pfet_01v8_lvt w=1 l=20
XC_4_B0 MC GA S B sky130_fd_pr__pfet_01v8_lvt w=1 l=20
XC_4_T0 DC GA MC B sky130_fd_pr__pfet_01v8_lvt w=1 l=2
XC_4_T1 DC GA MC B sky130_fd_pr__pfet_01v8_lvt w=1 l=2
XC_4_B1 MC GA S B sky130_fd_pr__pfet_01v8_lvt w=1 l=20
XC_5_B0 MC GA S B sky130_fd_pr__pfet_01v8_lvt w=1 l=20
XC_5_T0 DC GA MC B sky130_fd_pr__pfet_01v8_lvt w=1 l=2
XC_5_T1 DC GA MC B sky130_fd_pr__pfet_01v8_lvt w=1 l=2
XC_5_B1 MC GA S B sky130_fd_pr__pfet_01v8_lvt w=1 l=20
XC_6_B0 MC GA S B sky130_fd_pr__pfet_01v8_lvt w=1 l=20
XC_6_T0 DC GA MC B sky130_fd_pr__pfet_01v8_lvt w=1 l=2
XC_6_T1 DC GA MC B sky130_fd_pr__pfet_01v8_lvt w=1 l=2
XC_6_B1 MC GA S B sky130_fd_pr__pfet_01v8_lvt w=1 l=20
XC_7_B0 MC GA S B sky130_fd_pr__pfet_01v8_lvt w=1 l=20
XC_7_T0 DC GA MC B sky130_fd_pr__pfet_01v8_lvt w=1 l=2
XC_7_T1 DC GA MC B sky130_fd_pr__pfet_01v8_lvt w=1 l=2
XC_7_B1 MC GA S B sky130_fd_pr__pfet_01v8_lvt w=1 l=20
XC_8_B0 MC GA S B sky130_fd_pr__pfet_01v8_lvt w=1 l=20
XC_8_T0 DC GA MC B sky130_fd_pr__pfet_01v8_lvt w=1 l=2
XC_8_T1 DC GA MC B sky130_fd_pr__pfet_01v8_lvt w=1 l=2
XC_8_B1 MC GA S B sky130_fd_pr__pfet_01v8_lvt w=1 l=20
XC_9_B0 MC GA S B sky130_fd_pr__pfet_01v8_lvt w=1 l=20
XC_9_T0 DC GA MC B sky130_fd_pr__pfet_01v8_lvt w=1 l=2
XC_9_T1 DC GA MC B sky130_fd_pr__pfet_01v8_lvt w=1 l=2
XC_9_B1 MC GA S B sky130_fd_pr__pfet_01v8_lvt w=1 l=20
XE_0_B0 ME DE S B sky130_fd_pr__pfet_01v8_lvt w=1 l=20
XE_0_T0 DE DE ME B sky130_fd_pr__pfet_01v8_lvt w=1 l=2
XE_0_T1 DE DE ME B sky130_fd_pr__pfet_01v8_lvt w=1 l=2
XE_0_B1 ME DE S B sky130_fd_pr__pfet_01v8_lvt w=1 l=20
XE_1_B0 ME DE S B sky130_fd_pr__pfet_01v8_lvt w=1 l=20
XE_1_T0 DE DE ME B sky130_fd_pr__pfet_01v8_lvt w=1 l=2
XE_1_T1 DE DE ME B sky130_fd_pr__pfet_01v8_lvt w=1 l=2
XE_1_B1 ME DE S B sky130_fd_pr__pfet_01v8_lvt w=1 l=20
XF_0_B0 MF DE S B sky130_fd_pr__pfet_01v8_lvt w=1 l=20
XF_0_T0 DF DE MF B sky130_fd_pr__pfet_01v8_lvt w=1 l=2
XF_0_T1 DF DE MF B sky130_fd_pr__pfet_01v8_lvt w=1 l=2
XF_0_B1 MF DE S B sky130_fd_pr__pfet_01v8_lvt w=1 l=20
XF_1_B0 MF DE S B sky130_fd_pr__pfet_01v8_lvt w=1 l=20
XF_1_T0 DF DE MF B sky130_fd_pr__pfet_01v8_lvt w=1 l=2
XF_1_T1 DF DE MF B sky130_fd_pr__pfet_01v8_lvt w=1 l=2
XF_1_B1 MF DE S B sky130_fd_pr__pfet_01v8_lvt w=1 l=20
XD_0_B0 S S S B sky130_fd_pr__pfet_01v8_lvt w=1 l=20
XD_0_T0 S S S B sky130_fd_pr__pfet_01v8_lvt w=1 l=2
XD_0_T1 S S S B sky130_fd_pr__pfet_01v8_lvt w=1 l=2
XD_0_B1 S S S B sky130_fd_pr__pfet_01v8_lvt w=1 l=20
XD_1_B0 S S S B sky130_fd_pr__pfet_01v8_lvt w=1 l=20
XD_1_T0 S S S B sky130_fd_pr__pfet_01v8_lvt w=1 l=2
XD_1_T1 S S S B sky130_fd_pr__pfet_01v8_lvt w=1 l=2
XD_1_B1 S S S B sky130_fd_pr__pfet_01v8_lvt w=1 l=20
XD_2_B0 S S S B sky130_fd_pr__pfet_01v8_lvt w=1 l=20
XD_2_T0 S S S B sky130_fd_pr__pfet_01v8_lvt w=1 l=2
XD_2_T1 S S S B sky130_fd_pr__pfet_01v8_lvt w=1 l=2
XD_2_B1 S S S B sky130_fd_pr__pfet_01v8_lvt w=1 l=20
XD_3_B0 S S S B sky130_fd_pr__pfet_01v8_lvt w=1 l=20
XD_3_T0 S S S B sky130_fd_pr__pfet_01v8_lvt w=1 l=2
XD_3_T1 S S S B sky130_fd_pr__pfet_01v8_lvt w=1 l=2
XD_3_B1 S S S B sky130_fd_pr__pfet_01v8_lvt w=1 l=20
.ends
