* Hand-written test case: the common-mode sense with ten strips from outp to cm and only nine from cm to outn
.subckt cm_sense_resistor outp outn cm b
XP1 outp xp1 b sky130_fd_pr__res_high_po_0p35 W=0.35 L=29.185
XP2 xp1 xp2 b sky130_fd_pr__res_high_po_0p35 W=0.35 L=29.185
XP3 xp2 xp3 b sky130_fd_pr__res_high_po_0p35 W=0.35 L=29.185
XP4 xp3 xp4 b sky130_fd_pr__res_high_po_0p35 W=0.35 L=29.185
XP5 xp4 xp5 b sky130_fd_pr__res_high_po_0p35 W=0.35 L=29.185
XP6 xp5 xp6 b sky130_fd_pr__res_high_po_0p35 W=0.35 L=29.185
XP7 xp6 xp7 b sky130_fd_pr__res_high_po_0p35 W=0.35 L=29.185
XP8 xp7 xp8 b sky130_fd_pr__res_high_po_0p35 W=0.35 L=29.185
XP9 xp8 xp9 b sky130_fd_pr__res_high_po_0p35 W=0.35 L=29.185
XP10 xp9 cm b sky130_fd_pr__res_high_po_0p35 W=0.35 L=29.185
XN1 cm xn1 b sky130_fd_pr__res_high_po_0p35 W=0.35 L=29.185
XN2 xn1 xn2 b sky130_fd_pr__res_high_po_0p35 W=0.35 L=29.185
XN3 xn2 xn3 b sky130_fd_pr__res_high_po_0p35 W=0.35 L=29.185
XN4 xn3 xn4 b sky130_fd_pr__res_high_po_0p35 W=0.35 L=29.185
XN5 xn4 xn5 b sky130_fd_pr__res_high_po_0p35 W=0.35 L=29.185
XN6 xn5 xn6 b sky130_fd_pr__res_high_po_0p35 W=0.35 L=29.185
XN7 xn6 xn7 b sky130_fd_pr__res_high_po_0p35 W=0.35 L=29.185
XN8 xn7 xn8 b sky130_fd_pr__res_high_po_0p35 W=0.35 L=29.185
XN9 xn8 outn b sky130_fd_pr__res_high_po_0p35 W=0.35 L=29.185
XCP cm outp sky130_fd_pr__cap_mim_m3_1 W=7 L=7
XCN cm outn sky130_fd_pr__cap_mim_m3_1 W=7 L=7
.ends cm_sense_resistor
