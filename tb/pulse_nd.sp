dit_twogain_lna ND pulse at RFIN, VDD grounded, VSS floating

* These figures are compact-model estimates. During the flat top the line
* drives 0.52 A through the down stack (pulse_nd at tt, pad at -3.37 V), which
* is 8.7 mA per Nx over its 6 devices of Nx = 10, about three times the 3 mA
* per Nx that the npn13G2 model states. The model has no junction breakdown either.

.include ../design/lna.spice

xlna rfin rfout 0 vss vddd iref s2_en byp_en lna

* Pad model
rpad rfin pad_c 2
cpad pad_c vss 80f

* Line source, 0.5 A out of any pad at or above -4.5 V
vline line 0 pwl(0 0 5n 0 15n -29.5 115n -29.5 125n 0)
rline line rfin 50

* Floating VSS and output load
rvss vss 0 1g
rload rfout vss 50

* Unpowered chip. VDDD sits discharged at VSS through 1 kohm, the controller
* outputs are at VSS and IREF carries no current.
rvddd vddd vss 1k
xinv_s2 s2_en vss vddd vss sg13g2_inv_1
xinv_byp byp_en vss vddd vss sg13g2_inv_1
riref iref vss 1g

.control
* Find Q1's five devices by their nets, since an extracted leaf renumbers them
shell python3 $ROOT/tb/find_devices.py cells.spice lna_stage1 xlna.xcore.xs1 mid base E ib ib1_sum --count 8 --out q1.ngs
source q1.ngs
save v(rfin) v(xlna.e1) v(xlna.xcore.xs1.base) $ib1_sum_list
tran 50p 325n 0 50p

* Fail the run if the transient stopped short
if time[length(time) - 1] < 324n
  echo "error: the transient stopped short"
  quit 1
end

* Sum the base currents of Q1
let ib1 = $ib1_sum

* Take each figure over the pulse and the 200 ns after it
let vemit = v(xlna.e1)
let vbase = v(xlna.xcore.xs1.base)
let pad_peak_v = vecmax(abs(v(rfin)))
let ib1_peak_ma = vecmax(abs(ib1)) * 1e3
let vbe_rev_v = vecmax(vemit - vbase)
let pad_slope_v_ns = vecmax(abs(deriv(v(rfin)))) * 1e-9
print pad_peak_v ib1_peak_ma vbe_rev_v pad_slope_v_ns
.endc
.end
