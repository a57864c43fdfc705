* a small schematic for the stitch tests: a top that places one sub-cell built on a helper
.subckt helper d g s b
XM0 d g s b sky130_fd_pr__nfet_g5v0d10v5 W=4 L=1
.ends helper

.subckt inner a b vss
Xm1 a b s s helper
.ends inner

.subckt top p q vss
Xi p q vss inner
.ends top
