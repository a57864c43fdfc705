* Deliberately wrong test case: side B's eight fingers are L=1.2, side A's L=1, in the pattern ABBA BAAB ABBA BAAB
.subckt pmos_pair_cc da db ga gb s
XMD0 s s s s sky130_fd_pr__pfet_g5v0d10v5 W=4 L=1
XM1 da ga s s sky130_fd_pr__pfet_g5v0d10v5 W=4 L=1
XM2 db gb s s sky130_fd_pr__pfet_g5v0d10v5 W=4 L=1.2
XM3 db gb s s sky130_fd_pr__pfet_g5v0d10v5 W=4 L=1.2
XM4 da ga s s sky130_fd_pr__pfet_g5v0d10v5 W=4 L=1
XM5 db gb s s sky130_fd_pr__pfet_g5v0d10v5 W=4 L=1.2
XM6 da ga s s sky130_fd_pr__pfet_g5v0d10v5 W=4 L=1
XM7 da ga s s sky130_fd_pr__pfet_g5v0d10v5 W=4 L=1
XM8 db gb s s sky130_fd_pr__pfet_g5v0d10v5 W=4 L=1.2
XM9 da ga s s sky130_fd_pr__pfet_g5v0d10v5 W=4 L=1
XM10 db gb s s sky130_fd_pr__pfet_g5v0d10v5 W=4 L=1.2
XM11 db gb s s sky130_fd_pr__pfet_g5v0d10v5 W=4 L=1.2
XM12 da ga s s sky130_fd_pr__pfet_g5v0d10v5 W=4 L=1
XM13 db gb s s sky130_fd_pr__pfet_g5v0d10v5 W=4 L=1.2
XM14 da ga s s sky130_fd_pr__pfet_g5v0d10v5 W=4 L=1
XM15 da ga s s sky130_fd_pr__pfet_g5v0d10v5 W=4 L=1
XM16 db gb s s sky130_fd_pr__pfet_g5v0d10v5 W=4 L=1.2
XMD17 s s s s sky130_fd_pr__pfet_g5v0d10v5 W=4 L=1
.ends pmos_pair_cc
