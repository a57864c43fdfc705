* an RC sub-cell stitched into the schematic top, as make stitched writes it: the control net's pieces lie inside
* the sub-cell, named cm1__* there
.subckt half fold cm1 vss
X0 fold__t1 cm1__t2 vss__t1 vss__t1 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2
X1 fold__t2 cm1__t3 vss__t2 vss__t2 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2
R0 cm1 cm1__t2 120
R1 cm1__t2 cm1__t3 80
R2 fold fold__t1 10
R3 fold__t1 fold__t2 10
R4 vss vss__t1 5
R5 vss__t1 vss__t2 5
.ends half
.subckt amplifier inp inn outp outn vocm vdd vss
XMD cm1 cm1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2
Xhalfp foldp cm1 vss half
.ends amplifier
