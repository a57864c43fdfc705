* supply_drop case: a small amplifier with the amplifier's forms of mirror, its schematic
.subckt amp_mp_ref d s b
XMU_0 d d s b sky130_fd_pr__pfet_g5v0d10v5 W=4 L=2
XMU_1 d d s b sky130_fd_pr__pfet_g5v0d10v5 W=4 L=2
.ends amp_mp_ref

.subckt amp_mp_core d g s b
XMU_0 d g s b sky130_fd_pr__pfet_g5v0d10v5 W=4 L=2
.ends amp_mp_core

.subckt amp_bias_pbias d_mpcore g s b
XMD_0 s s s b sky130_fd_pr__pfet_g5v0d10v5 W=4 L=2
Xmpref g s b amp_mp_ref
Xmpcore d_mpcore g s b amp_mp_core
.ends amp_bias_pbias

.subckt amp_mn_rep d s b
XMU_0 d d s b sky130_fd_pr__nfet_g5v0d10v5 W=4 L=1
.ends amp_mn_rep

.subckt amp_mn_ref d g s b
XMU_0 d g s b sky130_fd_pr__nfet_g5v0d10v5 W=4 L=1
.ends amp_mn_ref

.subckt bias vdd vss pbias vrep
Xpbias_family vrep pbias vdd vdd amp_bias_pbias
Xmnrep vrep vss vss amp_mn_rep
Xmnref pbias vrep vss vss amp_mn_ref
.ends bias

.subckt amp_mp_src d g s b
XMU_0 d g s b sky130_fd_pr__pfet_g5v0d10v5 W=4 L=2
XMU_1 d g s b sky130_fd_pr__pfet_g5v0d10v5 W=4 L=2
.ends amp_mp_src

.subckt amp_stage1_pbias d_mpsrcp d_mpsrcn g s b
XMD_0 s s s b sky130_fd_pr__pfet_g5v0d10v5 W=4 L=2
Xmpsrcp d_mpsrcp g s b amp_mp_src
Xmpsrcn d_mpsrcn g s b amp_mp_src
.ends amp_stage1_pbias

.subckt amp_mn_load d s b
XMU_0 d d s b sky130_fd_pr__nfet_g5v0d10v5 W=4 L=1
.ends amp_mn_load

.subckt stage1 pbias o1p o1n vdd vss
Xpbias_family o1p o1n pbias vdd vdd amp_stage1_pbias
Xmnloadp o1p vss vss amp_mn_load
Xmnloadn o1n vss vss amp_mn_load
.ends stage1

.subckt amp_mn_out d g s b
XMD_0 s s s b sky130_fd_pr__nfet_g5v0d10v5 W=4 L=1
XMU_0 d g s b sky130_fd_pr__nfet_g5v0d10v5 W=4 L=1
XMU_1 d g s b sky130_fd_pr__nfet_g5v0d10v5 W=4 L=1
.ends amp_mn_out

.subckt amp_mp_load d s b
XMU_0 d d s b sky130_fd_pr__pfet_g5v0d10v5 W=4 L=2
.ends amp_mp_load

.subckt half o1 out vdd vss
Xmnout out o1 vss vss amp_mn_out
Xmpload out vdd vdd amp_mp_load
.ends half

.subckt amplifier inp inn outp outn vocm vdd vss
Xbias vdd vss pbias vrep bias
Xstage1 pbias o1p o1n vdd vss stage1
Xhalfp o1p outp vdd vss half
Xhalfn o1n outn vdd vss half
.ends amplifier
