* Hand-written test case: the Rz array with two of its four strips, half the strips in parallel
.subckt rz_array r0 r1 b
X1 r0 r1 b sky130_fd_pr__res_high_po_0p35 W=0.35 L=7.07
X2 r0 r1 b sky130_fd_pr__res_high_po_0p35 W=0.35 L=7.07
.ends rz_array
