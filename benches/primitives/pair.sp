* pair: common-centroid PMOS input pair, gate-source difference at equal drain currents
.param vdd=3.3
.param iside=60u

* PAIR
Vdd vdd 0 {vdd}
Xdut ga gb ga gb vdd pmos_pair_cc
Isinka ga 0 {iside}
Isinkb gb 0 {iside}

.control
op
let vsg_a_v = v(vdd) - v(ga)
let vsg_b_v = v(vdd) - v(gb)
let offset_mv = (v(ga) - v(gb)) * 1000
print vsg_a_v vsg_b_v offset_mv
.endc
.end
