* Two live transistors, one dummy of each kind, a live and a dummy strip, and a live and a dummy MiM, as signoff's
* extraction writes them: pieces of a net named NET__..., a strip's width in its model's name.
.subckt probe a b g vdd vss
X0 a__t1 g__t2 vss__t3 vss__t4 sky130_fd_pr__nfet_g5v0d10v5 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=2
X1 b g vdd__t5 vdd sky130_fd_pr__pfet_g5v0d10v5 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=1
X2 vss__t6 vss vss__t7 vss sky130_fd_pr__nfet_g5v0d10v5 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=2
X3 vdd vdd__t8 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=1
X4 a b__t9 vss sky130_fd_pr__res_high_po_0p35 l=10
X5 vss__t10 vss vss sky130_fd_pr__res_high_po_0p35 l=10
X6 a b sky130_fd_pr__cap_mim_m3_1 l=7 w=7
X7 b b__t11 sky130_fd_pr__cap_mim_m3_1 l=7 w=7
C0 a b 1f
R0 a a__t1 1
.ends
