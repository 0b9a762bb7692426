* pnp_array: 1:8 pnp_05v5 core, W0p68L0p68 units, 16 dummies
.subckt pnp_array EA EB VSS
XA_0 VSS VSS EA sky130_fd_pr__pnp_05v5_W0p68L0p68
XB_0 VSS VSS EB sky130_fd_pr__pnp_05v5_W0p68L0p68
XB_1 VSS VSS EB sky130_fd_pr__pnp_05v5_W0p68L0p68
XB_2 VSS VSS EB sky130_fd_pr__pnp_05v5_W0p68L0p68
XB_3 VSS VSS EB sky130_fd_pr__pnp_05v5_W0p68L0p68
XB_4 VSS VSS EB sky130_fd_pr__pnp_05v5_W0p68L0p68
XB_5 VSS VSS EB sky130_fd_pr__pnp_05v5_W0p68L0p68
XB_6 VSS VSS EB sky130_fd_pr__pnp_05v5_W0p68L0p68
XB_7 VSS VSS EB sky130_fd_pr__pnp_05v5_W0p68L0p68
XD_0 VSS VSS VSS sky130_fd_pr__pnp_05v5_W0p68L0p68
XD_1 VSS VSS VSS sky130_fd_pr__pnp_05v5_W0p68L0p68
XD_2 VSS VSS VSS sky130_fd_pr__pnp_05v5_W0p68L0p68
XD_3 VSS VSS VSS sky130_fd_pr__pnp_05v5_W0p68L0p68
XD_4 VSS VSS VSS sky130_fd_pr__pnp_05v5_W0p68L0p68
XD_5 VSS VSS VSS sky130_fd_pr__pnp_05v5_W0p68L0p68
XD_6 VSS VSS VSS sky130_fd_pr__pnp_05v5_W0p68L0p68
XD_7 VSS VSS VSS sky130_fd_pr__pnp_05v5_W0p68L0p68
XD_8 VSS VSS VSS sky130_fd_pr__pnp_05v5_W0p68L0p68
XD_9 VSS VSS VSS sky130_fd_pr__pnp_05v5_W0p68L0p68
XD_10 VSS VSS VSS sky130_fd_pr__pnp_05v5_W0p68L0p68
XD_11 VSS VSS VSS sky130_fd_pr__pnp_05v5_W0p68L0p68
XD_12 VSS VSS VSS sky130_fd_pr__pnp_05v5_W0p68L0p68
XD_13 VSS VSS VSS sky130_fd_pr__pnp_05v5_W0p68L0p68
XD_14 VSS VSS VSS sky130_fd_pr__pnp_05v5_W0p68L0p68
XD_15 VSS VSS VSS sky130_fd_pr__pnp_05v5_W0p68L0p68
.ends
