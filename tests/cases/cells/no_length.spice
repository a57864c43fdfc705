* A transistor without its L.
.subckt probe a g vss
X0 a g vss vss sky130_fd_pr__nfet_g5v0d10v5 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4
.ends
