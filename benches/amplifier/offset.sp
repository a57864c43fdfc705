* offset: input-referred DC offset, signed, in the resistive loop of gain -1 of the settling bench
.param vdd=3.3
.param vicm=1.0

* SUPPLY AND COMMON MODE
Vdd vdd 0 {vdd}
Vocm vocm 0 {vdd/2}
Xamp inp inn outp outn vocm vdd 0 amplifier
Cloadp outp 0 2p
Cloadn outn 0 2p

* LOOP: 20 kOhm in and back on each side, as in settling.sp. Vrefer, in series with inp, is 0 V at DC; its 1 mV
* at 1 mHz gives the loop's gain from the amplifier's input, about 2, from the operating point's small signal.
Rinp srccm inn 20k
Rfbp outp inn 20k
Rinn srccm refer 20k
Rfbn outn refer 20k
Vrefer inp refer dc 0 ac 1m

* SOURCES: one node for both, at no differential input; the outputs' common mode, through an RC of 1e9 s, sets it
* to 2 vicm less that, so the amplifier's inputs sit at vicm
Eocm ocm 0 vol='(v(outp) + v(outn)) / 2'
Rservo ocm servo 1G
Cservo servo 0 1
Ecm srccm 0 vol='2 * vicm - v(servo)'

* vos_mv is positive when outp sits above outn, as an offset source in series with inp would make it
.control
op
let vod_mv = (v(outp) - v(outn)) * 1000
* one AC point in place of a second operating point, which costs as much as the first
ac lin 1 1m 1m
let offset_gain = real(v(outp) - v(outn)) * 1000
let vod_mv = op1.vod_mv
let vos_mv = vod_mv / offset_gain
print vod_mv offset_gain vos_mv
.endc
.end
