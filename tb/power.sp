power: supply power of the whole lna in high and low gain
.include ../design/lna.spice
.include sg13g2_stdcell.spice

* Supplies of each copy, ramped in 10 us
vdd_hg vdd_hg 0 pwl(0 0 10u {vdd})
vddd_hg vddd_hg 0 pwl(0 0 10u {vdd_dig})
vdd_lg vdd_lg 0 pwl(0 0 10u {vdd})
vddd_lg vddd_lg 0 pwl(0 0 10u {vdd_dig})

* The gain-control cells stand in for the controller and have their own supply
vddd_cells vddd_cells 0 pwl(0 0 10u {vdd_dig})

* High gain: S2_EN = 1, BYP_EN = 0
xs2_hg s2_en_hg 0 vddd_cells 0 sg13g2_inv_1
xbyp_hg byp_en_hg vddd_cells vddd_cells 0 sg13g2_inv_1
iref_hg iref_hg 0 pwl(0 0 12u 0 12.05u 50u)
rrfin_hg rfin_hg 0 50
rpad_hg rfin_hg pad_hg 2
cpad_hg pad_hg 0 80f
xhg rfin_hg rfout_hg vdd_hg 0 vddd_hg iref_hg s2_en_hg byp_en_hg lna
rload_hg rfout_hg 0 50

* Low gain: S2_EN = 0, BYP_EN = 1
xs2_lg s2_en_lg vddd_cells vddd_cells 0 sg13g2_inv_1
xbyp_lg byp_en_lg 0 vddd_cells 0 sg13g2_inv_1
iref_lg iref_lg 0 pwl(0 0 12u 0 12.05u 50u)
rrfin_lg rfin_lg 0 50
rpad_lg rfin_lg pad_lg 2
cpad_lg pad_lg 0 80f
xlg rfin_lg rfout_lg vdd_lg 0 vddd_lg iref_lg s2_en_lg byp_en_lg lna
rload_lg rfout_lg 0 50

.save v(vdd_hg) v(vddd_hg) v(vdd_lg) v(vddd_lg)
.save i(vdd_hg) i(vddd_hg) i(vdd_lg) i(vddd_lg)

.control
echo "power: transient of both copies to a settled state"
tran 5n 35u

* Stop if the transient did not reach its end
let time_end = time[length(time)-1]
if time_end < 34.9e-6
  echo "Error: power transient stopped at $&time_end s"
  quit 1
end
unlet time_end

* Average over 30 to 35 us, samples 6000 to 7000 of the 5 ns grid
linearize
let power_hg = -(v(vdd_hg)*i(vdd_hg) + v(vddd_hg)*i(vddd_hg))
let power_lg = -(v(vdd_lg)*i(vdd_lg) + v(vddd_lg)*i(vddd_lg))
let p_hg_mw = 1e3*mean(power_hg[6000,7000])
let p_lg_mw = 1e3*mean(power_lg[6000,7000])

* Drift over the window, to show the state has settled
let drift_hg_pct = 100*(mean(power_hg[6800,7000]) - mean(power_hg[6000,6200]))/mean(power_hg[6000,7000])

echo "p_hg_mw = $&p_hg_mw"
echo "p_lg_mw = $&p_lg_mw"
echo "p_hg_drift_pct = $&drift_hg_pct"
.endc
.end
