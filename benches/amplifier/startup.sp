* startup: the reference current 20 us after a 10 us supply ramp and after a start from the zero state at full supply
.param vdd=3.3
.param vicm=1.0

* The supply ramps from 0 in the first run; the second starts it at full supply (held, from 0 s to 10 us, at
* held * vdd, which alterparam sets to 1). Its DC value, full supply, gives the operating point.
.param held=0
Vdd vdd 0 dc {vdd} pwl(0 {held*vdd} 10u {vdd})
Vocm vocm 0 {vdd/2}
Xamp inp inn outp outn vocm vdd 0 amplifier
Cloadp outp 0 2p
Cloadn outn 0 2p
Vinp inp 0 {vicm}
Vinn inn 0 {vicm}

* The follower's gate and rtop held at 0 in each run's initial solution (no uic) hold every bias device off. In the
* ramp they are 0 anyway, since the supply starts from 0 V.
.ic v(xamp.xbias.refd)=0 v(xamp.xbias.rtop)=0

.control
* DC: the reference current is read as the voltage across r_ref, from rtop to vss
op
let rtop_dc = v(xamp.xbias.rtop)
let run_vdd_v = v(vdd)
print run_vdd_v
* the start-up leg's sense node, which holds the injector off near vdd; a node, not a device, so that it reads
* the same on an extracted netlist, whose devices are renumbered
let startup_su_v = v(xamp.xbias.su)
print startup_su_v

* RAMP: 10 us from 0 V, read 20 us after the ramp ends
tran 100n 30u
meas tran rtop_ramp find v(xamp.xbias.rtop) at=30u
let ibias_ratio_ramp = rtop_ramp / op1.rtop_dc
print ibias_ratio_ramp

* ZERO STATE at full supply, from the held initial solution. The run is void unless the current at the start is
* under 1% of its DC value, which shows that the held nodes exist: ngspice drops an .ic on a missing node with no
* more than a warning, and would start from the operating point. Steps of 100 ns read the same ratios as steps of
* 20 ns at tt, in a third of the time.
alterparam held = 1
reset
tran 100n 30u
meas tran vdd_start find v(vdd) at=0
meas tran rtop_start find v(xamp.xbias.rtop) at=0
meas tran rtop_zero find v(xamp.xbias.rtop) at=20u
let ibias_zero_start = rtop_start / op1.rtop_dc
let ibias_ratio_zero = rtop_zero / op1.rtop_dc
let zero_run_vdd_v = vdd_start
print zero_run_vdd_v ibias_zero_start ibias_ratio_zero
.endc
.end
