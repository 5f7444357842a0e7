dit_twogain_lna ESD admittance at the pad, 2.44 GHz

xesd pad vdd 0 lna_esd
vdd vdd 0 {vdd}
vpad pad 0 dc 0 ac 1

.control
save i(vpad)
ac lin 1 2.44g 2.44g

* Convert the pad admittance to shunt C and G
let y_pad = -i(vpad)
let esd_cap_ff = imag(y_pad) / (2 * pi * 2.44e9) * 1e15
let esd_g_us = real(y_pad) * 1e6
print esd_cap_ff esd_g_us
.endc
.end
