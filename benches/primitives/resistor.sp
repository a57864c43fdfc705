* resistor: Rz and the common-mode sense resistors and lead capacitors from AC currents, with no DC across them
.param vdd=3.3

* Both ends of each resistor sit at half the supply, as at the amplifier's outputs, and the ring at ground.
Vmid mid 0 {vdd/2}

* RZ from r0 to the mid-supply node
Vrz r0 mid dc 0 ac 1
Xrz r0 mid 0 rz_array

* COMMON-MODE SENSE with cm held at the mid-supply node through Vcm; each side is driven in its own run
Vp outp mid dc 0 ac 1
Vn outn mid dc 0 ac 0
Vcm cm mid 0
Xsense outp outn cm 0 cm_sense_resistor

.control
* Each analysis starts a plot of its own, so every figure is printed in the plot that made it.
* At 1 kHz the lead capacitor carries a thousandth of the current, so the real part is the resistance. At 1 MHz
* the lead capacitor is the imaginary part of the current that reaches cm, which leaves out what the strips
* couple to the ring.
ac lin 1 1k 1k
let rz_kohm = real(1 / -i(vrz)) / 1e3
let sense_outp_kohm = real(1 / -i(vp)) / 1e3
print rz_kohm sense_outp_kohm
ac lin 1 1meg 1meg
let lead_outp_pf = imag(i(vcm)) / (2 * pi * 1e6) * 1e12
print lead_outp_pf
alter @vp[acmag] = 0
alter @vn[acmag] = 1
ac lin 1 1k 1k
let sense_outn_kohm = real(1 / -i(vn)) / 1e3
print sense_outn_kohm
ac lin 1 1meg 1meg
let lead_outn_pf = imag(i(vcm)) / (2 * pi * 1e6) * 1e12
print lead_outn_pf
.endc
.end
