* Deliberately wrong test case: a 7:1 mirror (14 output fingers) under the name of the 6:1 cell
.subckt nmos_mirror_6to1 din dout s b
XMD0 s s s b sky130_fd_pr__nfet_g5v0d10v5 W=4 L=1
XM1 din din s b sky130_fd_pr__nfet_g5v0d10v5 W=4 L=1
XM2 din din s b sky130_fd_pr__nfet_g5v0d10v5 W=4 L=1
XM3 dout din s b sky130_fd_pr__nfet_g5v0d10v5 W=4 L=1
XM4 dout din s b sky130_fd_pr__nfet_g5v0d10v5 W=4 L=1
XM5 dout din s b sky130_fd_pr__nfet_g5v0d10v5 W=4 L=1
XM6 dout din s b sky130_fd_pr__nfet_g5v0d10v5 W=4 L=1
XM7 dout din s b sky130_fd_pr__nfet_g5v0d10v5 W=4 L=1
XM8 dout din s b sky130_fd_pr__nfet_g5v0d10v5 W=4 L=1
XM9 dout din s b sky130_fd_pr__nfet_g5v0d10v5 W=4 L=1
XM10 dout din s b sky130_fd_pr__nfet_g5v0d10v5 W=4 L=1
XM11 dout din s b sky130_fd_pr__nfet_g5v0d10v5 W=4 L=1
XM12 dout din s b sky130_fd_pr__nfet_g5v0d10v5 W=4 L=1
XM13 dout din s b sky130_fd_pr__nfet_g5v0d10v5 W=4 L=1
XM14 dout din s b sky130_fd_pr__nfet_g5v0d10v5 W=4 L=1
XM15 dout din s b sky130_fd_pr__nfet_g5v0d10v5 W=4 L=1
XM16 dout din s b sky130_fd_pr__nfet_g5v0d10v5 W=4 L=1
XMD17 s s s b sky130_fd_pr__nfet_g5v0d10v5 W=4 L=1
.ends nmos_mirror_6to1
