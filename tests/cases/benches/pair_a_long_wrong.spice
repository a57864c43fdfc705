* Deliberately wrong test case: side A's eight fingers are L=1.2, side B's L=1, in the pattern ABBA BAAB ABBA BAAB
.subckt pmos_pair_cc da db ga gb s
XMD0 s s s s sky130_fd_pr__pfet_g5v0d10v5 W=4 L=1
XM1 da ga s s sky130_fd_pr__pfet_g5v0d10v5 W=4 L=1.2
XM2 db gb s s sky130_fd_pr__pfet_g5v0d10v5 W=4 L=1
XM3 db gb s s sky130_fd_pr__pfet_g5v0d10v5 W=4 L=1
XM4 da ga s s sky130_fd_pr__pfet_g5v0d10v5 W=4 L=1.2
XM5 db gb s s sky130_fd_pr__pfet_g5v0d10v5 W=4 L=1
XM6 da ga s s sky130_fd_pr__pfet_g5v0d10v5 W=4 L=1.2
XM7 da ga s s sky130_fd_pr__pfet_g5v0d10v5 W=4 L=1.2
XM8 db gb s s sky130_fd_pr__pfet_g5v0d10v5 W=4 L=1
XM9 da ga s s sky130_fd_pr__pfet_g5v0d10v5 W=4 L=1.2
XM10 db gb s s sky130_fd_pr__pfet_g5v0d10v5 W=4 L=1
XM11 db gb s s sky130_fd_pr__pfet_g5v0d10v5 W=4 L=1
XM12 da ga s s sky130_fd_pr__pfet_g5v0d10v5 W=4 L=1.2
XM13 db gb s s sky130_fd_pr__pfet_g5v0d10v5 W=4 L=1
XM14 da ga s s sky130_fd_pr__pfet_g5v0d10v5 W=4 L=1.2
XM15 da ga s s sky130_fd_pr__pfet_g5v0d10v5 W=4 L=1.2
XM16 db gb s s sky130_fd_pr__pfet_g5v0d10v5 W=4 L=1
XMD17 s s s s sky130_fd_pr__pfet_g5v0d10v5 W=4 L=1
.ends pmos_pair_cc
