* capacitor: the Cc MiM array's capacitance from the current that its bottom plate takes at 1 MHz
.param vdd=3.3

* The top plate is driven at half the supply; a MiM is linear, so the bias only sets where it is measured.
* The bottom plate's current, unlike the top plate's, leaves out what either plate couples to the substrate.
Vtop top 0 dc {vdd/2} ac 1
Vbot bot 0 0
Xdut top bot cc_array

.control
ac lin 1 1meg 1meg
let cc_pf = imag(i(vbot)) / (2 * pi * 1e6) * 1e12
print cc_pf
.endc
.end
