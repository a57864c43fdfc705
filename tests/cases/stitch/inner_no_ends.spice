* inner, an RC netlist as extraction writes it
.subckt inner a b vss
X0 a__t2 b__t1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1
Rw1 a a__t1 12.5
Rw2 a__t1 a__t2 3.5
Rw3 b b__t1 40
C1 a__t1 vss 2e-15
C2 a a__t2 1e-16
