* A diode-connected transistor has its gate on its drain and is live.
.subckt probe d vss
X0 d d__t1 vss vss sky130_fd_pr__nfet_g5v0d10v5 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=4
.ends
