* Every device is a dummy.
.subckt probe vss
X0 vss vss vss vss sky130_fd_pr__nfet_g5v0d10v5 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=2
.ends
