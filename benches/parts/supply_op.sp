* supply_op: the amplifier biased as in the supply bench, its whole operating point written for scripts/supply_drop.py
.param vdd=3.3
.param vicm=1.0

Vdd vdd 0 {vdd}
Vocm vocm 0 {vdd/2}
Xamp inp inn outp outn vocm vdd 0 amplifier
Cloadp outp 0 2p
Cloadn outn 0 2p

* DC SERVO, as in the ac bench
Eout outd 0 outp outn 1
Rservo outd servo 1G
Cservo servo 0 1
Einp inp 0 vol='vicm - v(servo)/2'
Einn inn 0 vol='vicm + v(servo)/2'

.control
op
set filetype=ascii
write supply_op.raw
.endc
.end
