* Hand-written test case: the Cc array with one of its twelve 10 um units missing
.subckt cc_array top bot
X1 top bot sky130_fd_pr__cap_mim_m3_1 W=10 L=10
X2 top bot sky130_fd_pr__cap_mim_m3_1 W=10 L=10
X3 top bot sky130_fd_pr__cap_mim_m3_1 W=10 L=10
X4 top bot sky130_fd_pr__cap_mim_m3_1 W=10 L=10
X5 top bot sky130_fd_pr__cap_mim_m3_1 W=10 L=10
X6 top bot sky130_fd_pr__cap_mim_m3_1 W=10 L=10
X7 top bot sky130_fd_pr__cap_mim_m3_1 W=10 L=10
X8 top bot sky130_fd_pr__cap_mim_m3_1 W=10 L=10
X9 top bot sky130_fd_pr__cap_mim_m3_1 W=10 L=10
X10 top bot sky130_fd_pr__cap_mim_m3_1 W=10 L=10
X11 top bot sky130_fd_pr__cap_mim_m3_1 W=10 L=10
.ends cc_array
