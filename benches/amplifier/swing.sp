* swing: differential output peak to peak under an overdriven 50 mV sine at 100 kHz, the loop closed at DC
.param vdd=3.3
.param vicm=1.0

* SUPPLY AND COMMON MODE
Vdd vdd 0 {vdd}
Vocm vocm 0 {vdd/2}
Xamp inp inn outp outn vocm vdd 0 amplifier
Cloadp outp 0 2p
Cloadn outn 0 2p

* INPUTS: a 50 mV sine across the inputs, half on each in antiphase about vicm, with its amplitude as the AC drive
* too; the servo of the ac bench holds its operating-point value over the run, as its RC is 1e9 s
Eout outd 0 outp outn 1
Rservo outd servo 1G
Cservo servo 0 1
Vsig sig 0 dc 0 ac 50m sin(0 50m 100k)
Einp inp 0 vol='vicm + v(sig)/2 - v(servo)/2'
Einn inn 0 vol='vicm - v(sig)/2 + v(servo)/2'

.control
op
let vod_mv = (v(outp) - v(outn)) * 1000
print vod_mv

* SMALL SIGNAL at the sine's frequency: the output that the gain alone would give, peak to peak
ac lin 1 100k 100k
let gain_sig = mag(v(outd)) / mag(v(sig))
let vsmall_v = 2 * mag(v(outd))
print vsmall_v

* TRANSIENT: one and a half periods from the operating point; the first half period, in which the outputs leave
* the operating point, is left out. Steps of 50 ns read the same figure as steps of 10 ns at tt, in a quarter of the
* transient's time.
tran 50n 15u 0 50n
meas tran vdiff_max max v(outd) from=5u to=15u
meas tran vdiff_min min v(outd) from=5u to=15u
meas tran outp_max max v(outp) from=5u to=15u
meas tran outp_min min v(outp) from=5u to=15u
meas tran outn_max max v(outn) from=5u to=15u
meas tran outn_min min v(outn) from=5u to=15u
let vpp_diff_v = vdiff_max - vdiff_min
print vpp_diff_v

* OVERDRIVE: the swing is the clip's, not the gain's, only where vsmall_v is at least twice vpp_diff_v. vtwice is
* the input at which the gain alone would span twice the swing; where the sine stays below it, twice_at finds no
* crossing and the run fails.
let vtwice = vpp_diff_v / ac1.gain_sig
let vtwice_mv = vtwice * 1000
meas tran twice_at when v(sig)=vtwice rise=1 from=5u to=15u
let twice_us = twice_at * 1e6
print vtwice_mv twice_us
.endc
.end
