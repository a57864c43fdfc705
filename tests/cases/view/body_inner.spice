* A hand-written case for tests/test_view.py, in the form of the netlist that Magic writes for the view
* Two sinks on one strap of ten 0.5 Ohm pieces, fed from the port at one end: X0's source at the far end, X1's at
* the middle. X0's body sits on an inner piece of the strap, which carries X0's current; X1's body hangs from
* another inner piece by a tap that carries none.
.subckt view d g vss
X0 d g vss.t1 vss.n5 sky130_fd_pr__nfet_g5v0d10v5 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=1
X1 d g vss.t2 vss.t3 sky130_fd_pr__nfet_g5v0d10v5 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=1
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
R10 vss.n3 vss.t2 20
R11 vss.n7 vss.n10 40
R12 vss.n10 vss.t3 25
R13 vss.n10 vss.n11 3
.ends
