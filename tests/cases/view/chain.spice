* A hand-written case for tests/test_view.py, in the form of the netlist that Magic writes for the view
* A sink whose source reaches the port through ten pieces of 0.5 Ohm of one strap, each under the 10 Ohm that the first view joined
.subckt view d g vss
X0 d g vss.t1 vss vss sky130_fd_pr__nfet_g5v0d10v5 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=1
R0 vss vss.n1 0.5
R1 vss.n1 vss.n2 0.5
R2 vss.n2 vss.n3 0.5
R3 vss.n3 vss.n4 0.5
R4 vss.n4 vss.n5 0.5
R5 vss.n5 vss.n6 0.5
R6 vss.n6 vss.n7 0.5
R7 vss.n7 vss.n8 0.5
R8 vss.n8 vss.n9 0.5
R9 vss.n9 vss.t1 0.5
C0 d vss.n5 0.2f
.ends
