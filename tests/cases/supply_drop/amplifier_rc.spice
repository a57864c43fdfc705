* supply_drop case: the small amplifier with its three sub-cells as an RC extraction writes them
.subckt bias vdd vss pbias vrep
X0 pbias__t1 pbias__t1 vdd__s1 vdd__w sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2
X1 vdd__s2 pbias__t2 pbias__t2 vdd__w sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2
X2 vrep__t1 pbias__t2 vdd__s2 vdd__w sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2
X3 vdd__s1 vdd__s1 vdd__s1 vdd__w sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2
X4 vrep__t1 vrep__t1 vss__s1 vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1
X5 pbias__t1 vrep vss__s1 vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1
R0 vdd vdd__s1 20
R1 vdd__s1 vdd__s2 20
R2 vdd vdd__w 5
R3 vss vss__s1 10
R4 pbias pbias__t1 1
R5 pbias__t1 pbias__t2 1
R6 vrep vrep__t1 1
C0 pbias vss 1f
.ends bias

.subckt stage1 pbias o1p o1n vdd vss
X0 o1p__t1 pbias vdd__s1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2
X1 vdd__s2 pbias o1p__t1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2
X2 o1n__t1 pbias vdd__s3 vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2
X3 vdd__s4 pbias o1n__t1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2
X4 vdd__s1 vdd__s1 vdd__s1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2
X5 o1p__t1 o1p__t1 vss__s1 vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1
X6 o1n__t1 o1n__t1 vss__s2 vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1
R0 vdd vdd__s1 30
R1 vdd__s1 vdd__s2 30
R2 vdd vdd__s3 30
R3 vdd__s3 vdd__s4 30
R4 vss vss__s1 10
R5 vss vss__s2 10
R6 o1p o1p__t1 2
R7 o1n o1n__t1 2
.ends stage1

.subckt half o1 out vdd vss
X0 out__t1 o1 vss__s1 vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1
X1 vss__s2 o1 out__t1 vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1
X2 vss vss vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1
X3 out__t1 out__t1 vdd__s1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2
R0 vss vss__s1 10
R1 vss__s1 vss__s2 10
R2 vdd vdd__s1 10
R3 out out__t1 1
.ends half

.subckt amplifier inp inn outp outn vocm vdd vss
Xbias vdd vss pbias vrep bias
Xstage1 pbias o1p o1n vdd vss stage1
Xhalfp o1p outp vdd vss half
Xhalfn o1n outn vdd vss half
.ends amplifier
