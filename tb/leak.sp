dit_twogain_lna pad leakage at RFIN = 0 V, high gain

* Lower gmin, because the default 1 pS across every junction reads as pad
* leakage. With lna_esd alone at 105 C and 2.625 V the pad current is 64 pA
* with the default and 20 pA with 1e-15.
.option gmin=1e-15

.include ../design/lna.spice

xlna rfin rfout vdd 0 vddd iref s2_en byp_en lna

* Supplies and reference are steady. A 10 us ramp at 105 C stops with
* 'timestep too small' in an HBT near VDD = 1.15 V, so the transient starts
* from the operating point and holds.
vvdd vdd 0 {vdd}
vvddd vddd 0 {vdd_dig}
iiref iref 0 50u

* High gain, S2_EN high and BYP_EN low
xinv_s2 s2_en 0 vddd 0 sg13g2_inv_1
xinv_byp byp_en vddd vddd 0 sg13g2_inv_1

* Pad held at 0 V, output loaded
vrfin rfin 0 0
rload rfout 0 50

.control
save i(vrfin)
tran 20n 10u 0 100n

* Fail the run if the transient stopped short
if time[length(time) - 1] < 9.9u
  echo "error: the transient stopped short"
  quit 1
end

* Average the pad current over the last 5 us
let window = time ge 5u
let charge = integ(i(vrfin) * window)
let pad_leak_na = abs(charge[length(charge) - 1]) / 5u * 1e9
print pad_leak_na
.endc
.end
