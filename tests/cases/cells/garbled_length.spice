* A transistor whose L is no number.
.subckt probe a g vss
X0 a g vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=two
.ends
